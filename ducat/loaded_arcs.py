import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ducat import liberty

CELL = "ducat_det2r_1"
# the bench's input edges, 96.6 ps from 20 % to 80 %, the kit's second slew
SLEW_NS = 0.0966
# the bench's loads, each on Q and Q_N alike, by the suffix of its figures
LOADS = {"23p4f": 0.0234, "108f": 0.108}
# the tolerance of sign-off's arcs check
TOLERANCE_PCT = 5.0
TOLERANCE_PS = 2.0


@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    kind: str
    table: str
    # the bench figures of the arc at one load; the slowest of them is the one that the Liberty must hold
    figures: tuple

    def describe(self):
        return f"{self.related} to {self.pin} {self.kind} {self.table}"


ARCS = (
    Arc("Q", "CLK", "rising_edge", "cell_rise", ("q_rising_rise",)),
    Arc("Q", "CLK", "rising_edge", "cell_fall", ("q_rising_fall",)),
    Arc("Q", "CLK", "falling_edge", "cell_rise", ("q_falling_rise",)),
    Arc("Q", "CLK", "falling_edge", "cell_fall", ("q_falling_fall",)),
    # the clear is taken with CLK low and with CLK high, and its table holds the slower side state
    Arc("Q", "RESET_B", "clear", "cell_fall", ("q_clear_low", "q_clear_high")),
    Arc("Q_N", "CLK", "rising_edge", "cell_rise", ("qn_rising_rise",)),
    Arc("Q_N", "CLK", "rising_edge", "cell_fall", ("qn_rising_fall",)),
    Arc("Q_N", "CLK", "falling_edge", "cell_rise", ("qn_falling_rise",)),
    Arc("Q_N", "CLK", "falling_edge", "cell_fall", ("qn_falling_fall",)),
    Arc("Q_N", "RESET_B", "preset", "cell_rise", ("qn_clear_low", "qn_clear_high")),
)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LoadedArcsError(Exception):
    pass


def read_figures(text, names):
    """{name: value in ps} for every name, each printed exactly once as a positive finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LoadedArcsError(f"the bench printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise LoadedArcsError(f"the bench printed {name} = {value}, not a number") from None
        if not (math.isfinite(number) and number > 0):
            raise LoadedArcsError(f"the bench printed {name} = {value}, not a positive delay")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise LoadedArcsError(f"the bench printed no {', '.join(missing)}")
    return found


def table_value(cell_group, arc, load, scale):
    pin = liberty.pins(cell_group).get(arc.pin)
    if pin is None:
        raise LoadedArcsError(f"{CELL} has no pin {arc.pin}")
    groups = [group for group in pin.each("timing")
              if liberty.related(group) == [arc.related] and group.get("timing_type") == arc.kind]
    if len(groups) != 1:
        raise LoadedArcsError(f"{CELL}/{arc.pin} has {len(groups)} {arc.kind} groups from {arc.related}, where one is read")
    tables = groups[0].each(arc.table)
    if len(tables) != 1:
        raise LoadedArcsError(f"{CELL} {arc.describe()}: {len(tables)} tables, where one is read")
    table = liberty.table(tables[0])
    # the bench's slew and loads are grid points, so no value is interpolated
    for variable, value in (("input_net_transition", SLEW_NS), ("total_output_net_capacitance", load)):
        if variable not in table.variables:
            raise LoadedArcsError(f"{CELL} {arc.describe()}: the table has no variable {variable}")
        if not any(math.isclose(entry, value, rel_tol=1e-6) for entry in table.index(variable)):
            raise LoadedArcsError(f"{CELL} {arc.describe()}: {variable} has no index entry at {value:g}")
    return table.at(SLEW_NS, load) * scale


def judge(library_ps, bench_ps):
    """The Liberty's error against the bench in percent, and whether it lies within 5 % or 2 ps."""
    error_ps = library_ps - bench_ps
    return 100 * error_ps / bench_ps, abs(error_ps) <= max(TOLERANCE_PCT / 100 * bench_ps, TOLERANCE_PS)


def compare(library, figures):
    """One row for each arc and load: (arc, load suffix, bench ps, Liberty ps, error %, met)."""
    scale = liberty.unit(library, "time_unit") / 1e-12
    cell_group = liberty.cell(library, CELL)
    rows = []
    for arc in ARCS:
        for suffix, load in LOADS.items():
            bench = max(figures[f"{name}_{suffix}_ps"] for name in arc.figures)
            value = table_value(cell_group, arc, load, scale)
            error, met = judge(value, bench)
            rows.append((arc, suffix, bench, value, error, met))
    return rows


def figure_names():
    return [f"{name}_{suffix}_ps" for arc in ARCS for name in arc.figures for suffix in LOADS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.loaded_arcs")
    parser.add_argument("--lib", help="the Liberty file, by default lib/ducat_<SIGNOFF_CORNER>.lib")
    parser.add_argument("--log", help="the bench's output, by default run.log in SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not args.lib and not corner:
            raise LoadedArcsError("SIGNOFF_CORNER is not set and no --lib is given")
        if args.log:
            log = Path(args.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise LoadedArcsError("SIGNOFF_DIR is not set and no --log is given")
        if not log.is_file():
            raise LoadedArcsError(f"{log} is missing")
        figures = read_figures(log.read_text(errors="replace"), figure_names())
        rows = compare(liberty.read(args.lib or f"lib/ducat_{corner}.lib"), figures)
    except (LoadedArcsError, liberty.LibertyError, OSError) as problem:
        print(f"loaded arcs error: {problem}", file=sys.stderr)
        return 2

    for arc, suffix, bench, value, error, met in rows:
        load = suffix.replace("p", ".").removesuffix("f")
        print(f"{'' if met else 'miss: '}{arc.describe()} with {load} fF on Q and Q_N: ngspice {bench:.1f} ps, "
              f"Liberty {value:.1f} ps, {error:+.1f} %")
    print(f"misses = {sum(1 for row in rows if not row[-1])}")
    print(f"worst_error_pct = {max(abs(row[4]) for row in rows):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
