import importlib
from dataclasses import dataclass, field

import hdl21 as h

NAMES = ["ducat_clkbuf_4", "ducat_coldrv_4"]


@dataclass
class Cell:
    module: object
    stick: object
    function: dict
    summary: str
    three_state: dict = field(default_factory=dict)
    compared_with: str = ""
    storage: list = field(default_factory=list)
    clock: str = None

    @property
    def name(self):
        return self.module.name

    @property
    def drive(self):
        # the kit's naming: the drive strength ends the cell name
        return int(self.name.rsplit("_", 1)[1])

    @property
    def ports(self):
        return list(self.module.ports)

    @property
    def inputs(self):
        return [k for k, v in self.module.ports.items() if v.direction == h.PortDir.INPUT]

    @property
    def outputs(self):
        return [k for k, v in self.module.ports.items() if v.direction == h.PortDir.OUTPUT]

    def devices(self):
        result = {}
        for name, instance in self.module.instances.items():
            params = instance.of.params
            kind = instance.of.module.name
            result[name] = {
                "model": kind,
                "w": float(params.w) * 1e6,
                "l": float(params.l) * 1e6,
                "ng": int(float(params.ng)),
                "conns": {port: signal.name for port, signal in instance.conns.items()},
            }
        return result


def load(name):
    module = importlib.import_module("ducat.cells." + name.removeprefix("ducat_"))
    return module.cell


def every():
    return [load(name) for name in NAMES]
