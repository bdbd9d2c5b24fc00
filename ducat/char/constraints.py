import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ducat.char import CONSTRAINT_SLEWS, SLEWS, Failure, logic, sequential, spice
from ducat.char.measure import NS, node, ramp
from ducat.char.spice import Run

RESOLUTION = 1e-12
# clock-to-Q may grow by this share over its value with early data before a trial fails
PUSH_OUT = 1.1
# the window ends this many reference delays after the last input edge
WINDOW = 3.0
# an output must end this close to its rail, as a share of the swing
END_SHARE = 0.1
# the first edge starts this long after the stored state is released
LEAD = 50e-12
# a pulse that the reference trial holds for this long is taken as wide
WIDE = 2e-9
# a search that never brackets its threshold within this many doublings, either way, fails
EXPANSIONS = 8
# the first step from a neighbour's value: a fixed span, and shares of the change of the reference delay along a row
# and of the constrained pin's ramp down a column
SPAN = 10e-12
REF_SPAN = 0.25
RAMP_SPAN = 0.05
# the value moves by about a quarter of the first change of the constrained pin's ramp, and by half as large a share of
# the next, longer one; shares found are held between 0 and KREF_MOST
RAMP_SHARE = 0.25
RAMP_DECAY = 0.5
KREF_MOST = 2.0
# the bracket around a value predicted from three neighbours, which take the step of one slew from the other's
PREDICTED_SPAN = 4e-12
# the first step from zero, or from the ramp, at the first grid point of a table
FIRST_SPAN = 50e-12
STATE_REST = 1.0e-9
# the longest time step of a trial, as a share of its window; a fiftieth gave the same setup table of ducat_det2r_1
# within 0.05 ps at the typical corner, 8 % slower
STEPS = 20
# trtol=1 halves the time of a trial but moves a hold at the slow corner by up to 7 ps, more than the cross-check's 5 ps
SEARCH_OPTIONS = spice.TRAN_OPTIONS
# the secant stops at a passing trial this close to its own estimate; its first step without a slope, its longest
# step, and its trials at one point
TOLERANCE = 0.25e-12
FIRST_STEP = 5e-12
LEAP = 100e-12
SECANT_TRIALS = 30
# a margin past this share of the supply has reached a rail, and tells the secant nothing
SATURATED = 0.4
# the narrowing interpolates this many times before it halves, sets each trial this share of the resolution past the
# estimate, and keeps it this share of the resolution inside the bracket
INTERPOLATIONS = 8
BIAS = 0.4
NUDGE = 0.1
# the margin of a trial whose deciding voltage sits exactly at its threshold, in volts, with the sign of its verdict
TINY_MARGIN = 1e-6
CAPTURE_KINDS = ("setup", "hold")
VECTORS = ("x", "ref", "edges", "tstop", "kref", "kramp", "ceiling", "h", "hf", "xa", "ha", "xb", "hb", "haslo",
           "hashi", "points", "good", "slope", "step", "expansions", "excess", "tq", "lo", "hi", "span", "ok",
           "tries", "done", "failed", "trials", "found", "unbracketed", "captured", "captured_failed", "rc", "rp",
           "tr", "tc", "tcap", "tlast", "tend", "tdl", "tfinal", "tstep", "floor", "shift", "start_r", "start_c",
           "end_r", "end_c", "t1", "t2", "t3", "t4", "margin", "mlo", "mhi", "moved", "steps", "est")


@dataclass
class Family:
    """One table of constraints: which edges a trial makes, from which stored state, and what passes."""

    kind: str
    timing_type: str
    table: str
    pin: str
    related: str
    levels: dict
    state: int
    # (pin, level) of the related edge and of the constrained edge, or of a pulse's two edges
    first: tuple
    second: tuple
    observed: str
    # the output's level once the trial passes
    expected: int
    # a pulse's capture is at its first or its second edge
    capture_at: int = 0
    case: str = ""
    # the output's level after a capture with the data long before, which the reference trial times
    reference_level: int = None
    # the level that the output must reach between a pulse's two captures, where the second moves it back
    between: int = None
    results: dict = field(default_factory=dict)
    # the grid points to search, where not all of them
    grid: tuple = None

    @property
    def captured(self):
        if self.between is not None:
            return self.between
        return self.expected if self.reference_level is None else self.reference_level

    @property
    def name(self):
        return f"{self.timing_type} {self.table} of {self.pin}" + (f", {self.case}" if self.case else "")

    @property
    def pushed(self):
        """The trial passes where the output reaches its new level within the push-out."""
        return not self.stays and self.between is None

    @property
    def pulse(self):
        return self.kind == "pulse"

    @property
    def stays(self):
        """The trial passes where the output never crosses 50 %, as for removal; otherwise where it moves in time."""
        return self.reference_level is not None

    @property
    def reference_keeps_pin(self):
        """The reference trial holds the constrained pin still, rather than moving it a wide interval early."""
        return (self.sign == 1) != self.stays

    @property
    def sign(self):
        # the constrained edge comes before the related one for setup and recovery
        return -1 if self.kind in ("setup", "recovery") else 1

    def points(self):
        """Grid points in a snake, so that each is next to the one before it; only those of grid where it is set."""
        columns = [0] if self.pulse else list(range(len(CONSTRAINT_SLEWS)))
        found = []
        for i in range(len(CONSTRAINT_SLEWS)):
            found += [(i, j) for j in (columns if i % 2 == 0 else columns[::-1])]
        return [point for point in found if self.grid is None or point in self.grid]


