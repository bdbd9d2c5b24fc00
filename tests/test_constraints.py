import pathlib
import shutil
import tempfile
import types
import unittest
from unittest import mock

from ducat.cells import Flop
from ducat.char import Failure, characterise, constraints, liberty, logic, sequential
from ducat.char.corners import Corner
from ducat.char.measure import Subject
from ducat.liberty import parse, table

cases = pathlib.Path(__file__).parent / "cases"
typical = Corner("typ_1p20V_27C", "tt", 1.2, 27.0)
dual_edge = Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D", clear="!RESET_B")
single_edge = Flop(clocked_on="CLK", next_state="D", clear="!RESET_B")
toggle = Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="T^IQ", clear="!RESET_B")


def storage(flop, inputs=("CLK", "D", "RESET_B")):
    return logic.Storage(flop, list(inputs), {"Q": "IQ", "Q_N": "IQN"})


def kinds(found):
    return sorted((family.timing_type, family.table, family.pin, family.case) for family in found)


class Families(unittest.TestCase):
    def test_dual_edge(self):
        found = constraints.families(storage(dual_edge))
        self.assertEqual(len(found), 18)
        for edge in ("rising", "falling"):
            for kind in ("setup", "hold"):
                self.assertEqual({family.table for family in found if family.timing_type == f"{kind}_{edge}"},
                                 {"rise_constraint", "fall_constraint"})
            for kind in ("recovery", "removal"):
                self.assertEqual([(family.pin, family.table) for family in found if family.timing_type == f"{kind}_{edge}"],
                                 [("RESET_B", "rise_constraint")])
        pulses = [(family.pin, family.table, family.capture_at) for family in found if family.pulse]
        self.assertEqual(sorted(pulses), sorted([("CLK", "rise_constraint", 0)] * 2 + [("CLK", "fall_constraint", 0)] * 2
                                                + [("RESET_B", "fall_constraint", 0)] * 2))

    def test_single_edge(self):
        found = constraints.families(storage(single_edge))
        self.assertEqual(len(found), 12)
        self.assertFalse([family for family in found if family.timing_type.endswith("falling")])
        # a low clock pulse of a rising-edge flop captures on its second edge
        self.assertEqual({family.capture_at for family in found if family.pin == "CLK" and family.table == "fall_constraint"}, {1})
        self.assertEqual({family.capture_at for family in found if family.pin == "CLK" and family.table == "rise_constraint"}, {0})

    def test_states_and_outcomes(self):
        found = {(family.timing_type, family.table): family for family in constraints.families(storage(dual_edge))}
        setup = found["setup_rising", "rise_constraint"]
        self.assertEqual((setup.levels, setup.state, setup.expected), ({"CLK": 0, "D": 0, "RESET_B": 1}, 0, 1))
        hold = found["hold_falling", "fall_constraint"]
        # D is 1 at the edge and falls after it, so the falling edge must capture 1 over a stored 0
        self.assertEqual((hold.levels, hold.state, hold.expected, hold.second), ({"CLK": 1, "D": 1, "RESET_B": 1}, 0, 1, ("D", 0)))
        removal = found["removal_rising", "rise_constraint"]
        self.assertEqual((removal.expected, removal.captured, removal.sign), (0, 1, 1))
        recovery = found["recovery_falling", "rise_constraint"]
        self.assertEqual((recovery.levels["RESET_B"], recovery.expected, recovery.sign), (0, 1, -1))

    def test_toggle_input(self):
        found = constraints.families(storage(toggle, ("CLK", "T", "RESET_B")))
        self.assertEqual(len(found), 26)
        capture = [family for family in found if family.kind in ("setup", "hold")]
        self.assertEqual(len(capture), 16)
        for family in capture:
            # a new T of 0 keeps the state, so setup of T falling and hold of T rising pass where Q stays
            keeps = (family.kind == "setup") != (family.table == "rise_constraint")
            with self.subTest(name=family.name):
                self.assertEqual(family.case, f"storing {family.state}")
                self.assertEqual(family.stays, keeps)
                self.assertEqual(family.expected, family.state if keeps else 1 - family.state)
                self.assertEqual(family.captured, 1 - family.state)
                self.assertEqual(family.reference_keeps_pin, family.table == "fall_constraint")
        # a clock pulse toggles twice, so the output must reach the toggled level and end where it started
        for family in found:
            if family.pulse and family.pin == "CLK":
                with self.subTest(name=family.name):
                    self.assertEqual((family.between, family.expected, family.captured), (1 - family.state, family.state, 1 - family.state))
            elif family.pulse:
                self.assertIsNone(family.between)
        self.assertTrue(all(family.between is None for family in constraints.families(storage(dual_edge))))
        self.assertEqual(kinds([family for family in found if family.kind not in ("setup", "hold")]),
                         kinds([family for family in constraints.families(storage(dual_edge)) if family.kind not in ("setup", "hold")]))

    def test_no_data_pin(self):
        with self.assertRaisesRegex(Failure, "no state lets a pulse of CLK capture 1"):
            constraints.families(storage(Flop(clocked_on="CLK", next_state="1"), ("CLK", "RESET_B")))

    def test_snake(self):
        family = constraints.families(storage(dual_edge))[0]
        self.assertEqual(family.points(), [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)])
        pulse = next(family for family in constraints.families(storage(dual_edge)) if family.pulse)
        self.assertEqual(pulse.points(), [(0, 0), (1, 0), (2, 0)])


