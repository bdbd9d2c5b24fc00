import itertools
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ducat.char import LOADS, SLEW_SPAN, SLEWS, Failure, loads, logic
from ducat.char.spice import Run

NS, PF = 1e-9, 1e-12

# edge spacing: a quiet lead-in, then each edge's ramp and a settling time
LEAD = 0.1e-9
QUIET = 0.5e-9
# the settling time after an edge that moves an output; the toggle bit's clock-to-output at slow 125 C exceeds 1 ns
# at the lightest load, and sg13g2_xor2_1 needs about 7 ns into 300 fF
HOLD = 2.0e-9
HOLD_OHMS = 25e3
TAIL = 20e-12
# an output must end each window this close to its rail, as a share of the swing
SETTLED = 0.02

# a three-state output is pulled to the rail it must start from, and let go this long before the enabling edge
PULL_SIEMENS = 1e-3
PULL_GAP = 20e-12
# driver off: a stiff holder at mid-rail shows the current that the driver still carries
HOLDER_SIEMENS = 1.0
DISABLED_SHARE = 0.1
# the off capacitance is measured with edges of this slew on the output
OFF_SLEW = SLEWS[1]


def node(pin):
    return re.sub(r"\W", "_", pin.lower())


def pull(pin):
    """The current that an output's pull draws from it, as a conductance towards a target."""
    n = node(pin)
    return f"v(g_{n})*(v({n})-v(t_{n}))"


def ramp(slew):
    """The length in seconds of a straight ramp whose 20 % to 80 % slew is given in ns."""
    return slew * NS / SLEW_SPAN


def subcircuit_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"the netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise Failure(f"{path} has no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


