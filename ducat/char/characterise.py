import collections
import concurrent.futures
import time
from dataclasses import dataclass, field
from pathlib import Path

from ducat.char import Failure, constraints, liberty, sequential, spice
from ducat.char.measure import Subject, runs
from ducat.char.tables import Collector

# few runs in one session waste ngspice's start-up, so each worker takes at least this many
LEAST_RUNS = 4
SINGLE = ("disable", "capacitance", "leakage")


@dataclass
class Cost:
    transients: int = 0
    events: int = 0
    operating_points: int = 0
    seconds: float = 0.0
    began: float = None
    ended: float = None

    @property
    def wall(self):
        return (self.ended - self.began) if self.began is not None else 0.0


@dataclass
class Part:
    subject: Subject
    kind: str
    number: int
    runs: list
    folder: Path
    values: list = field(default_factory=list)
    # the searches of one constraint table, a case each, with the .ic lines of each case's stored state
    family: list = None
    state: list = None
    transients: int = 0
    events: int = 0


def split(subject, corner, found, jobs, folder, states=None):
    """Parts of one kind of run, in as many decks as workers; runs from a stored state take one deck for each state."""
    kinds = collections.defaultdict(list)
    for run in found:
        kinds[run.kind].append(run)
    parts = []
    for kind, members in kinds.items():
        if kind == "probe":
            held = collections.defaultdict(list)
            for run in members:
                held[run.state].append(run)
            for k, (state, chosen) in enumerate(held.items()):
                if states is None or state not in states:
                    raise Failure(f"no stored state was set for {chosen[0].label}")
                parts.append(Part(subject, kind, k, chosen, Path(folder) / corner.name / subject.name / f"{kind}-{k}", state=states[state]))
            continue
        count = 1 if kind in SINGLE else max(1, min(jobs, len(members) // LEAST_RUNS))
        for k in range(count):
            parts.append(Part(subject, kind, k, members[k::count], Path(folder) / corner.name / subject.name / f"{kind}-{k}"))
    return parts


def simulate(part, corner, capture=False):
    context = f"{part.subject.name} at {corner.name}, {part.kind} runs"
    if part.family is not None:
        began, seconds = time.monotonic(), 0.0
        # the table takes the worst case, so a later case need only show where it is no worse than those before it
        ceiling = None
        for k, (family, state) in enumerate(zip(part.family, part.state)):
            folder = part.folder if len(part.family) == 1 else part.folder / f"case-{k}"
            more, transients, events = constraints.search(family, part.subject, corner, state, folder, context,
                                                          capture and part.subject.study, ceiling)
            seconds, part.transients, part.events = seconds + more, part.transients + transients, part.events + events
            ceiling = constraints.worst(part.family[:k + 1])
        return began, time.monotonic(), seconds
    if part.kind == "leakage" and part.subject.storage is not None:
        began = time.monotonic()
        part.values, seconds = sequential.leakage(part.subject, corner, part.runs, part.folder, context)
        return began, time.monotonic(), seconds
    text = spice.deck(f"ducat.char {part.subject.name} {part.kind} {part.number} at {corner.name}", corner,
                      part.subject.circuit(corner) + (part.state or []), part.runs,
                      spice.OP_OPTIONS if part.kind == "leakage" else spice.TRAN_OPTIONS)
    began = time.monotonic()
    part.values, seconds = spice.simulate(text, part.folder, context, part.runs)
    part.transients = sum(run.analysis.startswith("tran") for run in part.runs)
    part.events = sum(run.events for run in part.runs)
    return began, time.monotonic(), seconds


def searches(subject, corner, found, folder, costs):
    """The stored states of every constraint table and of every run that starts from a stored state, set by one deck,
    and a part for each table's search; returns (families, parts, {state key: .ic lines})."""
    chosen = constraints.families(subject.storage)
    wanted = [constraints.state_key(family) for family in chosen] + [run.state for run in found if run.kind == "probe"]
    if not wanted:
        return [], [], {}
    base = Path(folder) / corner.name / subject.name
    began = time.monotonic()
    try:
        states, seconds, events = constraints.set_states(subject, corner, wanted, base / "states", f"{subject.name} at {corner.name}")
    except Failure as error:
        raise Failure(f"{subject.name} at {corner.name}: {error}") from None
    cost = costs[subject.name, "state"]
    cost.transients, cost.events, cost.seconds = len(states), events, seconds
    cost.began, cost.ended = began, time.monotonic()
    parts = []
    for k, cases in enumerate(constraints.tables_of(chosen)):
        parts.append(Part(subject, cases[0].kind, k, [], base / f"{cases[0].kind}-{k}", family=cases,
                          state=[states[constraints.state_key(family)] for family in cases]))
    return chosen, parts, states


def characterise(subjects, corner, jobs, folder, areas, name=None, capture=False):
    """subjects are Subject objects; returns (Liberty text, {(cell, kind): Cost}, wall seconds, {cell: searched families}).
    With capture, setup and hold of the cells of the Philips study also get the capture-only offset."""
    began = time.monotonic()
    parts, planned, searched = [], {}, {}
    costs = collections.defaultdict(Cost)
    for subject in subjects:
        try:
            planned[subject.name] = runs(subject, corner)
        except Failure as error:
            raise Failure(f"{subject.name} at {corner.name}: {error}") from None
        states = None
        if subject.storage is not None:
            searched[subject.name], found, states = searches(subject, corner, planned[subject.name], folder, costs)
            parts += found
        parts += split(subject, corner, planned[subject.name], jobs, folder, states)
    # a table search is about as long as thirty delay runs or a hundred runs from a stored state, so it starts early
    parts.sort(key=lambda part: -(30 * len(part.family) if part.family else len(part.runs) * (0.3 if part.kind == "probe" else 3 if part.kind == "enable" else 1)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(simulate, part, corner, capture): part for part in parts}
        try:
            for future in concurrent.futures.as_completed(futures):
                part = futures[future]
                start, end, seconds = future.result()
                cost = costs[part.subject.name, part.kind]
                cost.transients += part.transients
                cost.events += part.events
                cost.operating_points += sum(run.analysis == "op" or run.held for run in part.runs)
                cost.seconds += seconds
                cost.began = start if cost.began is None else min(cost.began, start)
                cost.ended = end if cost.ended is None else max(cost.ended, end)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    found = []
    for subject in subjects:
        mine = [part for part in parts if part.subject is subject and part.family is None]
        pairs = [(run, values) for part in mine for run, values in zip(part.runs, part.values)]
        try:
            figures = [run.derive(values) for run, values in pairs]
            collector = Collector(subject, corner, [run for run, _ in pairs], figures)
            collector.constraints = constraints.tables(searched.get(subject.name, []))
            found.append(collector.cell(areas[subject.name]))
        except Failure as error:
            raise Failure(f"{subject.name} at {corner.name}: {error}") from None
    return liberty.library(corner, found, name), dict(costs), time.monotonic() - began, searched


def write(text, out):
    # a partial file first, so that make never takes a cut-off Liberty file for a finished one
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(out)


def report(costs, wall, jobs):
    lines = [f"{'cell':<20} {'kind':<12} {'transients':>10} {'events':>8} {'op points':>9} {'wall s':>8} {'ngspice s':>10}"]
    for (name, kind), cost in sorted(costs.items()):
        lines.append(f"{name:<20} {kind:<12} {cost.transients:>10} {cost.events:>8} {cost.operating_points:>9} {cost.wall:>8.1f} "
                     f"{cost.seconds:>10.1f}")
    total = sum(cost.transients for cost in costs.values())
    events = sum(cost.events for cost in costs.values())
    seconds = sum(cost.seconds for cost in costs.values())
    lines.append(f"{total} transients, {events} input edges, {seconds:.1f} ngspice s in {wall:.1f} s wall time with {jobs} workers")
    return "\n".join(lines)


def capture_report(corner, searched):
    lines = [f"# generated by ducat.char at {corner.name}: each setup and hold entry of the first row by the push-out "
             "criterion, and the capture-only offset of the Philips study",
             "cell,timing_type,table,case,constrained_slew_ns,related_slew_ns,criterion_ns,capture_only_ns"]
    for name, chosen in sorted(searched.items()):
        for row in constraints.capture_rows(name, chosen):
            lines.append(",".join([*row[:4], *(f"{value:.6g}" for value in row[4:])]))
    return "\n".join(lines) + "\n"