class Predictors(unittest.TestCase):
    def test_three_neighbours(self):
        done = {(0, 0), (0, 1), (0, 2), (1, 2)}
        self.assertEqual(constraints.predictors(1, 1, done), ((1, 2), (0, 1), (0, 2)))

    def test_missing_neighbour(self):
        self.assertIsNone(constraints.predictors(1, 2, {(0, 0), (0, 1), (0, 2)}))
        self.assertIsNone(constraints.predictors(0, 1, {(0, 0)}))


class ClockedRoutes(unittest.TestCase):
    """The walk to a stored state ends with both clock edges while the other inputs keep the state."""

    def check(self, flop, goal):
        path = sequential.clocked_route(flop, goal)
        levels, state = flop.start()
        seen = []
        for pin, level in path:
            levels, state = flop.move(levels, state, pin, level)
            seen.append((pin, level, state))
        self.assertEqual(sequential.key(levels, state), goal)
        clock = [k for k, (pin, _, _) in enumerate(seen) if pin == flop.clock]
        last = clock[-2:]
        self.assertEqual({seen[k][1] for k in last}, {0, 1})
        self.assertEqual([seen[k][2] for k in last], [goal[1]] * 2)
        return path

    def test_data_moves_after_the_clock(self):
        goal = sequential.key({"CLK": 0, "D": 0, "RESET_B": 1}, 1)
        path = self.check(storage(dual_edge), goal)
        # D holds the stored 1 through both edges and falls with the clock still
        self.assertEqual(path[-3:], (("CLK", 1), ("CLK", 0), ("D", 0)))

    def test_falling_edge_state(self):
        path = self.check(storage(dual_edge), sequential.key({"CLK": 1, "D": 1, "RESET_B": 1}, 0))
        self.assertEqual(path[-3:], (("CLK", 0), ("CLK", 1), ("D", 1)))

    def test_cleared_state_keeps_reset_low(self):
        path = self.check(storage(dual_edge), sequential.key({"CLK": 0, "D": 1, "RESET_B": 0}, 0))
        self.assertEqual(path[-2:], (("CLK", 1), ("CLK", 0)))
        self.assertNotIn(("RESET_B", 1), path)

    def test_single_edge_and_toggle(self):
        self.check(storage(single_edge), sequential.key({"CLK": 0, "D": 0, "RESET_B": 1}, 1))
        path = self.check(storage(toggle, ("CLK", "T", "RESET_B")), sequential.key({"CLK": 1, "T": 1, "RESET_B": 1}, 1))
        # T is low through the edges, so the bit keeps its 1
        self.assertEqual(path[-3:], (("CLK", 0), ("CLK", 1), ("T", 1)))

    def test_state_that_no_input_holds(self):
        flop = logic.Storage(Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="!IQ"), ["CLK", "D"], {"Q": "IQ"})
        with self.assertRaisesRegex(Failure, "through both edges of CLK with the stored state held"):
            sequential.clocked_route(flop, sequential.key({"CLK": 0, "D": 0}, 1))


