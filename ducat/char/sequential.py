import collections
import functools
import itertools
import re
from dataclasses import dataclass

from ducat.char import LOADS, SLEWS, Failure, logic, spice
from ducat.char.measure import PF, SETTLED, Sequence, coulombs, crossing, drawn, hold, joules, node, ramp, supply, timing
from ducat.char.spice import Run

# an input that does not move an output is given this long before the next edge, so that every clock and
# clear edge starts from a settled state
SETTLE = 1.0e-9
# a state for leakage is held this long before its node voltages are taken
REST = 2.0e-9
NODE = re.compile(r"v\((\S+)\)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Probe:
    """An input edge that a run measures: from a state of the inputs and the store, one pin moves to a level."""

    levels: tuple
    state: int
    pin: str
    level: int

    @property
    def before(self):
        return dict(self.levels)


def remembered(function):
    """Kept on the flop description, since every grid point plans the same edges."""

    @functools.wraps(function)
    def wrapper(storage, *arguments):
        memo = storage.__dict__.setdefault("memo", {})
        name = (function.__name__, *arguments)
        if name not in memo:
            memo[name] = function(storage, *arguments)
        return memo[name]

    return wrapper


def key(levels, state):
    return tuple(sorted(levels.items())), state


def moves(storage, levels, state, last=()):
    for pin in [pin for pin in storage.inputs if pin not in last] + [pin for pin in storage.inputs if pin in last]:
        yield (pin, 1 - levels[pin]), storage.move(levels, state, pin, 1 - levels[pin])


@remembered
def reachable(storage):
    start = storage.start()
    found, queue = {key(*start)}, collections.deque([start])
    while queue:
        for _, after in moves(storage, *queue.popleft()):
            if key(*after) not in found:
                found.add(key(*after))
                queue.append(after)
    return found


def route(storage, start, goal, still=(), last=()):
    """The fewest moves of one input each from start to the state goal, as [(pin, level)], or None; the pins still
    never move, and the pins last move as late as the search can place them."""
    paths, queue = {key(*start): []}, collections.deque([start])
    while queue:
        levels, state = queue.popleft()
        here = paths[key(levels, state)]
        if key(levels, state) == goal:
            return here
        for step, after in moves(storage, levels, state, last):
            if step[0] not in still and key(*after) not in paths:
                paths[key(*after)] = here + [step]
                queue.append(after)
    return None


@remembered
def clocked_route(storage, goal):
    """The moves from the start to the state goal that end with the clock leaving its level and coming back while the
    other inputs hold the stored state, then those inputs moving to their levels with the clock still; the fewest such
    later moves first, then the fewest in all. A node inside a clocked stack keeps the level that the last clock edges
    left on it, which an operating point does not give."""
    levels, state = dict(goal[0]), goal[1]
    clock, level = storage.clock, levels[storage.clock]
    others = [pin for pin in storage.inputs if pin != clock]
    best = None
    for held in logic.states(others):
        before = held | {clock: level}
        away = storage.move(before, state, clock, 1 - level)
        back = storage.move(*away, clock, level)
        if away[1] != state or back[1] != state:
            continue
        # the other inputs reach their held levels before the clock moves, where a shortest route allows it
        leading = route(storage, storage.start(), key(before, state), last=(clock,))
        trailing = route(storage, back, goal, still=(clock,))
        if leading is None or trailing is None:
            continue
        path = leading + [(clock, 1 - level), (clock, level)] + trailing
        if best is None or (len(trailing), len(path)) < (len(best[1]), len(best[0])):
            best = (path, trailing)
    if best is None:
        raise Failure(f"no sequence of input edges reaches {state_text(levels, state)} through both edges of {clock} "
                      "with the stored state held")
    return tuple(best[0])


@remembered
def plan(storage, probes):
    """[(pin, level, probe or None)] from the start through every probe, the nearest probe first."""
    levels, state = storage.start()
    steps, left = [], list(probes)
    while left:
        found = [(route(storage, (levels, state), key(probe.before, probe.state)), k) for k, probe in enumerate(left)]
        found = [(path, k) for path, k in found if path is not None]
        if not found:
            raise Failure(f"no sequence of input edges reaches {state_text(left[0].before, left[0].state)} "
                          f"for {edge_text(left[0].pin, left[0].level)}")
        path, k = min(found, key=lambda pair: (len(pair[0]), pair[1]))
        probe = left.pop(k)
        for pin, level in path:
            steps.append((pin, level, None))
            levels, state = storage.move(levels, state, pin, level)
        steps.append((probe.pin, probe.level, probe))
        levels, state = storage.move(levels, state, probe.pin, probe.level)
    return tuple(steps)


def state_text(levels, state):
    stored = "unknown" if state is None else state
    return f"{logic.when(levels)} storing {stored}"


def edge_text(pin, level):
    return f"the {'rising' if level else 'falling'} edge of {pin}"


# measured edges

def switches(storage, probe):
    levels, state = probe.before, probe.state
    before, after = storage.shown(levels, state), storage.shown(*storage.move(levels, state, probe.pin, probe.level))
    return {pin: after[pin] for pin in before if None not in (before[pin], after[pin]) and before[pin] != after[pin]}


def candidates(storage, pin, wanted):
    reach = reachable(storage)
    for levels in logic.states(storage.inputs):
        for state in (0, 1):
            if key(levels, state) in reach and wanted(levels, state):
                yield Probe(tuple(levels.items()), state, pin, 1 - levels[pin])


@remembered
def clock_probes(storage, out):
    """Each capturing clock edge that moves the output, from every state that it starts from."""
    clock = storage.clock
    return tuple(probe for probe in candidates(storage, clock, lambda levels, state: not storage.cleared(levels)
                                          and 1 - levels[clock] in storage.captures) if out in switches(storage, probe))


@remembered
def clear_probes(storage, out):
    """Each edge of a clear pin that asserts the clear and moves the output."""
    pins = sorted(storage.clear.names()) if storage.clear else []
    found = []
    for pin in pins:
        found += [probe for probe in candidates(storage, pin, lambda levels, state: not storage.cleared(levels))
                  if storage.cleared(probe.before | {pin: probe.level}) and out in switches(storage, probe)]
    return tuple(found)


@remembered
def data_probes(storage, out):
    """Each edge of an input other than the clock and the clear that moves the output at once."""
    skipped = {storage.clock} | (storage.clear.names() if storage.clear else set())
    found = []
    for pin in storage.inputs:
        if pin not in skipped:
            found += [probe for probe in candidates(storage, pin, lambda levels, state: not storage.cleared(levels))
                      if out in switches(storage, probe)]
    return tuple(found)


def probes_of(storage, outputs):
    """Every measured edge of the outputs, each once: capturing clock edges, clearing edges and data edges."""
    found = []
    for out in outputs:
        clocked = clock_probes(storage, out)
        if not clocked:
            raise Failure(f"no edge of {storage.clock} moves {out}")
        found += [probe for probe in clocked + clear_probes(storage, out) + data_probes(storage, out) if probe not in found]
    return tuple(found)


VERBS = {"clock": "capture", "clear": "clear", "data": "switch"}


def kind_of(storage, pin):
    if pin == storage.clock:
        return "clock"
    return "clear" if storage.clear and pin in storage.clear.names() else "data"


@remembered
def quiet_probes(storage):
    """Each clock edge with the data that keeps the stored state, so that nothing but the clock moves."""
    clock = storage.clock

    def idle(levels, state):
        return not storage.cleared(levels) and storage.value(storage.next_state, levels, state) == state

    return tuple(probe for probe in candidates(storage, clock, idle) if not switches(storage, probe))


# planned edges as one sequence

@dataclass
class Step:
    pin: str
    level: int
    probe: Probe
    window: object
    # the outputs that the edge moves, with their new levels
    moved: dict
    charge: tuple = None


def walk(subject, corner, run, steps, slew, loads, charges=False, rest=0.0):
    storage, vdd = subject.storage, corner.vdd
    levels, state = storage.start()
    sequence = Sequence(subject, corner, levels, slew)
    run.events = sum(1 for pin, level, _ in steps)
    found, checks = [], []
    for pin, level, probe in steps:
        before = storage.shown(levels, state)
        levels, state = storage.move(levels, state, pin, level)
        shown = storage.shown(levels, state)
        moved = {out: shown[out] for out in subject.outputs if shown[out] is None or before[out] != shown[out]}
        settle = max([hold(loads.get(out, LOADS[0])) for out in moved] + [SETTLE])
        # an edge that only leads to the next measured state takes the fastest slew, which simulates the quickest
        window = sequence.edge({pin: level}, settle, None if probe is not None or charges else ramp(SLEWS[0]))
        what = f"{edge_text(pin, level)} at {window.middle / 1e-9:.4g} ns"
        for out, value in shown.items():
            if value is not None:
                checks.append((out, value, window, what, run.find(f"{what}: {out} at the end", f"v({node(out)})", window.end)))
        found.append(Step(pin, level, probe, window, moved, drawn(run, f"i(vin_{node(pin)})", window, what) if charges else None))
    if rest:
        sequence.edge({}, rest)
    sequence.finish(run, {out: load * PF for out, load in loads.items()})

    def check(values):
        for out, value, window, what, at in checks:
            if abs(values[at] - value * vdd) > SETTLED * vdd:
                raise Failure(f"{run.label}: {out} is at {values[at]:.4g} V at the end of the window of {what}, where the "
                              f"flop description gives {value}, so the cell does not store as it states")

    return found, check


def charges_of(steps, values):
    return [(step.pin, step.level, coulombs(values, step.charge, step.window)) for step in steps if step.charge is not None]


def walk_run(subject, corner):
    """Every measured edge in one sequence at the fastest slew and the lightest load, which also draws the charge of
    every input edge; its delays are compared with those of the runs from stored states."""
    storage, vdd, outputs = subject.storage, corner.vdd, subject.outputs
    run = Run("walk", f"{' and '.join(outputs)} walked through every measured edge", "")
    steps, check = walk(subject, corner, run, plan(storage, probes_of(storage, outputs)), SLEWS[0],
                        dict.fromkeys(outputs, LOADS[0]), charges=True)
    events = []
    for step in steps:
        if step.probe is None:
            continue
        for out in outputs:
            if out in step.moved:
                what = (f"{out} {'rising' if step.moved[out] else 'falling'} on {edge_text(step.pin, step.level)} "
                        f"from {state_text(step.probe.before, step.probe.state)}")
                keys = crossing(run, out, step.window, step.moved[out], vdd, what)
                run.hints[keys["delay"]] = (f"{out} does not {'rise' if step.moved[out] else 'fall'} through 50 %, so the cell does "
                                            f"not {VERBS[kind_of(storage, step.pin)]} as its flop description says")
                events.append((step, out, step.moved[out], keys))

    def derive(values):
        check(values)
        found = []
        for step, out, direction, keys in events:
            delay, slew = timing(values, keys, step.window, direction, vdd, run.label)
            found.append({"kind": kind_of(storage, step.pin), "out": out, "pin": step.pin, "edge": step.level, "rise": direction,
                          "delay": delay, "slew": slew, "side": step.probe.before})
        return {"events": found, "charges": charges_of(steps, values)}

    run.derive, run.place = derive, ("walk", None, None, None, 0, 0)
    return run


def probe_run(subject, corner, probe, i, j, loaded=None):
    """One measured edge from its stored state, which .ic sets: the probe's pin at the grid's slew, the grid's load on
    the output loaded, or the lightest load on every output, where every output that moves is measured."""
    storage, vdd, slew = subject.storage, corner.vdd, SLEWS[i]
    load = subject.loads[j]
    loads = {out: load if loaded in (None, out) else LOADS[0] for out in subject.outputs}
    moved = switches(storage, probe)
    measured = [out for out in subject.outputs if out in moved and loaded in (None, out)]
    where = f"{edge_text(probe.pin, probe.level)} from {state_text(probe.before, probe.state)}, slew {slew:g} ns, load {load:g} pF"
    run = Run("probe", f"{' and '.join(measured)}, {where}", "")
    run.state, run.events, run.probe, run.measured = key(probe.before, probe.state), 1, probe, measured
    kind = kind_of(storage, probe.pin)
    sequence = Sequence(subject, corner, probe.before, slew)
    settle = max([hold(loads[out]) for out in moved] + [SETTLE])
    window = sequence.edge({probe.pin: probe.level}, settle)
    shown = storage.shown(*storage.move(probe.before, probe.state, probe.pin, probe.level))
    ends = [(out, value, run.find(f"{where}: {out} at the end", f"v({node(out)})", window.end))
            for out, value in shown.items() if value is not None]
    keys = {}
    for out in measured:
        what = f"{out} {'rising' if moved[out] else 'falling'} on {where}"
        keys[out] = crossing(run, out, window, moved[out], vdd, what)
        run.hints[keys[out]["delay"]] = (f"{out} does not {'rise' if moved[out] else 'fall'} through 50 %, so the cell does not "
                                         f"{VERBS[kind]} as its flop description says")
    energy = supply(run, window, where) if kind != "clear" else None
    sequence.finish(run, {out: value * PF for out, value in loads.items()})

    def derive(values):
        for out, value, at in ends:
            if abs(values[at] - value * vdd) > SETTLED * vdd:
                raise Failure(f"{run.label}: {out} is at {values[at]:.4g} V at the end of its window, where the flop "
                              f"description gives {value}, so the cell does not store as it states")
        found = []
        for out in measured:
            delay, slew_found = timing(values, keys[out], window, moved[out], vdd, run.label)
            event = {"kind": kind, "out": out, "pin": probe.pin, "edge": probe.level, "rise": moved[out], "delay": delay,
                     "slew": slew_found, "side": probe.before}
            if energy is not None:
                charged = sum(loads[pin] * PF * vdd ** 2 for pin, level in moved.items() if level == 1)
                event["energy"] = joules(values, energy, window, vdd) - charged
            found.append(event)
        return {"events": found, "charges": []}

    run.derive, run.place = derive, ("delay", None if j == 0 else loaded, None, None, i, j)
    return run


def probe_runs(subject, corner):
    storage, found = subject.storage, []
    for probe in probes_of(storage, subject.outputs):
        moved = switches(storage, probe)
        for i, j in itertools.product(range(len(SLEWS)), range(len(subject.loads))):
            if j == 0:
                found.append(probe_run(subject, corner, probe, i, j))
            else:
                found += [probe_run(subject, corner, probe, i, j, out) for out in subject.outputs if out in moved]
    return found


def clock_run(subject, corner, i):
    """Clock edges with the data that keeps the state, for the clock pin's own energy."""
    storage, vdd, slew = subject.storage, corner.vdd, SLEWS[i]
    run = Run("clock", f"{storage.clock} alone, slew {slew:g} ns", "")
    probes = quiet_probes(storage)
    levels = {probe.level for probe in probes}
    if levels != {0, 1}:
        raise Failure(f"no state lets {storage.clock} {'rise' if 1 not in levels else 'fall'} without a change inside the cell")
    steps, check = walk(subject, corner, run, plan(storage, probes), slew, {}, charges=i == 0)
    energies = [(step, supply(run, step.window, edge_text(step.pin, step.level))) for step in steps if step.probe is not None]

    def derive(values):
        check(values)
        found = {1: [], 0: []}
        for step, keys in energies:
            found[step.level].append(joules(values, keys, step.window, vdd))
        return {"rise_power": found[1], "fall_power": found[0], "charges": charges_of(steps, values)}

    run.derive, run.place = derive, ("clock", None, None, None, i, 0)
    return run


# A stored state is lost in an operating point of its own, so a transient sets each state first and the operating
# point starts from the node voltages that the transient leaves.

def resting_states(storage):
    """Every input vector with each stored state that it can hold."""
    reach = reachable(storage)
    return [(levels, state) for levels in logic.states(storage.inputs) for state in (0, 1) if key(levels, state) in reach]


def leakage_when(storage, levels, state):
    shown = storage.shown(levels, state)
    return "&".join([logic.when(levels)] + [pin if shown[pin] else f"!{pin}" for pin in shown])


def leakage_run(subject, corner, levels, state):
    storage = subject.storage
    where = f"leakage with {state_text(levels, state)}"
    run = Run("leakage", where, "")
    path = route(storage, storage.start(), key(levels, state))
    if path is None:
        raise Failure(f"no sequence of input edges reaches {state_text(levels, state)}")
    _, check = walk(subject, corner, run, [(pin, level, None) for pin, level in path], SLEWS[0], {}, rest=REST)
    run.after.append("wrnodev {nodes}")
    run.held = True
    run.state, run.check = (levels, state), check
    when = leakage_when(storage, levels, state)
    run.derive = lambda watts: {"leakage": watts, "when": when}
    run.place = ("leakage", None, None, tuple(levels.items()) + (("state", state),), 0, 0)
    return run


def held_circuit(subject, corner, runs, folder):
    """One copy of the cell for each state, with its own sources, started from the nodes that its transient left."""
    lines = [f'.include "{subject.netlist.resolve()}"']
    for at, run in enumerate(runs):
        levels, _ = run.state
        path = folder / f"state{at}.nodes"
        if not path.is_file():
            raise Failure(f"{run.label}: ngspice wrote no {path}")
        lines += [f".subckt state{at}", f"xdut {' '.join(node(port) for port in subject.ports)} {subject.name}",
                  f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        lines += [f"vin_{node(pin)} {node(pin)} 0 {levels[pin] * corner.vdd:g}" for pin in subject.inputs]
        lines += [".ends", f"x{at} state{at}"]
        outputs = {node(pin) for pin in subject.outputs}
        for name, volts in NODE.findall(path.read_text()):
            if name.startswith("xdut.") or name in outputs:
                lines.append(f".nodeset v(x{at}.{name})={volts}")
    return lines


def leakage(subject, corner, runs, folder, context):
    """Runs the transients that set each state, then one operating point of all states; returns (values, seconds)."""
    for at, run in enumerate(runs):
        run.after = [line.format(nodes=f"state{at}.nodes") for line in run.after]
    text = spice.deck(f"ducat.char {subject.name} leakage states at {corner.name}", corner, subject.circuit(corner), runs,
                      spice.TRAN_OPTIONS)
    values, seconds = spice.simulate(text, folder, f"{context}, states", runs)
    for run, found in zip(runs, values):
        run.check(found)
    point = Run("leakage", f"leakage of {len(runs)} states", "op")
    keys = []
    for at, run in enumerate(runs):
        supply_key = point.let(f"{run.label}: supply current", f"i(v.x{at}.vvdd)")
        inputs = {pin: point.let(f"{run.label}: current of {pin}", f"i(v.x{at}.vin_{node(pin)})") for pin in subject.inputs}
        outputs = {pin: point.let(f"{run.label}: {pin}", f"v(x{at}.{node(pin)})") for pin in subject.outputs}
        keys.append((supply_key, inputs, outputs))
    text = spice.deck(f"ducat.char {subject.name} leakage at {corner.name}", corner, held_circuit(subject, corner, runs, folder),
                      [point], spice.OP_OPTIONS)
    (found,), more = spice.simulate(text, folder, f"{context}, operating point", [point], name="op")
    results = []
    for run, (supply_key, inputs, outputs) in zip(runs, keys):
        levels, state = run.state
        shown = subject.storage.shown(levels, state)
        for pin, at in outputs.items():
            if abs(found[at] - shown[pin] * corner.vdd) > SETTLED * corner.vdd:
                raise Failure(f"{context}: {run.label}: the operating point leaves {pin} at {found[at]:.4g} V, "
                              "so the state that the transient set was lost")
        watts = -corner.vdd * found[supply_key] - sum(levels[pin] * corner.vdd * found[at] for pin, at in inputs.items())
        results.append(watts)
    return results, seconds + more


def runs(subject, corner):
    found = [walk_run(subject, corner)] + probe_runs(subject, corner)
    found += [clock_run(subject, corner, i) for i in range(len(SLEWS))]
    found += [leakage_run(subject, corner, levels, state) for levels, state in resting_states(subject.storage)]
    return found
