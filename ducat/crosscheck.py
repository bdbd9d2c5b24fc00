import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ducat import liberty

# the bench figure's unit, from the end of its name
UNITS = {"ff": 1e-15, "ps": 1e-12, "fj": 1e-15}
KINDS = ("capacitance", "timing", "energy")
KEYS = {"bench", "figure", "cell", "pin", "kind", "tolerance_pct", "related", "type", "table", "slew_ns", "load_pf", "lib"}


class CrossCheckError(Exception):
    pass


@dataclass
class Check:
    bench: str
    figure: str
    cell: str
    pin: str
    kind: str
    tolerance_pct: float
    related: str = ""
    type: str = ""
    table: str = ""
    slew_ns: float = 0.0
    load_pf: float = 0.0
    # a Liberty file of its own, such as a kit counterpart's, with {corner} filled in; else --lib
    lib: str = ""

    def library_path(self, corner, default):
        if not self.lib:
            return Path(default)
        try:
            return Path(self.lib.format(corner=corner))
        except (KeyError, IndexError, ValueError):
            raise CrossCheckError(f"the library {self.lib} of {self.describe()} names no known field; only {{corner}} is filled in") from None

    @property
    def scale(self):
        suffix = self.figure.rsplit("_", 1)[-1]
        if suffix not in UNITS:
            raise CrossCheckError(f"the bench figure {self.figure} does not end in a unit of {', '.join(UNITS)}")
        return UNITS[suffix]

    def describe(self):
        if self.kind == "capacitance":
            return f"{self.cell}/{self.pin} capacitance"
        place = f"at {self.slew_ns:g} ns and {self.load_pf:g} pF"
        if self.kind == "timing":
            return f"{self.cell} {self.related} to {self.pin} {self.type} {self.table} {place}"
        return f"{self.cell} {self.related} to {self.pin} internal {self.table} {place}"


def read_checks(path):
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"the list of cross-checks {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("check", [])
    except tomllib.TOMLDecodeError as error:
        raise CrossCheckError(f"cannot read {path}: {error}") from None
    if not entries:
        raise CrossCheckError(f"{path} lists no check")
    checks = []
    for number, entry in enumerate(entries, 1):
        unknown = set(entry) - KEYS
        if unknown:
            raise CrossCheckError(f"{path}: check {number} has unknown keys {', '.join(sorted(unknown))}")
        try:
            check = Check(**entry)
        except TypeError:
            raise CrossCheckError(f"{path}: check {number} needs bench, figure, cell, pin, kind and tolerance_pct") from None
        if check.kind not in KINDS:
            raise CrossCheckError(f"{path}: check {number} has kind {check.kind}, not one of {', '.join(KINDS)}")
        needed = {"timing": ("related", "type", "table"), "energy": ("related", "table")}.get(check.kind, ())
        missing = [key for key in needed if not getattr(check, key)]
        if missing:
            raise CrossCheckError(f"{path}: check {number} ({check.kind}) needs {', '.join(missing)}")
        if check.kind != "capacitance" and not (check.slew_ns > 0 and check.load_pf > 0):
            raise CrossCheckError(f"{path}: check {number} needs a positive slew_ns and load_pf")
        check.scale  # raises for a figure without a unit
        checks.append(check)
    return checks


def liberty_value(library, check):
    """The check's Liberty figure in SI units."""
    pin = liberty.pins(liberty.cell(library, check.cell)).get(check.pin)
    if pin is None:
        raise CrossCheckError(f"{check.cell} has no pin {check.pin}")
    if check.kind == "capacitance":
        value = pin.get("capacitance")
        if value is None:
            raise CrossCheckError(f"{check.cell}/{check.pin} has no capacitance")
        return float(value) * liberty.unit(library, "capacitive_load_unit")
    if check.kind == "timing":
        groups = [group for group in pin.each("timing")
                  if liberty.related(group) == [check.related] and group.get("timing_type", "combinational") == check.type]
        scale = liberty.unit(library, "time_unit")
    else:
        groups = [group for group in pin.each("internal_power") if liberty.related(group) == [check.related]]
        scale = liberty.unit(library, "capacitive_load_unit") * liberty.unit(library, "voltage_unit") ** 2
    tables = [liberty.table(table) for group in groups for table in group.each(check.table)]
    if not tables:
        raise CrossCheckError(f"no {check.table} table for {check.describe()}")
    # the slowest or costliest of the when conditions, as a bench sees the worst state it sets up
    return max(table.at(check.slew_ns, check.load_pf) for table in tables) * scale


def bench_figure(text, name):
    found = re.findall(rf"(?<![\w.]){re.escape(name)}=(\S+?)(?:,|\s|$)", text)
    if len(found) != 1:
        raise CrossCheckError(f"the bench printed {len(found)} values of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise CrossCheckError(f"the bench printed {name}={found[0]}, not a number") from None


def simulate(config, bench, corner):
    # a folder of its own, so that the last sign-off report stays
    out = Path("build/crosscheck") / bench
    run = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)], capture_output=True, text=True)
    if run.returncode != 0:
        raise CrossCheckError(f"signoff sim {bench} at {corner} failed:\n{run.stdout}{run.stderr}")
    return run.stdout


def compare(library_value, bench_value, tolerance_pct):
    if bench_value <= 0:
        raise CrossCheckError(f"the bench value {bench_value} is not a positive figure")
    error = 100 * (library_value - bench_value) / bench_value
    return error, abs(error) <= tolerance_pct


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ducat.crosscheck")
    parser.add_argument("--checks", default="signoff/crosscheck.toml")
    parser.add_argument("--config", default="signoff/ducat.toml")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--bench-output", action="append", default=[], metavar="BENCH=FILE",
                        help="read a bench's output from a file instead of simulating it")
    args = parser.parse_args(argv)

    outcomes = []
    try:
        checks = read_checks(args.checks)
        libraries = {}
        given = {}
        for item in args.bench_output:
            bench, _, path = item.partition("=")
            if not path:
                raise CrossCheckError(f"--bench-output {item} is not BENCH=FILE")
            given[bench] = Path(path).read_text()
        outputs = {}
        for check in checks:
            if check.bench not in outputs:
                outputs[check.bench] = given[check.bench] if check.bench in given else simulate(args.config, check.bench, args.corner)
            bench_value = bench_figure(outputs[check.bench], check.figure)
            path = check.library_path(args.corner, args.lib)
            if path not in libraries:
                libraries[path] = liberty.read(path)
            library_value = liberty_value(libraries[path], check) / check.scale
            error, met = compare(library_value, bench_value, check.tolerance_pct)
            outcomes.append(met)
            unit = check.figure.rsplit("_", 1)[-1]
            print(f"{check.describe()}: {library_value:.4g} {unit} in {path} against {check.bench}.{check.figure} = "
                  f"{bench_value:.4g} at {args.corner}: {error:+.1f} % (at most {check.tolerance_pct:g} %), "
                  f"{'met' if met else 'FAILED'}")
    except (CrossCheckError, liberty.LibertyError, OSError) as problem:
        print(f"crosscheck error: {problem}", file=sys.stderr)
        return 2
    return 0 if all(outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