class Cases(unittest.TestCase):
    """A table searched in several cases is the worst of them, and each later case starts from that worst."""

    def test_tables_of_groups_the_cases(self):
        found = constraints.families(storage(toggle, ("CLK", "T", "RESET_B")))
        groups = constraints.tables_of(found)
        self.assertEqual(sum(len(group) for group in groups), len(found))
        setup = [group for group in groups if (group[0].timing_type, group[0].table) == ("setup_rising", "rise_constraint")]
        self.assertEqual([[family.case for family in group] for group in setup], [["storing 0", "storing 1"]])
        self.assertEqual(len(constraints.tables_of(constraints.families(storage(dual_edge)))), 15)

    def test_worst_in_both_orders(self):
        family = constraints.families(storage(dual_edge))[0]
        first, second = types.SimpleNamespace(results={}), types.SimpleNamespace(results={})
        first.results = {(0, 0): {"value": 1e-10}, (0, 1): {"value": -3e-10}}
        second.results = {(0, 0): {"value": 0.5e-10}, (0, 1): {"value": -2e-10}}
        for order in ([first, second], [second, first]):
            with self.subTest(first=order[0] is first):
                self.assertEqual(constraints.worst(order), {(0, 0): 1e-10, (0, 1): -2e-10})
        self.assertEqual(constraints.worst([]), {})
        self.assertTrue(family.points())

    def test_each_later_case_starts_from_the_worst(self):
        found = constraints.families(storage(toggle, ("CLK", "T", "RESET_B")))
        cases = next(group for group in constraints.tables_of(found) if len(group) == 2)
        subject = types.SimpleNamespace(name="case_dff", study=False)
        part = characterise.Part(subject, cases[0].kind, 0, [], pathlib.Path("unused"), family=cases, state=[["a"], ["b"]])
        calls = []

        def search(family, subject, corner, state, folder, context, capture, ceiling):
            calls.append((family, state, ceiling))
            family.results = {(0, 0): {"value": 1e-10 if family is cases[0] else 2e-10}}
            return 1.0, 3, 6

        with mock.patch.object(constraints, "search", side_effect=search):
            characterise.simulate(part, typical)
        self.assertEqual([(family, state) for family, state, _ in calls], [(cases[0], ["a"]), (cases[1], ["b"])])
        self.assertEqual([ceiling for _, _, ceiling in calls], [None, {(0, 0): 1e-10}])
        self.assertEqual((part.transients, part.events), (6, 12))


def searched(family, values):
    family.results = {(i, j): {"value": value * 1e-9} for (i, j), value in values.items()}
    return family


def grid(base):
    return {(i, j): base + i + j / 10 for i in range(3) for j in range(3)}


class Brackets(unittest.TestCase):
    def test_flags(self):
        constraints.unbracketed([3e-10, 1e-10, 0], 2, "case", "point", "")
        with self.assertRaisesRegex(Failure, "case: point: no offset up to 0.1 ns lets the cell pass"):
            constraints.unbracketed([3e-10, 1e-10, 1], 2, "case", "point", "")
        with self.assertRaisesRegex(Failure, "every capture-only offset down to -0.2 ns lets the cell pass"):
            constraints.unbracketed([3e-10, 1e-10, 0, 5, -2e-10, 2], 5, "case", "point", "capture-only ")


class Tables(unittest.TestCase):
    def setUp(self):
        self.found = constraints.families(storage(dual_edge))

    def pick(self, timing_type, table, case=""):
        return next(family for family in self.found if (family.timing_type, family.table, family.case) == (timing_type, table, case))

    def test_setup_rows_are_the_constrained_slew(self):
        family = searched(self.pick("setup_rising", "rise_constraint"), grid(0.1))
        groups = constraints.tables([family])
        self.assertEqual(groups["D"][0]["related"], "CLK")
        self.assertEqual(groups["D"][0]["type"], "setup_rising")
        rows = groups["D"][0]["tables"]["rise_constraint"]
        self.assertAlmostEqual(rows[2][1], 2.2)
        self.assertAlmostEqual(rows[1][2], 1.3)

    def test_pulse_is_the_worst_case_in_both_orders(self):
        first = searched(self.pick("min_pulse_width", "rise_constraint", "capturing 1"), {(0, 0): 0.2, (1, 0): 0.9, (2, 0): 4.2})
        second = searched(self.pick("min_pulse_width", "rise_constraint", "capturing 0"), {(0, 0): 0.25, (1, 0): 0.8, (2, 0): 4.2})
        for order in ([first, second], [second, first]):
            with self.subTest(order=[family.case for family in order]):
                row = constraints.tables(order)["CLK"][0]["tables"]["rise_constraint"]
                self.assertEqual([round(value, 6) for value in row], [0.25, 0.9, 4.2])

    def test_worst_of_two_states_in_both_orders(self):
        found = constraints.families(storage(toggle, ("CLK", "T", "RESET_B")))
        first, second = (family for family in found if (family.timing_type, family.table) == ("hold_rising", "fall_constraint"))
        searched(first, grid(0.0))
        searched(second, {(i, j): 0.5 - i - j / 10 for i in range(3) for j in range(3)})
        for order in ([first, second], [second, first]):
            with self.subTest(order=[family.case for family in order]):
                rows = constraints.tables(order)["T"][0]["tables"]["fall_constraint"]
                self.assertEqual([[round(value, 6) for value in row] for row in rows], [[0.5, 0.4, 0.3], [1.0, 1.1, 1.2], [2.0, 2.1, 2.2]])

    def test_liberty_groups(self):
        chosen = [searched(self.pick("setup_falling", "rise_constraint"), grid(0.1)),
                  searched(self.pick("min_pulse_width", "fall_constraint", "CLK at 0"), {(0, 0): 0.15, (1, 0): 0.9, (2, 0): 4.2})]
        entry = {"capacitance": 0.001, "rise_capacitance": 0.001, "fall_capacitance": 0.001, "power": []}
        found = {"name": "case_dff", "area": 1.0, "cell_leakage": 0.0, "leakage": [], "ports": ["D", "RESET_B", "Q"],
                 "inputs": {"D": entry | {"constraints": constraints.tables(chosen)["D"]},
                            "RESET_B": entry | {"constraints": constraints.tables(chosen)["RESET_B"]}},
                 "outputs": {}, "loads": [0.001] * 7}
        text = "\n".join(liberty.header(typical) + liberty.cell(found) + ["}"]) + "\n"
        library = parse(text)
        cell = library.find("cell", "case_dff")
        timing = cell.find("pin", "D").each("timing")[0]
        self.assertEqual(timing.get("timing_type"), "setup_falling")
        setup = table(timing.find("rise_constraint", "constraint_3x3"))
        self.assertEqual(setup.variables, ["constrained_pin_transition", "related_pin_transition"])
        self.assertEqual([round(value, 6) for value in setup.values[2]], [2.1, 2.2, 2.3])
        pulse = cell.find("pin", "RESET_B").each("timing")[0]
        self.assertEqual(pulse.get("timing_type"), "min_pulse_width")
        self.assertEqual(table(pulse.find("fall_constraint", "pulse_3")).values, [[0.15, 0.9, 4.2]])
        self.assertIn("variable_1 : constrained_pin_transition;", text)


