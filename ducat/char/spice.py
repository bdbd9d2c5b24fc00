import math
import os
import re
import subprocess
import time
from pathlib import Path

from ducat.char import Failure

# the transient options of the arcs check of signoff run, with a tighter abstol
TRAN_OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"
# leakage currents are picoamperes, far below a transient's current tolerance
OP_OPTIONS = "klu abstol=1e-15 vntol=1e-7 itl1=1000"

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|failed!|"
                   r"could not find|unknown model|unknown subckt|singular matrix|no such variable", re.I)
GENERIC = re.compile(r"simulation\(s\) aborted|interrupted due to error", re.I)
RESULT = re.compile(r"^ducat (\d+) (\d+) ?(.*)$")
MEASURE = re.compile(r"\bm(\d+)_(\d+)\b")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root) / "ihp-sg13g2"
    models = folder / "libs.tech/ngspice/models/cornerMOSlv.lib"
    osdi = sorted((folder / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models.is_file() or not osdi:
        raise Failure(f"the kit's ngspice models or OSDI files are missing under {folder}")
    return models, osdi


def header(corner):
    models, _ = kit()
    return [f".lib {models} mos_{corner.process}", ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def spiceinit():
    _, osdi = kit()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def number(value):
    return f"{value:.9g}"


class Run:
    """One analysis in a deck, with the measurements that it prints."""

    def __init__(self, kind, label, analysis):
        self.kind, self.label, self.analysis = kind, label, analysis
        self.sources, self.values, self.commands, self.measures, self.after = {}, {}, [], [], []
        # what a failed measurement means, by its index
        self.hints = {}
        # the run leaves a state that an operating point then measures
        self.held = False
        # input edges that the run simulates
        self.events = 0

    def measure(self, what, command):
        self.measures.append(what)
        self.commands.append(command)
        return len(self.measures) - 1

    def when(self, what, vector, volts, edge, after):
        return self.measure(what, f"meas tran {{name}} when {vector}={number(volts)} {edge}=1 td={number(after)}")

    def find(self, what, vector, at):
        return self.measure(what, f"meas tran {{name}} find {vector} at={number(at)}")

    def integral(self, what, vector, start, end):
        return self.measure(what, f"meas tran {{name}} integ {vector} from={number(start)} to={number(end)}")

    def let(self, what, expression):
        return self.measure(what, f"let {{name}} = {expression}")

    def lines(self, at):
        found = [f"* {self.label}"]
        for name, points in self.sources.items():
            found.append(f"alter @{name}[pwl] = [ " + " ".join(f"{number(t)} {number(v)}" for t, v in points) + " ]")
        found += [f"alter {name} = {number(value)}" for name, value in self.values.items()]
        found += [self.analysis, *self.after]
        names = [f"m{at}_{k}" for k in range(len(self.measures))]
        found += [command.format(name=name, at=at) for command, name in zip(self.commands, names)]
        found += [f"echo ducat {at} {k} $&{name}" for k, name in enumerate(names)]
        found.append("destroy all")
        return found


def deck(title, corner, circuit, runs, options):
    lines = [f"* {title}", *header(corner), *circuit, f".option {options}", ".control"]
    for at, run in enumerate(runs):
        lines += run.lines(at)
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def simulate(text, folder, context, runs, name="deck"):
    """Runs one deck in its own folder with one ngspice thread; returns (values of each run, seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    began = time.monotonic()
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise Failure(f"{context}: stdbuf or ngspice is not on PATH") from None
    seconds = time.monotonic() - began
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    problems = errors(log)
    if problems:
        raise Failure(f"{context}: ngspice: {explain(problems[0], runs)} (see {folder / f'{name}.log'})")
    if done.returncode != 0:
        raise Failure(f"{context}: ngspice exited with code {done.returncode} (see {folder / f'{name}.log'})")
    return results(log, runs, context), seconds


def errors(log):
    lines = log.splitlines()
    found = []
    for k, line in enumerate(lines):
        # ngspice echoes the deck's title line, which may hold any words
        if not ERROR.search(line) or line.startswith("Circuit:"):
            continue
        text = line.strip()
        # a line that ends in a colon is explained by the two lines after it
        if text.endswith(":"):
            text = " ".join([text] + [more.strip() for more in lines[k + 1:k + 3] if more.strip()])
        found.append(text)
    # the cause first, then the closing abort, then the failed measurements that follow from it
    return sorted(found, key=lambda line: 2 if MEASURE.search(line) else 1 if GENERIC.search(line) else 0)


def explain(line, runs):
    match = MEASURE.search(line)
    if match and int(match[1]) < len(runs) and int(match[2]) < len(runs[int(match[1])].measures):
        run, k = runs[int(match[1])], int(match[2])
        if k in run.hints:
            return f"{run.label}: {run.measures[k]} failed, since {run.hints[k]}: {line}"
        return f"{run.label}: {run.measures[k]} failed: {line}"
    return line


def results(log, runs, context):
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            key = (int(match[1]), int(match[2]))
            if key in found:
                raise Failure(f"{context}: ngspice printed result {key} twice")
            found[key] = match[3].strip()
    values = []
    for at, run in enumerate(runs):
        row = []
        for k, what in enumerate(run.measures):
            text = found.get((at, k))
            if text is None:
                raise Failure(f"{context}: {run.label}: {what}: ngspice printed no value")
            try:
                value = float(text)
            except ValueError:
                raise Failure(f"{context}: {run.label}: {what}: cannot read {text!r}") from None
            if not math.isfinite(value):
                raise Failure(f"{context}: {run.label}: {what}: ngspice gave {text}")
            row.append(value)
        values.append(row)
    return values
