import importlib
from dataclasses import dataclass, field

import hdl21 as h

NAMES = ["ducat_clkbuf_4", "ducat_coldrv_4", "ducat_det2r_1", "ducat_dettog_1"]


@dataclass
class Flop:
    """The storage of a flip-flop as Liberty's ff group states it, with IQ and IQN as its state."""

    clocked_on: str
    next_state: str
    # a dual-edge flip-flop also captures on the complement of its clock
    clocked_on_also: str = ""
    clear: str = ""

    @property
    def clock(self):
        return self.clocked_on.lstrip("!")

    @property
    def edges(self):
        """The clock edges that capture: "rising", "falling" or both."""
        found = ["falling" if self.clocked_on.startswith("!") else "rising"]
        if self.clocked_on_also:
            found.append("falling" if self.clocked_on_also.startswith("!") else "rising")
        return found


@dataclass
class KitCell:
    """A cell of sg13g2_stdcell that a DUCAT cell is compared with, as the characteriser drives it."""

    name: str
    inputs: list
    outputs: list
    function: dict
    three_state: dict = field(default_factory=dict)
    # DUCAT pin name to the kit cell's name for the same pin, where they differ
    pins: dict = field(default_factory=dict)
    flop: Flop = None

    @property
    def drive(self):
        return int(self.name.rsplit("_", 1)[1])

    def pin(self, ours):
        return self.pins.get(ours, ours)


@dataclass
class Cell:
    module: object
    stick: object
    function: dict
    summary: str
    three_state: dict = field(default_factory=dict)
    counterpart: KitCell = None
    # kit gates that a user would add to the counterpart to do the cell's job, each with its pins keyed by the net of the
    # kit bit that they join: a pin of the DUCAT cell, or else the counterpart's own pin that the gate drives
    companions: list = field(default_factory=list)
    # the bench of the specification that loads the cell, whose load the datasheet states
    bench: str = ""
    # nets that hold state, which the layout labels and the hardening checks trace
    storage: list = field(default_factory=list)
    # the Philips study measures the cell, so its setup and hold also get the capture-only offsets
    study: bool = False
    flop: Flop = None
    # devices added to the published topology with the reason for each, and parts of it left out as
    # {part: (transistors, reason)}
    added: dict = field(default_factory=dict)
    dropped: dict = field(default_factory=dict)
    # a sentence that the datasheet adds to its timing checks, where they hold only under the characterised conditions
    checks_note: str = ""

    def __post_init__(self):
        if self.companions and self.counterpart is None:
            raise ValueError(f"{self.module.name} names kit gates beside no kit counterpart")

    @property
    def name(self):
        return self.module.name

    @property
    def compared_with(self):
        return self.counterpart.name if self.counterpart else ""

    @property
    def kit_cells(self):
        """The kit cells that the cell is compared with, the counterpart first."""
        return [self.counterpart, *self.companions] if self.counterpart else []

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


def counterparts():
    """{kit cell name: (its description, the DUCAT cell that names it)} over every DUCAT cell."""
    found = {}
    for cell in every():
        for kit in cell.kit_cells:
            found.setdefault(kit.name, (kit, cell))
    return found