def bisection(script, bounded=False):
    # the bracket search without interpolation, as the reference that the secant must meet
    script.add("let hi = found + span", "let lo = found - span", "if lo lt floor", "let lo = floor", "end")
    script.search()


class Search(unittest.TestCase):
    """One grid point of a dual-edge flip-flop without reset, through ngspice."""

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        cell = types.SimpleNamespace(name="char_det", inputs=["CLK", "D"], outputs=["Q", "Q_N"], drive=1,
                                     flop=Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D"),
                                     function={"Q": "IQ", "Q_N": "IQN"})
        self.subject = Subject(cell, cases / "char_det.spice")
        self.found = constraints.families(self.subject.storage)
        self.family = next(family for family in self.found if (family.timing_type, family.table) == ("setup_rising", "rise_constraint"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def states(self):
        states, _, _ = constraints.set_states(self.subject, typical, [constraints.state_key(self.family)], self.folder / "states", "case")
        return states[constraints.state_key(self.family)]

    def search(self, capture=False, ceiling=None, folder="search"):
        with mock.patch.object(constraints, "CONSTRAINT_SLEWS", [0.0186]):
            found = constraints.search(self.family, self.subject, typical, self.states(), self.folder / folder, "case", capture,
                                       ceiling)
        self.trials = found[1]
        return found

    def test_every_node_starts_from_the_clocked_walk(self):
        lines = self.states()
        self.assertTrue(all(line.startswith(".ic v(") for line in lines), lines)
        named = {line[len(".ic v("):line.index(")")] for line in lines}
        # the floating nodes of the clocked feedback stacks too, and the outputs
        self.assertTrue({"xdut.pa", "xdut.na", "xdut.pb", "xdut.nb", "xdut.a1", "q", "q_n"} <= named, named)
        self.assertFalse(named & {"clk", "d", "vdd", "vss"})
        deck = (self.folder / "states" / "states.sp").read_text()
        self.assertIn("alter @vin_clk[pwl]", deck)

    def test_setup_with_capture_only(self):
        seconds, transients, events = self.search(capture=True)
        entry = self.family.results[0, 0]
        self.assertTrue(20e-12 < entry["reference"] < 1e-9, entry)
        self.assertTrue(-300e-12 < entry["value"] < 300e-12, entry)
        # capture alone asks less of the data than capture within the push-out
        self.assertLess(entry["capture_only"], entry["value"])
        self.assertEqual(events, 2 * transients)

    def test_secant_meets_a_fine_bisection(self):
        self.search()
        secant = dict(self.family.results[0, 0])
        trials = self.trials
        with mock.patch.object(constraints, "RESOLUTION", 0.01e-12), mock.patch.object(constraints, "INTERPOLATIONS", 0), \
                mock.patch.object(constraints.Script, "secant", bisection):
            self.search(folder="fine")
        fine = self.family.results[0, 0]
        # never optimistic, and within the secant's tolerance and the bisection's resolution
        self.assertGreaterEqual(secant["value"], fine["value"] - 0.01e-12)
        self.assertLess(secant["value"], fine["value"] + constraints.TOLERANCE + 0.01e-12)
        self.assertLess(2 * trials, self.trials)

    def test_a_case_no_worse_than_the_ceiling_takes_one_trial(self):
        self.search()
        value, trials = self.family.results[0, 0]["value"], self.trials
        self.search(ceiling={(0, 0): value + 20e-12}, folder="above")
        self.assertAlmostEqual(self.family.results[0, 0]["value"], value + 20e-12, delta=1e-16)
        # the reference and the one trial at the ceiling
        self.assertEqual(self.trials, 2)
        self.search(ceiling={(0, 0): value - 20e-12}, folder="below")
        self.assertAlmostEqual(self.family.results[0, 0]["value"], value, delta=constraints.TOLERANCE)
        self.assertGreater(self.trials, 2)
        self.assertLess(trials, 20)

    def test_unreachable_criterion_fails(self):
        # an output that must end past its rail never passes
        with mock.patch.object(constraints, "END_SHARE", -0.1), mock.patch.object(constraints, "EXPANSIONS", 2), \
                self.assertRaisesRegex(Failure, "no offset up to .* lets the cell pass"):
            self.search()

    def test_reference_without_delay_fails(self):
        rows = [[0.0, 1e-10, 0.0, 5.0]] * 9 + [[0.0, 0.0]]
        with mock.patch.object(constraints.spice, "simulate", return_value=(rows, 0.0)), \
                self.assertRaisesRegex(Failure, "the reference clock-to-output delay is 0 s"):
            constraints.search(self.family, self.subject, typical, [], self.folder / "garbled", "case", False)

    def test_trials_that_run_out_fail(self):
        rows = [[1e-10, 1e-10, 3.0, 30.0]] * 9 + [[0.0, 0.0]]
        with mock.patch.object(constraints.spice, "simulate", return_value=(rows, 0.0)), \
                self.assertRaisesRegex(Failure, "the search did not settle within 30 trials"):
            constraints.search(self.family, self.subject, typical, [], self.folder / "garbled", "case", False)


if __name__ == "__main__":
    unittest.main()


class StudyCells(unittest.TestCase):
    def test_capture_only_for_the_cells_of_the_study(self):
        family = constraints.families(storage(dual_edge))[0]
        for study in (True, False):
            subject = types.SimpleNamespace(name="case_dff", study=study)
            part = characterise.Part(subject, family.kind, 0, [], pathlib.Path("unused"), family=[family], state=[[]])
            with mock.patch.object(constraints, "search", return_value=(0.0, 0, 0)) as search:
                characterise.simulate(part, typical, capture=True)
            with self.subTest(study=study):
                self.assertIs(search.call_args.args[6], study)


class Reports(unittest.TestCase):
    def test_capture_report_rows(self):
        found = constraints.families(storage(dual_edge))
        setup = next(family for family in found if (family.timing_type, family.table) == ("setup_rising", "rise_constraint"))
        removal = next(family for family in found if family.kind == "removal")
        setup.results = {(i, j): {"value": 0.1e-9, "capture_only": -0.05e-9} for i in range(3) for j in range(3)}
        removal.results = {(i, j): {"value": 0.2e-9} for i in range(3) for j in range(3)}
        text = characterise.capture_report(typical, {"case_dff": [setup, removal]})
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("# generated by ducat.char at typ_1p20V_27C"))
        self.assertEqual(lines[1], "cell,timing_type,table,case,constrained_slew_ns,related_slew_ns,criterion_ns,capture_only_ns")
        self.assertEqual(len(lines), 2 + 9)
        self.assertEqual(lines[3], "case_dff,setup_rising,rise_constraint,,0.0186,0.51636,0.1,-0.05")

    def test_cost_report_counts_edges(self):
        costs = {("case_dff", "setup"): characterise.Cost(transients=10, events=20, seconds=2.0),
                 ("case_dff", "delay"): characterise.Cost(transients=3, events=30, seconds=1.5)}
        text = characterise.report(costs, 4.0, 2)
        self.assertIn("13 transients, 50 input edges, 3.5 ngspice s in 4.0 s wall time with 2 workers", text)