def observed_output(storage):
    for pin, expression in storage.functions.items():
        if expression.text.strip() == logic.STATE:
            return pin
    for pin, expression in storage.functions.items():
        if expression.names() & {logic.STATE, logic.INVERSE}:
            return pin
    raise Failure("no output shows the stored state")


def side_levels(storage, fixed):
    """Every assignment of the inputs that fixed leaves open, in a fixed order."""
    others = [pin for pin in storage.inputs if pin not in fixed]
    for levels in logic.states(others):
        yield levels | fixed


def reached(storage, levels, state):
    return sequential.key(levels, state) in sequential.reachable(storage)


def capture_families(storage, out):
    """Setup and hold of every data pin's edges on every capturing clock edge. A trial passes where the output moves to
    the captured value in time; where no stored state makes the captured value a change (a toggle input whose new value
    keeps the state), it passes where the output never leaves the state, and the table is the worst over every stored
    state that the edge decides."""
    clock, found = storage.clock, []
    data = sorted(storage.next_state.names() - {logic.STATE, logic.INVERSE})
    for level, pin, rising in itertools.product(storage.captures, data, (1, 0)):
        edge = "rising" if level else "falling"
        table = "rise_constraint" if rising else "fall_constraint"
        for kind in CAPTURE_KINDS:
            moving, keeping = [], []
            for levels in side_levels(storage, {clock: 1 - level, pin: 1 - rising}):
                if storage.cleared(levels):
                    continue
                for state in (0, 1):
                    late = storage.value(storage.next_state, levels | {pin: rising}, state)
                    early = storage.value(storage.next_state, levels, state)
                    captured = late if kind == "setup" else early
                    if late != early and reached(storage, levels, state):
                        (moving if captured != state else keeping).append((levels, state))
                if moving or keeping:
                    break
            if not moving and not keeping:
                raise Failure(f"no stored state lets {pin} {'rising' if rising else 'falling'} decide the {edge} edge of {clock}")
            for levels, state in moving or keeping:
                settled = levels | ({pin: rising} if kind == "setup" else {})
                shown = storage.shown(*storage.move(settled, state, clock, level))[out]
                family = Family(kind, f"{kind}_{edge}", table, pin, clock, levels, state, (clock, level), (pin, rising), out, shown)
                if not moving:
                    # the reference trial times the move that the other value of the pin makes
                    other = levels if kind == "setup" else levels | {pin: rising}
                    family.reference_level = storage.shown(*storage.move(other, state, clock, level))[out]
                    family.case = f"storing {state}"
                elif len(moving) > 1:
                    family.case = f"storing {state}"
                found.append(family)
    return found


def clear_families(storage, out):
    if storage.clear is None:
        return []
    clock, found = storage.clock, []
    for pin in sorted(storage.clear.names()):
        for level in storage.captures:
            edge = "rising" if level else "falling"
            chosen = None
            for levels in side_levels(storage, {clock: 1 - level}):
                released = 1 - levels[pin]
                if not storage.cleared(levels) or storage.cleared(levels | {pin: released}):
                    continue
                after = levels | {pin: released}
                if storage.value(storage.next_state, after, 0) == 1 and reached(storage, levels, 0):
                    chosen = (levels, released)
                    break
            if not chosen:
                raise Failure(f"no state lets the release of {pin} decide the {edge} edge of {clock}")
            levels, released = chosen
            table = "rise_constraint" if released else "fall_constraint"
            cleared = storage.shown(levels, 0)[out]
            captured = storage.shown(*storage.move(levels | {pin: released}, 0, clock, level))[out]
            found.append(Family("recovery", f"recovery_{edge}", table, pin, clock, levels, 0, (clock, level), (pin, released), out, captured))
            found.append(Family("removal", f"removal_{edge}", table, pin, clock, levels, 0, (clock, level), (pin, released), out, cleared,
                                reference_level=captured))
    return found


