import collections
import math
import statistics

from ducat.char import SLEWS, Failure, logic
from ducat.char.measure import PF, NS, pairs

PJ, PW = 1e-12, 1e-12
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def off_capacitance(rising, falling):
    """A disabled output's capacitance in farads: each edge's largest, and the larger of the two."""
    if not rising or not falling:
        raise Failure("the off capacitance needs a rising and a falling measurement")
    rise, fall = max(rising), max(falling)
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}


def pin_capacitance(charges, vdd):
    """An input's capacitance in farads, charge over swing, averaged over the states measured."""
    if not charges[1] or not charges[0]:
        raise Failure("an input capacitance needs a rising and a falling edge")
    rise, fall = statistics.fmean(charges[1]) / vdd, statistics.fmean(charges[0]) / vdd
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def edge_of(name):
    return "rise" if "rise" in name else "fall"


def sense(level):
    return "positive_unate" if level else "negative_unate"


# A table value is taken from a stored state, and the same edge in the walk through every state checks it at the first
# grid point. Where the stored state is faster than the walk, the table would be optimistic, and the two may differ by
# 2 ps or 2 % of the smaller value. Where it is slower, they may differ by 2 ps or 5 %, the tolerance of sign-off's arcs
# check: nodes that no device drives keep the levels that the walk's earlier edges left, where the stored state has their
# idle levels, and the clear of ducat_dettog_1 with CLK high and T low came 2.7 % later from its stored state at the
# typical corner. A stored state at the wrong level fails by far more, or leaves an output at the wrong rail.
AGREE_SECONDS, AGREE_FASTER, AGREE_SLOWER = 2e-12, 0.02, 0.05


def agree(walked, probed):
    """Each edge of the walk against the same edge started from its stored state, at the first grid point."""
    def name(event):
        return (event["kind"], event["out"], event["pin"], event["edge"], event["rise"], tuple(sorted(event["side"].items())))

    found = {name(event): event for event in probed}
    if len(found) != len(probed):
        raise Failure("two runs from stored states measured the same edge")
    for event in walked:
        other = found.pop(name(event), None)
        what = (f"{event['out']} {'rising' if event['rise'] else 'falling'} on the {'rising' if event['edge'] else 'falling'} edge "
                f"of {event['pin']} with {logic.when(event['side'])}")
        if other is None:
            raise Failure(f"no run from a stored state measured {what}")
        for figure in ("delay", "slew"):
            walk, stored = event.get(figure), other.get(figure)
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (walk, stored)):
                raise Failure(f"{what}: the {figure} is {stored!r} from the stored state and {walk!r} in the walk, not a finite number")
            share = AGREE_FASTER if stored < walk else AGREE_SLOWER
            if abs(walk - stored) > max(AGREE_SECONDS, share * min(abs(walk), abs(stored))):
                raise Failure(f"{what}: the {figure} from the stored state is {stored / NS:.5g} ns and in the walk "
                              f"{walk / NS:.5g} ns, more apart than {AGREE_SECONDS / 1e-12:g} ps or {100 * share:g} % "
                              f"with the stored state {'faster' if stored < walk else 'slower'}, so the stored state is not the "
                              f"state that the walk reaches")
    if found:
        event = next(iter(found.values()))
        raise Failure(f"the walk did not measure {event['out']} on the edge of {event['pin']} with {logic.when(event['side'])}")


