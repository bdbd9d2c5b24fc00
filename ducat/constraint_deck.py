import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ducat import liberty

CELL = "ducat_det2r_1"
DECK = Path("tests/cases/constraints.sp")

# the grid point, in ns: table row 0 and column 1, off the diagonal so that a transposed table is caught
CONSTRAINED_SLEW = 0.0186
RELATED_SLEW = 0.51636
PULSE_SLEW = 0.0186

# where the deck places its edges, in ns; a value outside these bounds cannot be tested by it
MARGIN = 0.005
EDGE_REACH = 1.0
PULSE_REACH = 1.5

# deck parameter: (pin, related pin, timing type, table)
CONSTRAINTS = {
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

ERROR = re.compile(r"\berror\b|\bfatal\b|failed|aborted|checkvalid|no such vector|timestep too small|singular matrix|"
                   r"unknown (subckt|model|parameter)|could not find|undefined|not found|cannot open|unable to open", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class DeckError(Exception):
    pass


def position(index, value, what):
    found = [number for number, entry in enumerate(index) if math.isclose(entry, value, rel_tol=0, abs_tol=1e-6)]
    if len(found) != 1:
        raise DeckError(f"{what} has no index entry at {value:g} ns, only {', '.join(f'{entry:g}' for entry in index)}")
    return found[0]


def grid_value(cell_group, name):
    pin_name, related, kind, table_name = CONSTRAINTS[name]
    where = f"{CELL}/{pin_name} {kind} from {related}, {table_name}"
    pin = liberty.pins(cell_group).get(pin_name)
    if pin is None:
        raise DeckError(f"{CELL} has no pin {pin_name}")
    timings = [group for group in pin.each("timing")
               if liberty.related(group) == [related] and group.get("timing_type") == kind]
    if len(timings) != 1:
        raise DeckError(f"{CELL}/{pin_name} has {len(timings)} {kind} groups from {related}, where one is read")
    groups = timings[0].each(table_name)
    if len(groups) != 1:
        raise DeckError(f"{where}: {len(groups)} tables, where one is read")
    table = liberty.table(groups[0])
    if kind == "min_pulse_width":
        if table.variables != ["constrained_pin_transition"]:
            raise DeckError(f"{where}: the variables are {', '.join(table.variables) or 'none'}, not constrained_pin_transition")
        value = table.values[0][position(table.indices[0], PULSE_SLEW, where)]
    else:
        if table.variables != ["constrained_pin_transition", "related_pin_transition"]:
            raise DeckError(f"{where}: the variables are {', '.join(table.variables) or 'none'}, "
                            "not constrained_pin_transition and related_pin_transition")
        row = position(table.indices[0], CONSTRAINED_SLEW, f"{where}, index_1")
        column = position(table.indices[1], RELATED_SLEW, f"{where}, index_2")
        value = table.values[row][column]
    if not math.isfinite(value):
        raise DeckError(f"{where}: the value at the grid point is {value}")
    return value


def reach(name, value):
    # the deck's clock edge sits 3 ns into a 6 ns window, after a data edge 2 ns before it, and a pulse must keep its
    # full ramp at the value less the margin
    if name.startswith("pulse_"):
        floor = PULSE_SLEW / 0.6 + MARGIN
        if not floor < value <= PULSE_REACH:
            raise DeckError(f"{name} is {value:g} ns, outside the {floor:g} to {PULSE_REACH:g} ns that the deck can place")
    elif abs(value) > EDGE_REACH:
        raise DeckError(f"{name} is {value:g} ns, beyond the {EDGE_REACH:g} ns either side of the edge that the deck can place")


def read_values(path):
    library = liberty.read(path)
    scale = liberty.unit(library, "time_unit") / 1e-9
    cell_group = liberty.cell(library, CELL)
    values = {}
    for name in CONSTRAINTS:
        value = grid_value(cell_group, name) * scale
        reach(name, value)
        values[name] = value
    return values


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the kit's OSDI models cannot be found")
    osdi = sorted((Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise DeckError(f"no OSDI model under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def assemble(values, header, netlist, body, corner):
    lines = [f"* {CELL} constraints at {corner} against an independent deck",
             f".include {header}",
             f".include {netlist}",
             f".param constrained_slew={CONSTRAINED_SLEW}n related_slew={RELATED_SLEW}n pulse_slew={PULSE_SLEW}n"]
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


def figures(log):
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
    return found


def required(value, name):
    if not value:
        raise DeckError(f"{name} is not set; signoff run sets it for a command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.constraint_deck")
    parser.add_argument("--lib", help="the Liberty file, by default lib/ducat_<SIGNOFF_CORNER>.lib")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args(argv)

    try:
        corner = required(os.environ.get("SIGNOFF_CORNER"), "SIGNOFF_CORNER")
        header = Path(required(os.environ.get("SIGNOFF_HEADER"), "SIGNOFF_HEADER"))
        netlist = Path(required(os.environ.get("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST"))
        folder = Path(required(os.environ.get("SIGNOFF_DIR"), "SIGNOFF_DIR"))
        for path in (header, netlist, Path(args.deck)):
            if not path.is_file():
                raise DeckError(f"{path} is missing")
        values = read_values(args.lib or f"lib/ducat_{corner}.lib")
        log = simulate(assemble(values, header.resolve(), netlist.resolve(), Path(args.deck), corner), folder, args.minutes)
        found = figures(log)
    except (DeckError, liberty.LibertyError, OSError) as problem:
        print(f"constraint deck error: {problem}", file=sys.stderr)
        return 2

    for line in log.splitlines():
        if line.startswith("miss: "):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