def pulse_families(storage, out):
    clock, found = storage.clock, []
    data = sorted(storage.next_state.names() - {logic.STATE, logic.INVERSE})
    for start in (0, 1):
        table = "rise_constraint" if start == 0 else "fall_constraint"
        capture_at = 0 if (1 - start) in storage.captures else 1
        for new in (1, 0):
            chosen = None
            for levels in side_levels(storage, {clock: start}):
                if storage.cleared(levels) or not data:
                    continue
                state = 1 - new
                if storage.value(storage.next_state, levels, state) == new and reached(storage, levels, state):
                    chosen = levels
                    break
            if chosen is None:
                raise Failure(f"no state lets a pulse of {clock} capture {new}")
            first = storage.move(chosen, 1 - new, clock, 1 - start)
            second = storage.move(*first, clock, start)
            shown = storage.shown(*(second if capture_at else first))[out]
            family = Family("pulse", "min_pulse_width", table, clock, clock, chosen, 1 - new, (clock, 1 - start), (clock, start),
                            out, shown, capture_at, f"capturing {new}")
            if not capture_at and storage.shown(*second)[out] != shown:
                # a toggle input captures again on the second edge: the output must reach the first capture's level and end
                # back where it started
                family.between, family.expected = shown, storage.shown(*second)[out]
            found.append(family)
    if storage.clear is not None:
        for pin in sorted(storage.clear.names()):
            for level in (0, 1):
                chosen = None
                for levels in side_levels(storage, {clock: level}):
                    if storage.cleared(levels):
                        continue
                    asserted = 1 - levels[pin]
                    if not storage.cleared(levels | {pin: asserted}):
                        continue
                    if storage.value(storage.next_state, levels, 1) == 1 and reached(storage, levels, 1):
                        chosen = (levels, asserted)
                        break
                if chosen is None:
                    raise Failure(f"no state lets a pulse of {pin} clear a stored 1 with {clock} at {level}")
                levels, asserted = chosen
                table = "rise_constraint" if asserted else "fall_constraint"
                found.append(Family("pulse", "min_pulse_width", table, pin, pin, levels, 1, (pin, asserted), (pin, 1 - asserted),
                                    out, storage.shown(levels | {pin: asserted}, 0)[out], 0, f"{clock} at {level}"))
    return found


def families(storage):
    out = observed_output(storage)
    return capture_families(storage, out) + clear_families(storage, out) + pulse_families(storage, out)


# stored states, each set by a transient through both clock edges and handed to the trials as .ic lines

def state_key(family):
    return sequential.key(family.levels, family.state)


def set_states(subject, corner, wanted, folder, context):
    """Runs one deck that walks to every state key wanted, each through both edges of the clock with the stored state
    held, and writes its node voltages; returns ({state key: .ic lines}, ngspice seconds, input edges)."""
    storage, keys = subject.storage, []
    for wanted_key in wanted:
        if wanted_key not in keys:
            keys.append(wanted_key)
    runs = []
    for at, (levels, state) in enumerate(keys):
        levels = dict(levels)
        run = Run("state", f"setting {sequential.state_text(levels, state)}", "")
        path = sequential.clocked_route(storage, sequential.key(levels, state))
        # The floating nodes leak after the last clock edge, so every state is taken the same time after it: one
        # settling time, in which the other inputs move to their levels, and the rest.
        trailing = len(path) - 1 - max(k for k, (pin, _) in enumerate(path) if pin == storage.clock)
        rest = STATE_REST + sequential.SETTLE * max(0, 1 - trailing)
        _, run.check = sequential.walk(subject, corner, run, [(pin, level, None) for pin, level in path], SLEWS[0], {}, rest=rest)
        run.after.append(f"wrnodev state{at}.nodes")
        runs.append(run)
    text = spice.deck(f"ducat.char {subject.name} stored states at {corner.name}", corner, subject.circuit(corner), runs, spice.TRAN_OPTIONS)
    values, seconds = spice.simulate(text, folder, f"{context}, stored states", runs, name="states")
    found = {}
    inputs = {node(pin) for pin in subject.inputs} | {"vdd", "vss"}
    # Every node of the cell starts where the walk left it, the floating nodes of the clocked stacks among them: an
    # operating point puts those at their leakage levels, which made setup and hold a few picoseconds optimistic.
    fixed = [f"xdut.{name}" for name in subject.storage_nodes] + [node(pin) for pin in subject.outputs]
    for at, (run, measured) in enumerate(zip(runs, values)):
        run.check(measured)
        path = Path(folder) / f"state{at}.nodes"
        if not path.is_file():
            raise Failure(f"{context}: {run.label}: ngspice wrote no {path}")
        voltages = {name: volts for name, volts in sequential.NODE.findall(path.read_text())
                    if name not in inputs and not name.startswith("g_") and not name.startswith("t_")}
        missing = [name for name in fixed if name not in voltages]
        if not any(name.startswith("xdut.") for name in voltages):
            raise Failure(f"{context}: {run.label}: {path} holds no node of the cell")
        if missing:
            raise Failure(f"{context}: {run.label}: {path} holds no voltage of {missing[0]}")
        found[keys[at]] = [f".ic v({name})={volts}" for name, volts in voltages.items()]
    return found, seconds, sum(run.events for run in runs)


# the search, as an ngspice control script