class Collector:
    def __init__(self, subject, corner, runs, figures):
        self.subject, self.corner = subject, corner
        # runs from stored states share the place of their grid point, and their events add up
        self.found = {}
        for run, figure in zip(runs, figures):
            known = self.found.get(run.place)
            if known is None:
                self.found[run.place] = figure
            elif "events" in known and "events" in figure:
                self.found[run.place] = {"events": known["events"] + figure["events"], "charges": known["charges"] + figure["charges"]}
            else:
                raise Failure(f"two runs measured {run.place}")
        self.charges = collections.defaultdict(lambda: {0: [], 1: []})
        self.input_power = collections.defaultdict(dict)
        # {pin: [timing groups]} of setup, hold, recovery, removal and pulse width
        self.constraints = {}

    def figure(self, place):
        if place not in self.found:
            raise Failure(f"no run measured {place}")
        return self.found[place]

    def grid(self, kind, out, pin, side, name, scale):
        return [[self.figure((kind, out, pin, side, i, j))[name] / scale for j in range(len(self.subject.loads))] for i in range(len(SLEWS))]

    def sweep(self, kind, out, pin, side, name, scale):
        """A figure that depends on the slew alone, repeated along the loads."""
        return [[self.figure((kind, out, pin, side, i, 0))[name] / scale] * len(self.subject.loads) for i in range(len(SLEWS))]

    def note_charges(self, figure):
        for pin, level, coulombs in figure["charges"]:
            self.charges[pin][level].append(coulombs)

    def data(self, out, output):
        timing, power = [], []
        for pin, cases in output.data_arcs().items():
            for side, rising in cases:
                key = tuple(side.items())
                when = logic.when(side) if len(cases) > 1 else None
                tables = {name: self.grid("delay", out, pin, key, name, NS) for name in TIMING}
                timing.append({"related": pin, "sense": sense(rising), "type": "combinational", "when": when, "tables": tables})
                power.append({"related": pin, "when": when,
                              "tables": {name: self.grid("delay", out, pin, key, name, PJ) for name in ("rise_power", "fall_power")}})
                self.note_charges(self.figure(("delay", out, pin, key, 0, 0)))
        return timing, power

    def three_state(self, out, output):
        timing, power, rising, falling = [], [], [], []
        for pin, (enabling, cases) in output.enable_arcs().items():
            chosen = pairs(cases)
            if len(chosen) == 1:
                groups = [(None, chosen[0], ("rise", "fall"))]
            else:
                groups = [(side, pair, (edge,)) for pair in chosen for side, edge in ((pair[0], "rise"), (pair[1], "fall"))]
            seen = set()
            for side, pair, edges in groups:
                when = logic.when(side) if side is not None else None
                if (when, edges) in seen:
                    continue
                seen.add((when, edges))
                key = (tuple(pair[0].items()), tuple(pair[1].items()))
                names = [name for name in TIMING if edge_of(name) in edges]
                enable = {name: self.grid("enable", out, pin, key, name, NS) for name in names}
                disable = {name: self.sweep("disable", out, pin, key, name, NS) for name in names}
                energy = {f"{edge}_power": self.grid("enable", out, pin, key, f"{edge}_power", PJ) for edge in edges}
                timing.append({"related": pin, "sense": sense(enabling), "type": "three_state_enable", "when": when, "tables": enable})
                timing.append({"related": pin, "sense": sense(1 - enabling), "type": "three_state_disable", "when": when, "tables": disable})
                power.append({"related": pin, "when": when, "tables": energy})
            for high_side, low_side in chosen:
                key = (tuple(high_side.items()), tuple(low_side.items()))
                self.note_charges(self.figure(("enable", out, pin, key, 0, 0)))
                disabling = "rise_power" if enabling == 0 else "fall_power"
                for side, name in ((low_side, "disable_from_low"), (high_side, "disable_from_high")):
                    values = [self.figure(("enable", out, pin, key, i, 0))[name] / PJ for i in range(len(SLEWS))]
                    self.input_power[pin].setdefault(logic.when(side) or "1", {})[disabling] = values
                for i in range(len(SLEWS)):
                    for moving, level, state, joules in self.figure(("enable", out, pin, key, i, 0))["swaps"]:
                        entry = self.input_power[moving].setdefault(logic.when(state), {})
                        entry.setdefault(f"{'rise' if level else 'fall'}_power", [None] * len(SLEWS))[i] = joules / PJ
                off = self.figure(("capacitance", out, pin, key, 0, 0))
                rising += off["rising"]
                falling += off["falling"]
        capacitance = off_capacitance(rising, falling)
        return timing, power, {name: farads / PF for name, farads in capacitance.items()}

    def cell(self, area):
        subject = self.subject
        if subject.storage is not None:
            return self.flop_cell(area)
        outputs = {}
        for out, output in subject.logic.items():
            timing, power = self.data(out, output)
            entry = {"function": subject.functions[out], "three_state": subject.three_state[out]}
            if subject.three_state[out]:
                more, energy, capacitance = self.three_state(out, output)
                timing, power = timing + more, power + energy
                entry |= capacitance
            outputs[out] = entry | {"timing": timing, "power": power}
        inputs = {}
        for pin in subject.inputs:
            if pin not in self.charges:
                raise Failure(f"no run measured the capacitance of {pin}")
            capacitance = pin_capacitance(self.charges[pin], self.corner.vdd)
            groups = [{"when": None if when == "1" else when, "tables": tables} for when, tables in self.input_power[pin].items()
                      if all(value is not None for values in tables.values() for value in values)]
            inputs[pin] = {name: farads / PF for name, farads in capacitance.items()} | {"power": groups}
        leakage = []
        for state in logic.states(subject.inputs):
            watts = self.figure(("leakage", None, None, tuple(state.items()), 0, 0))["leakage"]
            leakage.append((logic.when(state), watts / PW))
        return {"name": subject.name, "area": area, "loads": subject.loads, "ports": subject.ports, "inputs": inputs, "outputs": outputs,
                "leakage": leakage, "cell_leakage": statistics.fmean(watts for _, watts in leakage)}

    # flip-flops

    def events(self, out, i, j, wanted):
        figure = self.figure(("delay", None if j == 0 else out, None, None, i, j))
        return [event for event in figure["events"] if event["out"] == out and wanted(event)]

    def slowest(self, out, wanted, what):
        """Tables of the slowest event at each grid point, with the slew of that same event."""
        delays, slews = [], []
        for i in range(len(SLEWS)):
            delays.append([])
            slews.append([])
            for j in range(len(self.subject.loads)):
                found = self.events(out, i, j, wanted)
                if not found:
                    raise Failure(f"no run measured {what}")
                event = max(found, key=lambda event: event["delay"])
                delays[-1].append(event["delay"] / NS)
                slews[-1].append(event["slew"] / NS)
        return delays, slews

    def clock_energy(self):
        """The clock pin's own energy of each edge at each slew, the mean over the states measured."""
        found = {1: [], 0: []}
        for i in range(len(SLEWS)):
            figure = self.figure(("clock", None, None, None, i, 0))
            for level, name in ((1, "rise_power"), (0, "fall_power")):
                if not figure[name]:
                    raise Failure(f"no run measured the clock's own energy of its {name.removesuffix('_power')} edge")
                found[level].append(statistics.fmean(figure[name]))
            self.note_charges(figure)
        return found

    def data_arcs(self, out):
        """Combinational arcs of a flip-flop's output from its data pins, each the slowest over its side states."""
        timing, power = [], []
        data = self.events(out, 0, 0, lambda event: event["kind"] == "data")
        for pin in sorted({event["pin"] for event in data}):
            senses = {event["edge"] == event["rise"] for event in data if event["pin"] == pin}
            tables, energy = {}, {}
            for direction, table in ((1, "rise"), (0, "fall")):
                case = lambda event: (event["kind"], event["pin"], event["rise"]) == ("data", pin, direction)
                what = f"{out} {'rising' if direction else 'falling'} as {pin} moves"
                tables[f"cell_{table}"], tables[f"{table}_transition"] = self.slowest(out, case, what)
                energy[f"{table}_power"] = [[statistics.fmean(event["energy"] for event in self.events(out, i, j, case)) / PJ
                                             for j in range(len(self.subject.loads))] for i in range(len(SLEWS))]
            sense = "positive_unate" if senses == {True} else "negative_unate" if senses == {False} else "non_unate"
            timing.append({"related": pin, "sense": sense, "type": "combinational", "when": None, "tables": tables})
            power.append({"related": pin, "when": None, "tables": energy})
        return timing, power

    def output_energy(self, out):
        """Each output edge as the supplies give it, the mean over the clock edges that make it."""
        tables = {}
        for direction, name in ((1, "rise_power"), (0, "fall_power")):
            rows = []
            for i in range(len(SLEWS)):
                row = []
                for j in range(len(self.subject.loads)):
                    found = self.events(out, i, j, lambda event: event["kind"] == "clock" and event["rise"] == direction)
                    if not found:
                        raise Failure(f"no run measured the energy of {out} {'rising' if direction else 'falling'}")
                    row.append(statistics.fmean(event["energy"] for event in found) / PJ)
                rows.append(row)
            tables[name] = rows
        return tables

    def flop_cell(self, area):
        subject, storage = self.subject, self.subject.storage
        clock = storage.clock
        own = self.clock_energy()
        walked = self.figure(("walk", None, None, None, 0, 0))
        self.note_charges(walked)
        agree(walked["events"], self.figure(("delay", None, None, None, 0, 0))["events"])
        outputs = {}
        for out in subject.outputs:
            timing = []
            for level, kind in zip(storage.captures, storage.timing_types):
                tables = {}
                for direction, table in ((1, "rise"), (0, "fall")):
                    what = f"{out} {'rising' if direction else 'falling'} on the {'rising' if level else 'falling'} edge of {clock}"
                    tables[f"cell_{table}"], tables[f"{table}_transition"] = self.slowest(
                        out, lambda event: (event["kind"], event["edge"], event["rise"]) == ("clock", level, direction), what)
                timing.append({"related": clock, "sense": "non_unate", "type": kind, "when": None,
                               "tables": {name: tables[name] for name in TIMING}})
            clearing = self.events(out, 0, 0, lambda event: event["kind"] == "clear")
            for pin, edge, direction in sorted({(event["pin"], event["edge"], event["rise"]) for event in clearing}):
                table = "rise" if direction else "fall"
                case = ("clear", pin, edge, direction)
                delays, slews = self.slowest(out, lambda event: (event["kind"], event["pin"], event["edge"], event["rise"]) == case,
                                             f"{out} {'rising' if direction else 'falling'} as {pin} clears the cell")
                timing.append({"related": pin, "sense": sense(1 if edge == direction else 0), "type": "preset" if direction else "clear",
                               "when": None, "tables": {f"cell_{table}": delays, f"{table}_transition": slews}})
            power = [{"related": clock, "when": None, "tables": self.output_energy(out)}]
            more, energy = self.data_arcs(out)
            timing, power = timing + more, power + energy
            outputs[out] = {"function": subject.functions[out], "three_state": "", "timing": timing, "power": power}
        inputs = {}
        data = storage.next_state.names()
        for pin in subject.inputs:
            if pin not in self.charges:
                raise Failure(f"no run measured the capacitance of {pin}")
            capacitance = pin_capacitance(self.charges[pin], self.corner.vdd)
            entry = {name: farads / PF for name, farads in capacitance.items()} | {"power": []}
            if pin == clock:
                entry |= {"clock": True, "power": [{"when": None, "tables": {"rise_power": [joules / PJ for joules in own[1]],
                                                                             "fall_power": [joules / PJ for joules in own[0]]}}]}
            if pin in data:
                entry["nextstate_type"] = "data"
            entry["constraints"] = self.constraints.get(pin, [])
            inputs[pin] = entry
        leakage = [(figure["when"], figure["leakage"] / PW) for place, figure in self.found.items() if place[0] == "leakage"]
        if not leakage:
            raise Failure("no run measured the leakage")
        flop = {name: text for name, text in storage.flop.items() if text}
        return {"name": subject.name, "area": area, "loads": subject.loads, "ports": subject.ports, "inputs": inputs, "outputs": outputs,
                "leakage": leakage, "cell_leakage": statistics.fmean(watts for _, watts in leakage), "ff": flop}
