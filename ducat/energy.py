import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ducat import liberty, netlist
from ducat.char import Failure, corners

EPSILON_OX = 3.9 * 8.854e-12
# the kit's PSP cards for the two device kinds, and the rail that each one's bulk sits on
CARDS = {"sg13_lv_nmos": ("sg13g2_lv_nmos_psp", "VSS"), "sg13_lv_pmos": ("sg13g2_lv_pmos_psp", "VDD")}
CONSTANTS = ("toxo", "lov", "cjorbot", "cjorsti", "cjorgat")
# the hand calculation's round threshold voltage for the kit's low-voltage devices, in volts
THRESHOLD = 0.4


class EnergyError(Exception):
    pass


def value(text):
    try:
        return netlist.quantity(text)
    except ValueError as error:
        raise EnergyError(str(error)) from None


def expression(text, names):
    """A model card's arithmetic, with the corner's factors and pre_layout=0 as the extraction sets it."""
    unknown = [word for word in re.findall(r"(?<![\w.])[A-Za-z_]\w*", text) if word not in names]
    if unknown:
        raise EnergyError(f"the model expression {text!r} names {', '.join(unknown)}, which the corner does not set")
    text = re.sub(r"(?<![\w.])[A-Za-z_]\w*", lambda word: f"({names[word[0]]})", text)
    if not re.fullmatch(r"[0-9eE+\-*/(). ]+", text):
        raise EnergyError(f"cannot evaluate the model expression {text!r}")
    return float(eval(text, {"__builtins__": {}}))


def kit_model(process):
    """Zero-bias capacitance constants of the kit's low-voltage devices at one process corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EnergyError("PDK_ROOT is not set, so the kit's model cards cannot be read")
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models"
    try:
        cards = (models / "sg13g2_moslv_parm.lib").read_text()
        corners = (models / "cornerMOSlv.lib").read_text()
    except OSError as error:
        raise EnergyError(f"cannot read the kit's models: {error}") from None
    section = re.search(rf"(?ims)^\.lib\s+mos_{re.escape(process)}\s*$(.*?)^\.endl", corners)
    if not section:
        raise EnergyError(f"the kit has no corner mos_{process}")
    names = {name: value for name, value in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", section[1])}
    names["pre_layout"] = "0"
    found = {}
    for model, (card, bulk) in CARDS.items():
        body = re.search(rf"(?ims)^\.model\s+{card}\s(.*?)(?=^\.model|\Z)", cards)
        if not body:
            raise EnergyError(f"the kit has no model card {card}")
        entry = {"bulk": bulk}
        for key in CONSTANTS:
            match = re.search(rf"\b{key}\s*=\s*('[^']*'|\S+)", body[1])
            if not match:
                raise EnergyError(f"the model card {card} has no {key}")
            entry[key] = expression(match[1].strip("'"), names)
        found[model] = entry
    return found


@dataclass
class Device:
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ad: float
    pd: float
    as_: float
    ps: float


def read(path, cell):
    """The devices and capacitors of one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"the extracted netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text)
    if not match:
        raise EnergyError(f"{path} has no .subckt {cell}")
    devices, capacitors = [], []
    for line in match[1].splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) >= 6 and words[5] in CARDS:
            keys = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                sizes = {key: value(keys[key]) for key in ("w", "l", "ad", "pd", "as", "ps")}
            except KeyError as missing:
                raise EnergyError(f"{path}: {words[0]} has no {missing.args[0]}") from None
            devices.append(Device(words[5], *words[1:5], sizes["w"], sizes["l"], sizes["ad"], sizes["pd"],
                                  sizes["as"], sizes["ps"]))
        elif words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1], words[2], value(words[3])))
        else:
            raise EnergyError(f"{path}: cannot read the line {line.strip()!r}")
    if not devices:
        raise EnergyError(f"{path}: {cell} has no transistor of the kit")
    return devices, capacitors


def capacitors(devices, wires, vdd, model):
    """Every capacitor between two nets: wires, gate areas and overlaps, and junctions to the bulk.

    A gate's own capacitance is Cox W (L - 2 lov), with Cox from the oxide thickness alone, and
    counts only over the part of the swing above THRESHOLD; short-circuit current is left out.
    """
    found = list(wires)
    for device in devices:
        card = model[device.model]
        cox = EPSILON_OX / card["toxo"]
        share = max(0.0, vdd - THRESHOLD) / vdd
        found.append((device.g, card["bulk"], cox * device.w * (device.l - 2 * card["lov"]) * share))
        for end in (device.d, device.s):
            found.append((device.g, end, cox * card["lov"] * device.w))
        for end, area, perimeter in ((device.d, device.ad, device.pd), (device.s, device.as_, device.ps)):
            found.append((end, card["bulk"], card["cjorbot"] * area + card["cjorsti"] * perimeter + card["cjorgat"] * device.w))
    return found