class Script:
    """Control lines of one family's deck; persistent vectors live in the const plot, since every tran makes a new plot."""

    def __init__(self, family, subject, corner, capture):
        self.family, self.subject, self.vdd = family, subject, corner.vdd
        self.capture = capture and family.kind in CAPTURE_KINDS
        self.lines = ["setplot const"] + [f"let {name} = 0" for name in VECTORS]
        self.lines += [f"let v_{i}_{j} = 0" for i, j in family.points()]
        self.lines += [f"let r_{k} = 0" for k in range(len(CONSTRAINT_SLEWS))]

    def add(self, *lines):
        self.lines += lines

    def sources(self, reference, capture_only=False):
        """alter lines of every input source for the trial at offset x (reference: the data long before)."""
        family, vdd = self.family, self.vdd
        related, level = family.first
        moving, after = family.second
        lines = []
        if family.pulse:
            if reference:
                self.add("let x = floor + wide")
            self.add("let tr = lead + rc / 2", "let tc = tr + x", "let tlast = tc + rc / 2")
            self.add(f"let tcap = {'tr' if family.capture_at == 0 else 'tc'}")
            before = (1 - level) * vdd
            points = f"0 {before:g} $&t1 {before:g} $&t2 {level * vdd:g} $&t3 {level * vdd:g} $&t4 {before:g} $&tend {before:g}"
            self.add("let t1 = tr - rc / 2", "let t2 = tr + rc / 2", "let t3 = tc - rc / 2", "let t4 = tc + rc / 2")
            moved = {related: points}
            self.add("let edges = edges + 2")
        else:
            # with early data the constrained edge comes a wide interval before the related one
            sign = -1 if reference else family.sign
            if reference:
                self.add("let x = wide")
            self.add(f"let start_r = -rc / 2", f"let start_c = {sign} * x - rp / 2",
                     "let shift = lead - (start_r + start_c - abs(start_r - start_c)) / 2",
                     "let tr = shift", f"let tc = shift + {sign} * x",
                     "let end_r = tr + rc / 2", "let end_c = tc + rp / 2",
                     "let tlast = (end_r + end_c + abs(end_r - end_c)) / 2", "let tcap = tr")
            self.add("let t1 = tr - rc / 2", "let t2 = tr + rc / 2", "let t3 = tc - rp / 2", "let t4 = tc + rp / 2")
            moved = {related: f"0 {(1 - level) * vdd:g} $&t1 {(1 - level) * vdd:g} $&t2 {level * vdd:g} $&tend {level * vdd:g}"}
            start = family.levels[moving] * vdd
            if reference and family.reference_keeps_pin:
                moved[moving] = f"0 {start:g} $&tend {start:g}"
                self.add("let edges = edges + 1")
            else:
                moved[moving] = f"0 {start:g} $&t3 {start:g} $&t4 {after * vdd:g} $&tend {after * vdd:g}"
                self.add("let edges = edges + 2")
        if reference:
            self.add("let tend = tlast + wide")
        else:
            self.add(f"let tend = tlast + {WINDOW:g} * ref")
        for pin in self.subject.inputs:
            points = moved.get(pin, f"0 {family.levels[pin] * vdd:g} $&tend {family.levels[pin] * vdd:g}")
            lines.append(f"alter @vin_{node(pin)}[pwl] = [ {points} ]")
        self.add(*lines)
        stop, high, out = [], self.family.expected == 1, node(self.family.observed)
        if self.family.stays and not reference and not capture_only:
            # a trial that must keep its output fails once the output crosses 50 %, so it stops there
            stop = [f"stop when v({out}) {'<' if high else '>'} {vdd / 2:g}"]
        self.add(f"let tstep = tend / {STEPS}", *stop, "tran $&tstep $&tend 0 $&tstep", "let trials = trials + 1")
        if stop:
            self.add("delete all", "let tstop = time[length(time) - 1]")

    def reference(self, at):
        """The clock-to-output delay with early data into r_at: it sizes every trial's window and sets its deadline."""
        family, vdd = self.family, self.vdd
        self.sources(True)
        direction = "rise" if family.captured else "fall"
        self.add(f"meas tran tq when v({node(family.observed)})={vdd / 2:g} {direction}=1 td=$&tcap",
                 f"let r_{at} = tq - tcap", "destroy all")

    def trial(self, capture_only=False):
        """One trial at offset x: ok says whether it passes, and margin how far the deciding voltage lies past 50 %
        (or past the end band), with the sign of ok, which the search interpolates. A trial judged by its push-out also
        gives h, the logarithm of its push-out over the reference delay less that of the allowed one, where hf is 1:
        hf is 0 where the output never crossed, and -1 where it crossed no later than with early data. Any other trial
        gives the margin as h, where it is short of a rail, with hf 0 or -1 at the failing or the passing rail."""
        family, vdd, out = self.family, self.vdd, node(self.family.observed)
        self.sources(False, capture_only)
        self.add("let tdl = tcap + push_out * ref", "let tfinal = tend - 1p")
        if family.between is not None or capture_only:
            self.add(f"meas tran qend find v({out}) at=$&tfinal")
        high = family.expected == 1
        sign = 1 if high else -1
        if family.stays:
            self.add("let ok = 0", f"let margin = -{vdd / 2:g}", "if tstop ge tfinal", f"meas tran qend find v({out}) at=$&tfinal",
                     f"meas tran qx {'min' if high else 'max'} v({out}) from=$&tr to=$&tfinal",
                     f"let ok = ({self.judge('qx', high)}) & ({self.settled(high)})", f"let margin = {sign} * (qx - {vdd / 2:g})",
                     "end")
        elif family.between is not None:
            between = family.between == 1
            self.add(f"meas tran qx {'max' if between else 'min'} v({out}) from=$&tr to=$&tfinal",
                     f"let ok = ({self.judge('qx', between)}) & ({self.settled(high)})",
                     f"let margin = {1 if between else -1} * (qx - {vdd / 2:g})",
                     f"let est = {sign} * (qend - {((1 - END_SHARE) if high else END_SHARE) * vdd:g})",
                     "if est lt margin", "let margin = est", "end")
        elif capture_only:
            band = (1 - END_SHARE) * vdd if high else END_SHARE * vdd
            self.add(f"let ok = ({self.settled(high)})", f"let margin = {sign} * (qend - {band:g})")
        if not family.pushed:
            # the margin itself, where it has not reached a rail
            self.add("let h = -margin", "let hf = 1", f"if margin gt {SATURATED * vdd:g}", "let hf = -1", "end",
                     f"if margin lt -{SATURATED * vdd:g}", "let hf = 0", "end")
        elif family.pushed and not capture_only:
            self.add(f"meas tran qend find v({out}) at=$&tfinal", f"meas tran qdl find v({out}) at=$&tdl",
                     f"meas tran qx {'min' if high else 'max'} v({out}) from=$&tdl to=$&tfinal",
                     f"let ok = ({self.judge('qx', high)}) & ({self.judge('qdl', high)}) & ({self.settled(high)})",
                     f"let margin = {sign} * (qdl - {vdd / 2:g})")
            # the crossing is measured only where it exists, since a failed meas is an error of the run
            self.add(f"meas tran qat find v({out}) at=$&tcap",
                     f"meas tran qpeak {'max' if high else 'min'} v({out}) from=$&tcap to=$&tfinal",
                     "let hf = 0",
                     f"if ({self.judge('qpeak', high)}) & ({self.judge('qat', not high)})",
                     f"meas tran tq when v({out})={vdd / 2:g} {'rise' if high else 'fall'}=1 td=$&tcap",
                     "let excess = tq - tcap - ref", "let hf = -1",
                     "if excess gt 0", "let h = ln(excess / ((push_out - 1) * ref))", "let hf = 1", "end",
                     "end")
        # a trial that fails on another test than the deciding voltage still counts as a failure
        self.add(f"if (ok eq 0) & (margin ge 0)", f"let margin = -{TINY_MARGIN:g}", "end",
                 f"if (ok eq 1) & (margin le 0)", f"let margin = {TINY_MARGIN:g}", "end")
        self.add("destroy all")

    def judge(self, name, high):
        return f"{name} {'gt' if high else 'lt'} {self.vdd / 2:g}"

    def settled(self, high):
        return f"qend gt {(1 - END_SHARE) * self.vdd:g}" if high else f"qend lt {END_SHARE * self.vdd:g}"

    def search(self, capture_only=False):
        """Brackets the smallest passing offset x between lo (fails) and hi (passes), then narrows the bracket to the
        resolution: by regula falsi on the trials' margins, with the Illinois step and each trial set a little past the
        estimate towards the end that stayed, and by halving after a fixed count of such steps."""
        self.add("let tries = 0", "let failed = 0", "let done = 0", "let x = hi")
        self.trial(capture_only)
        self.add("let mhi = margin")
        self.add("while ok eq 0", f"if tries ge {EXPANSIONS}", "let failed = 1", "break", "end",
                 "let lo = hi", "let mlo = mhi", "let span = 2 * span", "let hi = hi + span", "let x = hi")
        self.trial(capture_only)
        self.add("let mhi = margin", "let tries = tries + 1", "end")
        self.add("if failed eq 0", "let x = lo", "let tries = 0")
        self.trial(capture_only)
        self.add("let mlo = margin")
        self.add("while ok eq 1", "if lo le floor", "let hi = lo", "let mhi = mlo", "let done = 1", "break", "end",
                 f"if tries ge {EXPANSIONS}", "let failed = 2", "break", "end", "let tries = tries + 1",
                 "let hi = lo", "let mhi = mlo", "let span = 2 * span", "let lo = hi - span", "if lo lt floor", "let lo = floor", "end",
                 "let x = lo")
        self.trial(capture_only)
        self.add("let mlo = margin", "end", "end")
        edge = NUDGE * RESOLUTION
        self.add("if (failed eq 0) & (done eq 0)", "let moved = 0", "let steps = 0", f"while hi - lo gt {RESOLUTION:g}",
                 f"if steps lt {INTERPOLATIONS}",
                 "let est = lo + (hi - lo) * mlo / (mlo - mhi)", f"let x = est - moved * {BIAS * RESOLUTION:g}",
                 f"if x lt lo + {edge:g}", f"let x = lo + {edge:g}", "end", f"if x gt hi - {edge:g}", f"let x = hi - {edge:g}", "end",
                 "else", "let x = (lo + hi) / 2", "end", "let steps = steps + 1")
        self.trial(capture_only)
        self.add("if ok eq 1", "let hi = x", "let mhi = margin", "if moved eq 1", "let mlo = mlo / 2", "end", "let moved = 1",
                 "else", "let lo = x", "let mlo = margin", "if moved eq -1", "let mhi = mhi / 2", "end", "let moved = -1", "end",
                 "end", "end")

    def secant(self, bounded=False):
        """The smallest passing offset x from the seed found, by the secant on h: the logarithm of the excess push-out,
        which is close to straight near its bound, or the margin. The first step follows the slope of the point before,
        where there is one, and each trial is set half TOLERANCE past the estimate towards passing. A search of the
        push-out stops at a trial close to its own estimate (close_trial) or at a bracket of twice TOLERANCE, any other
        at a bracket of the resolution, and any search without an estimate at a bracket of the resolution. Where h is
        not known, or the estimate leaves the bracket, it halves the bracket or doubles its step away from the last
        trial. With bounded the first trial is at the ceiling, the worst value of other cases of the table: it ends the
        point where it passes, and the search goes on from the seed where not. hi is the offset found, and failed is 1
        or 2 as for the bracket search, or 3 where the trials run out."""
        self.add("let tries = 0", "let failed = 0", "let done = 0", "let haslo = 0", "let hashi = 0", "let points = 0",
                 "let expansions = 0", f"let x = {'ceiling' if bounded else 'found'}", "if x lt floor", "let x = floor", "end")
        self.add("while done eq 0", f"if tries ge {SECANT_TRIALS}", "let failed = 3", "break", "end", "let tries = tries + 1")
        self.trial()
        # the bracket, and the last two points whose h is known
        self.add("if ok eq 1", "if (hashi eq 0) | (x lt hi)", "let hi = x", "let hashi = 1", "end",
                 "else", "if (haslo eq 0) | (x gt lo)", "let lo = x", "let haslo = 1", "end", "end",
                 "if hf eq 1", "let xa = xb", "let ha = hb", "let xb = x", "let hb = h", "let points = points + 1", "end",
                 "if (ok eq 1) & (x le floor)", "let done = 1", "break", "end",
                 *(["if (ok eq 1) & (tries eq 1)", "let done = 1", "break", "end",
                    "if (tries eq 1) & (found gt x)", "let x = found", "continue", "end"] if bounded else []),
                 f"if (haslo eq 1) & (hashi eq 1) & (hi - lo le {2 * TOLERANCE if self.family.pushed else RESOLUTION:g})",
                 "let done = 1", "break", "end")
        # the estimate, from this point's last two trials or from the slope of the point before
        self.add("let good = 0",
                 "if (points ge 2) & (hb ne ha) & (xb ne xa)", "let est = xb - hb * (xb - xa) / (hb - ha)", "let good = 1",
                 "else", "if (points eq 1) & (slope lt 0)", "let est = xb - hb / slope", "let good = 1", "end", "end",
                 "if good eq 1",
                 *self.close_trial(),
                 # an estimate on the side of the trial that its verdict rules out is not taken
                 "if (ok eq 1) & (est ge x)", "let good = 0", "end",
                 "if (ok eq 0) & (est le x)", "let good = 0", "end",
                 f"let est = est + {TOLERANCE / 2:g}",
                 f"if (ok eq 0) & (est lt x + {TOLERANCE:g})", f"let est = x + {TOLERANCE:g}", "end",
                 f"if est gt x + {LEAP:g}", f"let est = x + {LEAP:g}", "end",
                 f"if est lt x - {LEAP:g}", f"let est = x - {LEAP:g}", "end",
                 "if haslo eq 1", "if est le lo", "let good = 0", "end", "end",
                 "if hashi eq 1", "if est ge hi", "let good = 0", "end", "end",
                 "end")
        # without an estimate a bracket of the resolution ends the search, as in the bracket search
        self.add("if (good eq 0) & (haslo eq 1) & (hashi eq 1)", f"if hi - lo le {RESOLUTION:g}", "let done = 1", "break", "end",
                 "let est = (lo + hi) / 2", "let good = 1", "end")
        # one side alone: a short first step where h is known, else a step that doubles each time
        self.add("if good eq 0",
                 f"if expansions ge {EXPANSIONS}", "let failed = 1 + hashi", "break", "end", "let expansions = expansions + 1",
                 f"if (hf eq 1) & (points eq 1)", f"let step = {FIRST_STEP:g}", "else", "let step = span", "let span = 2 * span", "end",
                 "if ok eq 1", "let est = x - step", "else", "let est = x + step", "end",
                 "end",
                 "let x = est", "if x lt floor", "let x = floor", "end",
                 "end")
        self.add("if (points ge 2) & (hb ne ha) & (xb ne xa)", "let slope = (hb - ha) / (xb - xa)", "end")

    def close_trial(self):
        """A trial of the push-out within TOLERANCE of the estimate that its own h gives has found the bound: a passing
        one at its offset, a failing one half TOLERANCE past the estimate. Other kinds of h follow their bound less
        closely, and their search ends at a bracket alone."""
        if not self.family.pushed:
            return []
        return [f"if (hf eq 1) & (ok eq 1) & (abs(est - x) lt {TOLERANCE:g})", "let done = 1", "break", "end",
                f"if (hf eq 1) & (ok eq 0) & (est gt x) & (est lt x + {TOLERANCE:g})", "let done = 1",
                f"if (hashi eq 0) | (est + {TOLERANCE / 2:g} lt hi)", f"let hi = est + {TOLERANCE / 2:g}", "end", "break", "end"]