class Subject:
    """A cell with its netlist, as the characteriser drives it."""

    def __init__(self, cell, netlist, drive=None):
        self.name, self.netlist = cell.name, Path(netlist)
        self.inputs, self.outputs = list(cell.inputs), list(cell.outputs)
        self.ports = subcircuit_ports(self.netlist, self.name)
        signals = set(self.inputs) | set(self.outputs)
        supplies = [port for port in self.ports if port not in signals]
        if sorted(supplies) != ["VDD", "VSS"] or not signals <= set(self.ports):
            raise Failure(f"{self.netlist}: ports {' '.join(self.ports)} are not the pins of {self.name} with VDD and VSS")
        three_state = getattr(cell, "three_state", {}) or {}
        self.functions = {pin: cell.function[pin] for pin in self.outputs}
        self.three_state = {pin: three_state.get(pin, "") for pin in self.outputs}
        self.loads = loads(cell.drive if drive is None else drive)
        # named storage nodes, which a constraint trial sets by .ic
        self.storage_nodes = list(getattr(cell, "storage", None) or [])
        self.study = bool(getattr(cell, "study", False))
        flop = getattr(cell, "flop", None)
        reading = [pin for pin in self.outputs if logic.reads_state(self.functions[pin])]
        self.storage = None
        if flop is None:
            if reading:
                raise Failure(f"the function of {reading[0]} reads the stored state, and {self.name} has no flop description")
            self.logic = {pin: logic.Output(pin, self.inputs, self.functions[pin], self.three_state[pin]) for pin in self.outputs}
            return
        if any(self.three_state.values()):
            raise Failure(f"{self.name} stores a state and has a three-state output, which ducat.char does not time")
        try:
            self.storage = logic.Storage(flop, self.inputs, self.functions)
        except Failure as error:
            raise Failure(f"the flop description of {self.name}: {error}") from None
        self.logic = {}

    def circuit(self, corner):
        lines = [f'.include "{self.netlist.resolve()}"', f"xdut {' '.join(node(port) for port in self.ports)} {self.name}",
                 f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        lines += [f"vin_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        for pin in self.outputs:
            n = node(pin)
            lines.append(f"cload_{n} {n} 0 1f")
            if self.three_state[pin]:
                lines += [f"bpull_{n} {n} 0 i={pull(pin)}", f"vg_{n} g_{n} 0 pwl(0 0 1 0)", f"vt_{n} t_{n} 0 pwl(0 0 1 0)"]
        return lines


@dataclass
class Window:
    start: float
    end: float
    middle: float


class Sequence:
    """Input edges one after another, each in its own window."""

    def __init__(self, subject, corner, levels, slew):
        self.subject, self.vdd = subject, corner.vdd
        self.ramp = ramp(slew)
        self.time = LEAD
        self.levels = dict(levels)
        self.points = {pin: [(0.0, levels[pin] * self.vdd)] for pin in subject.inputs}
        self.pulls = {}

    def edge(self, changes, settle, ramp=None):
        start, ramp = self.time, self.ramp if ramp is None else ramp
        for pin, level in changes.items():
            if level != self.levels[pin]:
                self.points[pin] += [(start, self.levels[pin] * self.vdd), (start + ramp, level * self.vdd)]
                self.levels[pin] = level
        self.time = start + ramp + settle
        return Window(start, self.time, start + ramp / 2)

    def pull(self, pin, siemens, target):
        """siemens and target are [(time, value)] steps for the output's pull."""
        self.pulls[pin] = (siemens, target)

    def finish(self, run, loads):
        stop = self.time + TAIL
        for pin, points in self.points.items():
            run.sources[f"vin_{node(pin)}"] = points + [(stop, points[-1][1])]
        for pin in self.subject.outputs:
            n = node(pin)
            run.values[f"cload_{n}"] = loads.get(pin, LOADS[0] * PF)
            if self.subject.three_state[pin]:
                siemens, target = self.pulls.get(pin, ([(0.0, 0.0)], [(0.0, 0.0)]))
                run.sources[f"vg_{n}"] = steps(siemens, stop)
                run.after.append(f"let pull_{n} = {pull(pin)}")
                run.sources[f"vt_{n}"] = steps(target, stop)
        step = stop / 40
        run.analysis = f"tran {step / 10:.6g} {stop:.9g} 0 {step:.6g}"
        return stop


def steps(changes, stop, rise=10e-12):
    """PWL points for values that change at the given times, each over a short ramp."""
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        points += [(time, points[-1][1]), (time + rise, value)]
    return points + [(stop, points[-1][1])]


def hold(load):
    return HOLD + HOLD_OHMS * load * PF


# measurements in one window

def crossing(run, pin, window, edge, vdd, what):
    direction, vector = "rise" if edge else "fall", f"v({node(pin)})"
    first, last = (0.2 * vdd, 0.8 * vdd) if edge else (0.8 * vdd, 0.2 * vdd)
    after = f"{direction}=1 td={window.start:.9g}"
    return {"delay": run.measure(f"{what}: delay to {pin} {direction}",
                                 f"meas tran {{name}} trig at={window.middle:.9g} targ {vector} val={0.5 * vdd:.9g} {after}"),
            "slew": run.measure(f"{what}: slew of {pin} {direction}",
                                f"meas tran {{name}} trig {vector} val={first:.9g} {after} targ {vector} val={last:.9g} {after}"),
            "end": run.find(f"{what}: {pin} at the end of its window", vector, window.end)}


def timing(values, keys, window, edge, vdd, where):
    level, target = values[keys["end"]], vdd if edge else 0.0
    if abs(level - target) > SETTLED * vdd:
        raise Failure(f"{where}: the output is at {level:.4g} V at the end of its window, "
                      f"{(window.end - window.middle) / NS:.3g} ns after the input edge, and has not settled")
    return values[keys["delay"]], values[keys["slew"]]


def supply(run, window, what):
    return (run.integral(f"{what}: supply charge", "i(vvdd)", window.start, window.end),
            run.find(f"{what}: standing supply current", "i(vvdd)", window.end))


def joules(values, keys, window, vdd):
    charge, standing = values[keys[0]], values[keys[1]]
    return -vdd * (charge - standing * (window.end - window.start))


def drawn(run, vector, window, what):
    return (run.integral(f"{what}: charge of {vector}", vector, window.start, window.end),
            run.find(f"{what}: standing current of {vector}", vector, window.end))


def coulombs(values, keys, window):
    charge, standing = values[keys[0]], values[keys[1]]
    return abs(charge - standing * (window.end - window.start))


# the runs

def state_text(state):
    return logic.when(state) or "no side input"


def delay_run(subject, corner, out, pin, side, rising, i, j):
    """The arc pin to out with the side inputs held: the output rises on the first edge and falls on the second."""
    vdd, slew, load = corner.vdd, SLEWS[i], subject.loads[j]
    where = f"{pin} to {out} with {state_text(side)}, slew {slew:g} ns, load {load:g} pF"
    run = Run("delay", where, "")
    sequence = Sequence(subject, corner, side | {pin: 1 - rising}, slew)
    up = sequence.edge({pin: rising}, hold(load))
    down = sequence.edge({pin: 1 - rising}, hold(load))
    keys = {"up": crossing(run, out, up, 1, vdd, "first edge"), "down": crossing(run, out, down, 0, vdd, "second edge"),
            "up_energy": supply(run, up, "first edge"), "down_energy": supply(run, down, "second edge"),
            "up_charge": drawn(run, f"i(vin_{node(pin)})", up, "first edge"),
            "down_charge": drawn(run, f"i(vin_{node(pin)})", down, "second edge")}
    sequence.finish(run, {out: load * PF})

    def derive(values):
        rise_delay, rise_slew = timing(values, keys["up"], up, 1, vdd, where)
        fall_delay, fall_slew = timing(values, keys["down"], down, 0, vdd, where)
        return {"cell_rise": rise_delay, "rise_transition": rise_slew, "cell_fall": fall_delay, "fall_transition": fall_slew,
                "rise_power": joules(values, keys["up_energy"], up, vdd) - load * PF * vdd ** 2,
                "fall_power": joules(values, keys["down_energy"], down, vdd),
                "charges": [(pin, rising, coulombs(values, keys["up_charge"], up)),
                            (pin, 1 - rising, coulombs(values, keys["down_charge"], down))]}

    run.derive, run.place = derive, ("delay", out, pin, tuple(side.items()), i, j)
    return run


def moved(before, after):
    return {pin: level for pin, level in after.items() if before.get(pin) != level}


def enable_run(subject, corner, out, pin, enabling, high_side, low_side, i, j):
    """Enables the output towards 1 and towards 0, each time from the other rail."""
    vdd, slew, load = corner.vdd, SLEWS[i], subject.loads[j]
    where = f"{pin} enabling {out} with {state_text(high_side)} and {state_text(low_side)}, slew {slew:g} ns, load {load:g} pF"
    run = Run("enable", where, "")
    sequence = Sequence(subject, corner, low_side | {pin: enabling}, slew)
    off_low = sequence.edge({pin: 1 - enabling}, QUIET)
    to_high = moved(low_side, high_side)
    swap_up = sequence.edge(to_high, QUIET)
    rise = sequence.edge({pin: enabling}, hold(load))
    off_high = sequence.edge({pin: 1 - enabling}, QUIET)
    to_low = moved(high_side, low_side)
    swap_down = sequence.edge(to_low, QUIET)
    fall = sequence.edge({pin: enabling}, hold(load))
    siemens = [(0.0, PULL_SIEMENS), (rise.start - 2 * PULL_GAP, 0.0), (off_high.end, PULL_SIEMENS), (fall.start - 2 * PULL_GAP, 0.0)]
    target = [(0.0, 0.0), (off_high.start, vdd)]
    sequence.pull(out, siemens, target)
    keys = {"rise": crossing(run, out, rise, 1, vdd, "enabling to 1"), "fall": crossing(run, out, fall, 0, vdd, "enabling to 0"),
            "rise_energy": supply(run, rise, "enabling to 1"), "fall_energy": supply(run, fall, "enabling to 0"),
            "off_low_energy": supply(run, off_low, "disabling from 0"), "off_high_energy": supply(run, off_high, "disabling from 1"),
            "swap_up_energy": supply(run, swap_up, "data rising while disabled"),
            "swap_down_energy": supply(run, swap_down, "data falling while disabled")}
    windows = {"off_low": (off_low, {pin: 1 - enabling}), "swap_up": (swap_up, to_high), "rise": (rise, {pin: enabling}),
               "off_high": (off_high, {pin: 1 - enabling}), "swap_down": (swap_down, to_low), "fall": (fall, {pin: enabling})}
    charges = {(name, moving): drawn(run, f"i(vin_{node(moving)})", window, name) for name, (window, changes) in windows.items() for moving in changes}
    sequence.finish(run, {out: load * PF})
    disabled_low = {pin: 1 - enabling} | low_side
    disabled_high = {pin: 1 - enabling} | high_side

    def derive(values):
        rise_delay, rise_slew = timing(values, keys["rise"], rise, 1, vdd, where)
        fall_delay, fall_slew = timing(values, keys["fall"], fall, 0, vdd, where)
        found = {"cell_rise": rise_delay, "rise_transition": rise_slew, "cell_fall": fall_delay, "fall_transition": fall_slew,
                 "rise_power": joules(values, keys["rise_energy"], rise, vdd) - load * PF * vdd ** 2,
                 "fall_power": joules(values, keys["fall_energy"], fall, vdd),
                 "disable_from_low": joules(values, keys["off_low_energy"], off_low, vdd),
                 "disable_from_high": joules(values, keys["off_high_energy"], off_high, vdd),
                 "swaps": [], "charges": []}
        for name, before, changes in (("swap_up", disabled_low, to_high), ("swap_down", disabled_high, to_low)):
            if len(changes) == 1:
                (moving, level), = changes.items()
                found["swaps"].append((moving, level, {k: v for k, v in before.items() if k != moving},
                                       joules(values, keys[f"{name}_energy"], windows[name][0], vdd)))
        for (name, moving), key in charges.items():
            found["charges"].append((moving, windows[name][1][moving], coulombs(values, key, windows[name][0])))
        return found

    run.derive, run.place = derive, ("enable", out, pin, (tuple(high_side.items()), tuple(low_side.items())), i, j)
    return run


def disable_run(subject, corner, out, pin, enabling, high_side, low_side, i):
    """Disables the output driving 0 and then driving 1, into a holder at mid-rail."""
    vdd, slew = corner.vdd, SLEWS[i]
    where = f"{pin} disabling {out} with {state_text(low_side)} and {state_text(high_side)}, slew {slew:g} ns"
    run = Run("disable", where, "")
    sequence = Sequence(subject, corner, low_side | {pin: enabling}, slew)
    from_low = sequence.edge({pin: 1 - enabling}, QUIET)
    sequence.edge(moved(low_side, high_side), QUIET)
    sequence.edge({pin: enabling}, QUIET)
    from_high = sequence.edge({pin: 1 - enabling}, QUIET)
    sequence.pull(out, [(0.0, HOLDER_SIEMENS)], [(0.0, vdd / 2)])
    current = f"pull_{node(out)}"
    keys = {}
    for name, window in (("low", from_low), ("high", from_high)):
        what = f"disabling from {'0' if name == 'low' else '1'}"
        on = run.find(f"{what}: holder current before the edge", current, window.start)
        level = {share: run.let(f"{what}: {share:g} % of the holder current", f"{share / 100:g} * m{{at}}_{on}")
                 for share in (80, 20, 100 * DISABLED_SHARE)}
        after = f"cross=1 td={window.start:.9g}"
        keys[name] = {
            "on": on,
            "delay": run.measure(f"{what}: delay to {DISABLED_SHARE:.0%} of the holder current",
                                 f"meas tran {{name}} trig at={window.middle:.9g} targ {current} val=$&m{{at}}_{level[100 * DISABLED_SHARE]} {after}"),
            "slew": run.measure(f"{what}: fall of the holder current from 80 % to 20 %",
                                f"meas tran {{name}} trig {current} val=$&m{{at}}_{level[80]} {after} targ {current} val=$&m{{at}}_{level[20]} {after}")}
    sequence.finish(run, {})

    def derive(values):
        found = {}
        for name, table in (("low", "rise"), ("high", "fall")):
            if abs(values[keys[name]["on"]]) < 1e-6:
                raise Failure(f"{where}: the driver carries {values[keys[name]['on']]:.3g} A into the holder before the edge")
            found[f"cell_{table}"] = values[keys[name]["delay"]]
            found[f"{table}_transition"] = values[keys[name]["slew"]]
        return found

    run.derive, run.place = derive, ("disable", out, pin, (tuple(high_side.items()), tuple(low_side.items())), i, 0)
    return run


def capacitance_run(subject, corner, out, pin, enabling, high_side, low_side):
    """The disabled output driven through both edges by the holder, with the data inputs at each level."""
    vdd = corner.vdd
    where = f"{out} disabled by {pin}, driven from outside"
    run = Run("capacitance", where, "")
    sequence = Sequence(subject, corner, low_side | {pin: 1 - enabling}, OFF_SLEW)
    windows = [sequence.edge({}, QUIET), sequence.edge({}, QUIET)]
    sequence.edge(moved(low_side, high_side), QUIET)
    windows += [sequence.edge({}, QUIET), sequence.edge({}, QUIET)]
    ramp = sequence.ramp
    target = [(0.0, 0.0)]
    for window, level in zip(windows, (vdd, 0.0, vdd, 0.0)):
        target += [(window.start, target[-1][1]), (window.start + ramp, level)]
    sequence.pull(out, [(0.0, HOLDER_SIEMENS)], [(0.0, 0.0)])
    keys = [drawn(run, f"pull_{node(out)}", window, f"{out} {'rising' if k % 2 == 0 else 'falling'}") for k, window in enumerate(windows)]
    stop = sequence.finish(run, {})
    run.sources[f"vt_{node(out)}"] = target + [(stop, 0.0)]

    def derive(values):
        charges = [coulombs(values, key, window) / vdd - LOADS[0] * PF for key, window in zip(keys, windows)]
        return {"rising": charges[0::2], "falling": charges[1::2]}

    run.derive, run.place = derive, ("capacitance", out, pin, (tuple(high_side.items()), tuple(low_side.items())), 0, 0)
    return run


def leakage_run(subject, corner, state):
    run = Run("leakage", f"leakage with {state_text(state)}", "op")
    for pin in subject.inputs:
        run.sources[f"vin_{node(pin)}"] = [(0.0, state[pin] * corner.vdd), (1.0, state[pin] * corner.vdd)]
    for pin in subject.outputs:
        if subject.three_state[pin]:
            run.sources[f"vg_{node(pin)}"] = [(0.0, 0.0), (1.0, 0.0)]
    supply_key = run.let("supply current", "i(vvdd)")
    input_keys = {pin: run.let(f"current of {pin}", f"i(vin_{node(pin)})") for pin in subject.inputs}

    def derive(values):
        watts = -corner.vdd * values[supply_key] - sum(state[pin] * corner.vdd * values[key] for pin, key in input_keys.items())
        return {"leakage": watts}

    run.derive, run.place = derive, ("leakage", None, None, tuple(state.items()), 0, 0)
    return run


def pairs(cases):
    """Each state that drives the output high, with one that drives it low."""
    high = [side for side, level in cases if level == 1]
    low = [side for side, level in cases if level == 0]
    if not high or not low:
        raise Failure("an enable pin drives its output to one level only, which ducat.char does not time")
    return [(high[min(k, len(high) - 1)], low[min(k, len(low) - 1)]) for k in range(max(len(high), len(low)))]


def runs(subject, corner):
    if subject.storage is not None:
        from ducat.char import sequential

        return sequential.runs(subject, corner)
    found = []
    grid = list(itertools.product(range(len(SLEWS)), range(len(subject.loads))))
    for out, output in subject.logic.items():
        for pin, cases in output.data_arcs().items():
            for side, rising in cases:
                found += [delay_run(subject, corner, out, pin, side, rising, i, j) for i, j in grid]
        for pin, (enabling, cases) in output.enable_arcs().items():
            for high_side, low_side in pairs(cases):
                found += [enable_run(subject, corner, out, pin, enabling, high_side, low_side, i, j) for i, j in grid]
                found += [disable_run(subject, corner, out, pin, enabling, high_side, low_side, i) for i in range(len(SLEWS))]
                found.append(capacitance_run(subject, corner, out, pin, enabling, high_side, low_side))
    found += [leakage_run(subject, corner, state) for state in logic.states(subject.inputs)]
    return found