def edge_energy(parts, levels, driven, vdd):
    """Energy drawn from VDD when nodes move from one level to the other.

    levels maps each moving node to (before, after) in units of the swing; quiet inputs and rails
    keep their level; the driven input is charged from outside. VDD pays for the charge that a
    capacitor gains, and takes back the charge it loses, on each plate that is VDD itself or a node
    that the cell pulls up to VDD.
    """
    def level(net, when):
        if net == "VDD":
            return 1
        if net == "VSS":
            return 0
        return levels[net][when] if net in levels else None

    joules = 0.0
    for one, other, farads in parts:
        for near, far in ((one, other), (other, one)):
            if near != "VDD" and (near not in levels or near == driven or levels[near][1] != 1):
                continue
            ends = [(level(near, when), level(far, when)) for when in (0, 1)]
            if any(mine is None or theirs is None for mine, theirs in ends):
                raise EnergyError(f"the net {far} has no known level")
            # signed: a plate on VDD that loses charge returns it to the supply
            joules += farads * ((ends[1][0] - ends[1][1]) - (ends[0][0] - ends[0][1])) * vdd * vdd
    return joules


def estimate(path, cell, chain, vdd, model):
    """Internal energy of each output edge for a chain of inverting stages.

    chain lists the nets from the input to the output; the input is driven from outside.
    Returns {'rise': joules, 'fall': joules} for the output's edges, the load excluded.
    """
    devices, wires = read(path, cell)
    nets = {net for device in devices for net in (device.d, device.g, device.s)} | {n for c in wires for n in c[:2]}
    missing = [net for net in chain if net not in nets]
    if missing:
        raise EnergyError(f"{path}: {cell} has no net {', '.join(missing)}")
    parts = capacitors(devices, wires, vdd, model)
    found = {}
    for edge, out in (("rise", 1), ("fall", 0)):
        start = out if (len(chain) - 1) % 2 == 0 else 1 - out
        levels = {}
        for k, net in enumerate(chain):
            after = start if k % 2 == 0 else 1 - start
            levels[net] = (1 - after, after)
        found[edge] = edge_energy(parts, levels, chain[0], vdd)
    return found


def table_energy(path, cell, pin, related):
    """The rise and fall internal energy of the first slew and load point of a Liberty file, in joules."""
    library = liberty.read(path)
    pins = liberty.pins(liberty.cell(library, cell))
    if pin not in pins:
        raise EnergyError(f"{path}: {cell} has no pin {pin}")
    # internal power tables hold energy in the capacitance unit times the voltage unit squared
    unit = liberty.unit(library, "capacitive_load_unit") * liberty.unit(library, "voltage_unit") ** 2
    found = {}
    for group in pins[pin].each("internal_power"):
        if liberty.related(group) != [related]:
            continue
        for edge in ("rise", "fall"):
            tables = group.each(f"{edge}_power")
            if tables:
                found[edge] = liberty.table(tables[0]).values[0][0] * unit
    if set(found) != {"rise", "fall"}:
        raise EnergyError(f"{path}: {cell}/{pin} has no rise and fall internal energy related to {related}")
    return found


def compare(table, hand, tolerance_pct):
    """Each edge's table energy against the hand figure; returns [(edge, table, hand, error %, met)]."""
    rows = []
    for edge in ("rise", "fall"):
        if hand[edge] <= 0:
            raise EnergyError(f"the hand figure for the {edge} edge is {hand[edge]:.3g} J, not an energy")
        error = 100 * (table[edge] - hand[edge]) / hand[edge]
        rows.append((edge, table[edge], hand[edge], error, abs(error) <= tolerance_pct))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.energy")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--chain", required=True, help="nets from input to output, comma-separated")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", default="signoff/ducat.limits.toml")
    parser.add_argument("--tolerance", type=float, default=35.0)
    args = parser.parse_args(argv)
    chain = args.chain.split(",")
    try:
        corner = corners.find(args.corner, args.limits)
        hand = estimate(args.netlist, args.cell, chain, corner.vdd, kit_model(corner.process))
        table = table_energy(args.lib, args.cell, chain[-1], chain[0])
        rows = compare(table, hand, args.tolerance)
    except (EnergyError, Failure, liberty.LibertyError, OSError) as problem:
        print(f"energy check error: {problem}", file=sys.stderr)
        return 2
    for edge, table_j, hand_j, error, met in rows:
        print(f"{args.cell} {chain[0]} to {chain[-1]} {edge}_power at the first slew and load: {table_j * 1e15:.2f} fJ "
              f"in {args.lib}, {hand_j * 1e15:.2f} fJ by hand from {args.netlist}: {error:+.1f} % "
              f"(at most {args.tolerance:g} %), {'met' if met else 'FAILED'}")
    return 0 if all(row[4] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