def unbracketed(found, flag, context, label, what):
    if found[flag] == 1:
        raise Failure(f"{context}: {label}: no {what}offset up to {found[flag - 1] / NS:.4g} ns lets the cell pass")
    if found[flag] == 2:
        raise Failure(f"{context}: {label}: every {what}offset down to {found[flag - 1] / NS:.4g} ns lets the cell pass, "
                      "so the search finds no bound")
    if found[flag] == 3:
        raise Failure(f"{context}: {label}: the {what}search did not settle within {SECANT_TRIALS} trials")


def predictors(i, j, done):
    """((i, j'), (i', j), (i', j')) of searched neighbours, so that the value at (i, j) is v(i, j') + v(i', j) - v(i', j')."""
    for other in (i - 1, i + 1):
        for column in (j - 1, j + 1):
            if {(i, column), (other, j), (other, column)} <= done:
                return (i, column), (other, j), (other, column)
    return None


def deck(family, subject, corner, state_lines, capture, ceiling=None):
    """The family's deck and the pseudo-runs that name what each point prints."""
    script = Script(family, subject, corner, capture)
    script.add(f"let lead = {LEAD:g}", f"let push_out = {PUSH_OUT:g}", f"let wide = {WIDE:g}", "let kref = 1",
               f"let kramp = {RAMP_SHARE:g}")
    runs, previous, done, referenced = [], None, set(), set()
    for i, j in family.points():
        constrained = CONSTRAINT_SLEWS[i]
        related = CONSTRAINT_SLEWS[0 if family.pulse else j]
        # the early-data delay depends on the clock's slew alone, so one reference serves a column; a pulse's own
        # slew is its related slew
        column = i if family.pulse else j
        run = Run(family.kind, f"{family.name} at {constrained:g} ns and {related:g} ns", "")
        for what in ("reference delay", "offset", "unbracketed", "trials"):
            run.measures.append(what)
        # the capture-only offsets of the study are taken along the first row, the fastest data edge
        capture = script.capture and i == 0
        if capture:
            run.measures += ["capture-only offset", "capture-only unbracketed"]
        script.add(f"* {run.label}", f"let rc = {ramp(related):.6g}", f"let floor = {f'{ramp(constrained):.6g} + 1p' if family.pulse else '-1'}")
        if column not in referenced:
            script.add(f"let rp = {ramp(constrained if family.pulse else CONSTRAINT_SLEWS[0]):.6g}")
            if family.pulse:
                script.add("let rc = rp")
            script.reference(column)
            referenced.add(column)
        script.add(f"let rp = {ramp(constrained):.6g}", f"let ref = r_{column}")
        if family.pulse:
            script.add("let rc = rp")
        if previous is None:
            seed = "floor" if family.pulse else "0"
            script.add(f"let span = {FIRST_SPAN:g}", f"let found = {seed}")
        elif (neighbours := predictors(i, j, done)) is not None:
            beside, above, diagonal = (f"v_{k}_{m}" for k, m in neighbours)
            script.add(f"let span = {PREDICTED_SPAN:g}", f"let found = {beside} + {above} - {diagonal}")
        elif family.pulse:
            script.add(f"let span = {SPAN:g}", f"let found = v_{previous[0]}_{previous[1]}")
        elif previous[0] == i:
            # a later clock edge inside the cell moves a setup earlier and a hold later, by kref times the change of
            # the reference delay, which the move before along the row sets
            script.add(f"let span = {SPAN:g} + {REF_SPAN:g} * abs(ref - r_{previous[1]})",
                       f"let found = v_{previous[0]}_{previous[1]} + kref * {family.sign} * (ref - r_{previous[1]})")
        else:
            # a slower edge of the constrained pin moves them the other way, by kramp times the change of its ramp;
            # the share found on one move is halved for the next, since the values flatten out at long ramps
            ramps = ramp(constrained) - ramp(CONSTRAINT_SLEWS[previous[0]])
            script.add(f"let span = {SPAN + RAMP_SPAN * abs(ramps):.6g}",
                       f"let found = v_{previous[0]}_{previous[1]} - kramp * {family.sign * ramps:.6g}")
        if ceiling is not None:
            script.add(f"let ceiling = {ceiling[i, j]:.6g}")
        script.secant(bounded=ceiling is not None)
        at = len(runs)
        script.add("let found = hi", "let unbracketed = failed", f"let v_{i}_{j} = found")
        if previous is not None and not family.pulse and predictors(i, j, done) is None:
            moved = f"(found - v_{previous[0]}_{previous[1]})"
            if previous[0] == i:
                script.add(f"let step = {family.sign} * (ref - r_{previous[1]})", "if abs(step) gt 1p",
                           f"let kref = {moved} / step", "end")
            else:
                ramps = ramp(constrained) - ramp(CONSTRAINT_SLEWS[previous[0]])
                script.add(f"let kramp = {RAMP_DECAY:g} * {moved} / {-family.sign * ramps:.6g}")
            script.add("if kref lt 0", "let kref = 0", "end", f"if kref gt {KREF_MOST:g}", f"let kref = {KREF_MOST:g}", "end",
                       "if kramp lt 0", "let kramp = 0", "end", f"if kramp gt {KREF_MOST:g}", f"let kramp = {KREF_MOST:g}", "end")
        done.add((i, j))
        script.add(f"echo ducat {at} 0 $&ref", f"echo ducat {at} 1 $&found", f"echo ducat {at} 2 $&unbracketed",
                   f"echo ducat {at} 3 $&trials", "let trials = 0")
        if capture:
            script.add("let hi = found", "let span = 10p + 0.1 * ref", "let lo = found - span", "if lo lt floor", "let lo = floor", "end")
            script.search(capture_only=True)
            script.add("let captured = hi", "let captured_failed = failed",
                       f"echo ducat {at} 4 $&captured", f"echo ducat {at} 5 $&captured_failed")
        runs.append(run)
        previous = (i, j)
    extra = Run("trials", "capture-only trials and input edges", "")
    extra.measures += ["trials", "input edges"]
    script.add(f"echo ducat {len(runs)} 0 $&trials", f"echo ducat {len(runs)} 1 $&edges")
    runs.append(extra)
    circuit = subject.circuit(corner) + state_lines
    lines = [f"* ducat.char {subject.name} {family.name} at {corner.name}", *spice.header(corner), *circuit,
             f".option noinit {SEARCH_OPTIONS}", ".control", *script.lines, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def search(family, subject, corner, state_lines, folder, context, capture, ceiling=None):
    """Runs the family's deck; returns (ngspice seconds, transients, input edges simulated). Where ceiling gives the
    worst value of other cases of the same table at a point, a first trial there that passes ends the point with that
    value, since the table takes the worst case."""
    text, runs = deck(family, subject, corner, state_lines, capture, ceiling)
    values, seconds = spice.simulate(text, folder, f"{context}, {family.name}", runs, name="search")
    results, trials = {}, int(values[-1][0])
    for (i, j), run, found in zip(family.points(), runs, values):
        if found[0] <= 0:
            raise Failure(f"{context}: {run.label}: the reference clock-to-output delay is {found[0]:.4g} s")
        unbracketed(found, 2, context, run.label, "")
        entry = {"value": found[1], "reference": found[0]}
        trials += int(found[3])
        if len(found) > 4:
            unbracketed(found, 5, context, run.label, "capture-only ")
            entry["capture_only"] = found[4]
        results[i, j] = entry
    family.results = results
    return seconds, trials, int(values[-1][1])


# tables

def tables_of(found):
    """The searched families grouped by the table that they share, in their order; a table searched in several cases
    takes the worst of them."""
    groups = {}
    for family in found:
        groups.setdefault((family.pin, family.related, family.timing_type, family.table), []).append(family)
    return list(groups.values())


def worst(cases):
    """{grid point: the largest value over the searched cases}, in seconds."""
    found = {}
    for family in cases:
        for point, entry in family.results.items():
            found[point] = max(found.get(point, entry["value"]), entry["value"])
    return found


def tables(found):
    """{pin: [timing groups]} from searched families; a table searched in several cases is the worst of them."""
    groups = {}
    for family in found:
        pin = family.pin
        key = (family.related, family.timing_type)
        group = groups.setdefault(pin, {}).setdefault(key, {"related": family.related, "type": family.timing_type, "tables": {}})
        if family.pulse:
            row = [family.results[i, 0]["value"] / NS for i in range(len(CONSTRAINT_SLEWS))]
            known = group["tables"].get(family.table)
            group["tables"][family.table] = row if known is None else [max(a, b) for a, b in zip(known, row)]
        else:
            rows = [[family.results[i, j]["value"] / NS for j in range(len(CONSTRAINT_SLEWS))] for i in range(len(CONSTRAINT_SLEWS))]
            known = group["tables"].get(family.table)
            group["tables"][family.table] = rows if known is None else [[max(a, b) for a, b in zip(mine, other)]
                                                                        for mine, other in zip(known, rows)]
    return {pin: list(kinds.values()) for pin, kinds in groups.items()}


def capture_rows(name, found):
    rows = []
    for family in found:
        if family.kind not in CAPTURE_KINDS:
            continue
        for (i, j), entry in sorted(family.results.items()):
            if "capture_only" in entry:
                rows.append((name, family.timing_type, family.table, family.case, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j],
                             entry["value"] / NS, entry["capture_only"] / NS))
    return rows
