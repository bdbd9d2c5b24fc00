import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ducat import liberty


@dataclass(frozen=True)
class Point:
    """A grid point, in ns: the constrained pin's slew, the clock's, and the pulse's own."""

    constrained: float
    related: float
    pulse: float

    @property
    def name(self):
        return f"{self.constrained:g} and {self.related:g} ns"


# row 0 column 1 and row 1 column 0, off the diagonal and each other's transpose, so that a transposed table is
# caught: the fastest edge of the constrained pin against a slower clock edge, and the other way round; a pulse width
# is read at the fastest slew at both, since its table holds only the ramp at slower ones
POINTS = (Point(0.0186, 0.51636, 0.0186), Point(0.51636, 0.0186, 0.0186))

# where the deck places its edges, in ns; a value outside these bounds cannot be tested by it
MARGIN = 0.005
EDGE_REACH = 1.5
PULSE_REACH = 1.5

# deck parameter: (pin, related pin, timing type, table)
DET2R_CONSTRAINTS = {
    "setup_rising_rise": ("D", "CLK", "setup_rising", "rise_constraint"),
    "setup_rising_fall": ("D", "CLK", "setup_rising", "fall_constraint"),
    "setup_falling_rise": ("D", "CLK", "setup_falling", "rise_constraint"),
    "setup_falling_fall": ("D", "CLK", "setup_falling", "fall_constraint"),
    "hold_rising_rise": ("D", "CLK", "hold_rising", "rise_constraint"),
    "hold_rising_fall": ("D", "CLK", "hold_rising", "fall_constraint"),
    "hold_falling_rise": ("D", "CLK", "hold_falling", "rise_constraint"),
    "hold_falling_fall": ("D", "CLK", "hold_falling", "fall_constraint"),
    "recovery_rising": ("RESET_B", "CLK", "recovery_rising", "rise_constraint"),
    "recovery_falling": ("RESET_B", "CLK", "recovery_falling", "rise_constraint"),
    "removal_rising": ("RESET_B", "CLK", "removal_rising", "rise_constraint"),
    "removal_falling": ("RESET_B", "CLK", "removal_falling", "rise_constraint"),
    "pulse_clock_high": ("CLK", "CLK", "min_pulse_width", "rise_constraint"),
    "pulse_clock_low": ("CLK", "CLK", "min_pulse_width", "fall_constraint"),
    "pulse_reset_low": ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint"),
}
DETTOG_CONSTRAINTS = {
    f"{kind}_{edge}_{direction}": ("T", "CLK", f"{kind}_{edge}", f"{direction}_constraint")
    for kind in ("setup", "hold") for edge in ("rising", "falling") for direction in ("rise", "fall")
}


@dataclass(frozen=True)
class Part:
    cell: str
    deck: Path
    constraints: dict


# each part runs its own deck, one after the other, and the bench prints the sum of their misses
PARTS = {
    "det2r": Part("ducat_det2r_1", Path("tests/cases/constraints.sp"), DET2R_CONSTRAINTS),
    "dettog": Part("ducat_dettog_1", Path("tests/cases/constraints_dettog.sp"), DETTOG_CONSTRAINTS),
}

ERROR = re.compile(r"\berror\b|\bfatal\b|failed|aborted|checkvalid|no such vector|timestep too small|singular matrix|"
                   r"unknown (subckt|model|parameter)|could not find|undefined|not found|cannot open|unable to open|"
                   r"non-existent", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


class DeckError(Exception):
    pass


def position(index, value, what):
    found = [number for number, entry in enumerate(index) if math.isclose(entry, value, rel_tol=0, abs_tol=1e-6)]
    if len(found) != 1:
        raise DeckError(f"{what} has no index entry at {value:g} ns, only {', '.join(f'{entry:g}' for entry in index)}")
    return found[0]


def grid_value(cell_group, part, name, point):
    pin_name, related, kind, table_name = part.constraints[name]
    where = f"{part.cell}/{pin_name} {kind} from {related}, {table_name}"
    pin = liberty.pins(cell_group).get(pin_name)
    if pin is None:
        raise DeckError(f"{part.cell} has no pin {pin_name}")
    timings = [group for group in pin.each("timing")
               if liberty.related(group) == [related] and group.get("timing_type") == kind]
    if len(timings) != 1:
        raise DeckError(f"{part.cell}/{pin_name} has {len(timings)} {kind} groups from {related}, where one is read")
    groups = timings[0].each(table_name)
    if len(groups) != 1:
        raise DeckError(f"{where}: {len(groups)} tables, where one is read")
    table = liberty.table(groups[0])
    if kind == "min_pulse_width":
        if table.variables != ["constrained_pin_transition"]:
            raise DeckError(f"{where}: the variables are {', '.join(table.variables) or 'none'}, not constrained_pin_transition")
        value = table.values[0][position(table.indices[0], point.pulse, where)]
    else:
        if table.variables != ["constrained_pin_transition", "related_pin_transition"]:
            raise DeckError(f"{where}: the variables are {', '.join(table.variables) or 'none'}, "
                            "not constrained_pin_transition and related_pin_transition")
        row = position(table.indices[0], point.constrained, f"{where}, index_1")
        column = position(table.indices[1], point.related, f"{where}, index_2")
        value = table.values[row][column]
    if not math.isfinite(value):
        raise DeckError(f"{where}: the value at the grid point is {value}")
    return value


def reach(name, value, point):
    # the deck's clock edge sits 7.5 ns into an 11.5 ns window, after the clocked state is set, and a pulse must keep its
    # full ramp at the value less the margin
    if name.startswith("pulse_"):
        floor = point.pulse / 0.6 + MARGIN
        if not floor < value <= PULSE_REACH:
            raise DeckError(f"{name} is {value:g} ns, outside the {floor:g} to {PULSE_REACH:g} ns that the deck can place")
    elif abs(value) > EDGE_REACH:
        raise DeckError(f"{name} is {value:g} ns, beyond the {EDGE_REACH:g} ns either side of the edge that the deck can place")


def read_values(path, part_name):
    """{grid point: {deck parameter: value in ns}}"""
    part = PARTS[part_name]
    library = liberty.read(path)
    scale = liberty.unit(library, "time_unit") / 1e-9
    cell_group = liberty.cell(library, part.cell)
    found = {}
    for point in POINTS:
        values = found.setdefault(point, {})
        for name in part.constraints:
            value = grid_value(cell_group, part, name, point) * scale
            reach(name, value, point)
            values[name] = value
    return found


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the kit's OSDI models cannot be found")
    osdi = sorted((Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise DeckError(f"no OSDI model under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def check_netlist(netlist, cell):
    # signoff writes one file with the subcircuit of every cell that the bench names
    if cell.lower() not in {name.lower() for name in SUBCIRCUIT.findall(netlist.read_text())}:
        raise DeckError(f"{netlist} holds no subcircuit {cell}; the bench's cell list must name it")


def assemble(values, header, netlist, body, corner, cell, point):
    lines = [f"* {cell} constraints at {corner} and {point.name} against an independent deck",
             f".include {header}",
             f".include {netlist}",
             f".param constrained_slew={point.constrained}n related_slew={point.related}n pulse_slew={point.pulse}n"]
    lines += [f".param {name}={value:.9g}n" for name, value in values.items()]
    # the body follows without the deck's own title line
    text = body.read_text()
    return "\n".join(lines) + "\n" + text.split("\n", 1)[1]


def simulate(deck_text, folder, minutes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "constraints.sp").write_text(deck_text)
    try:
        run = subprocess.run(["ngspice", "-b", "constraints.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=60 * minutes)
    except FileNotFoundError:
        raise DeckError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice ran longer than {minutes} minutes in {folder}") from None
    log = run.stdout + run.stderr
    (folder / "constraints.log").write_text(log)
    if run.returncode != 0:
        raise DeckError(f"ngspice exited with {run.returncode}; see {folder / 'constraints.log'}")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise DeckError(f"ngspice reported {len(errors)} errors, the first: {errors[0]}; see {folder / 'constraints.log'}")
    return log


def count_misses(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise DeckError(f"the deck printed {match.group(1)} twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"the deck printed {match.group(1)} = {match.group(2)}, not a number") from None
    misses = found.get("crosscheck_misses")
    if misses is None:
        raise DeckError("the deck printed no crosscheck_misses")
    if not (math.isfinite(misses) and misses == int(misses) and misses >= 0):
        raise DeckError(f"the deck printed crosscheck_misses = {misses}, not a count")
    others = sorted(set(found) - {"crosscheck_misses"})
    if others:
        raise DeckError(f"the deck printed {', '.join(others)}, which the bench does not report")
    return int(misses)


def required(value, name):
    if not value:
        raise DeckError(f"{name} is not set; signoff run sets it for a command bench")
    return value


def deck_choice(text):
    name, separator, path = text.partition("=")
    if not separator or name not in PARTS or not path:
        raise argparse.ArgumentTypeError(f"{text} is not PART=PATH with PART one of {', '.join(PARTS)}")
    return name, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.constraint_deck")
    parser.add_argument("--lib", help="the Liberty file, by default lib/ducat_<SIGNOFF_CORNER>.lib")
    parser.add_argument("--part", action="append", choices=list(PARTS), help="a part to run; by default every part runs")
    parser.add_argument("--deck", action="append", type=deck_choice, default=[], metavar="PART=PATH",
                        help="another deck in place of a part's own")
    parser.add_argument("--point", action="append", type=int, choices=range(len(POINTS)),
                        help="the number of a grid point to run; by default every point runs")
    parser.add_argument("--minutes", type=float, default=30, help="the time-out of each ngspice run")
    args = parser.parse_args(argv)
    chosen = list(dict.fromkeys(args.part or PARTS))
    decks = {name: part.deck for name, part in PARTS.items()} | dict(args.deck)

    try:
        unused = [name for name, _ in args.deck if name not in chosen]
        if unused:
            raise DeckError(f"a deck is given for {', '.join(unused)}, which is not run")
        corner = required(os.environ.get("SIGNOFF_CORNER"), "SIGNOFF_CORNER")
        header = Path(required(os.environ.get("SIGNOFF_HEADER"), "SIGNOFF_HEADER"))
        netlist = Path(required(os.environ.get("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST"))
        folder = Path(required(os.environ.get("SIGNOFF_DIR"), "SIGNOFF_DIR"))
        for path in (header, netlist, *(decks[name] for name in chosen)):
            if not path.is_file():
                raise DeckError(f"{path} is missing")

        # every part's values and cell are read before the first simulation
        lib = args.lib or f"lib/ducat_{corner}.lib"
        values = {name: read_values(lib, name) for name in chosen}
        for name in chosen:
            check_netlist(netlist, PARTS[name].cell)

        results = {}
        for name in chosen:
            part = PARTS[name]
            for k, point in enumerate(POINTS):
                if args.point and k not in args.point:
                    continue
                text = assemble(values[name][point], header.resolve(), netlist.resolve(), decks[name], corner, part.cell, point)
                log = simulate(text, folder / name / f"point-{k}", args.minutes)
                results[name, point] = (count_misses(log), [line for line in log.splitlines() if line.startswith("miss: ")])
    except (DeckError, liberty.LibertyError, OSError) as problem:
        print(f"constraint deck error: {problem}", file=sys.stderr)
        return 2

    for (name, point), (count, lines) in results.items():
        cell = PARTS[name].cell
        for line in lines:
            print(f"miss: {cell} at {point.name}: {line.removeprefix('miss: ')}")
        print(f"{cell} at {point.name}: {count} misses over {len(PARTS[name].constraints)} constraints")
    print(f"crosscheck_misses = {sum(count for count, _ in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
