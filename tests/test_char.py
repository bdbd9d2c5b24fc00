import collections
import contextlib
import io
import math
import os
import pathlib
import shutil
import statistics
import tempfile
import types
import unittest
from unittest import mock

import klayout.db as db

from ducat import liberty as reader
from ducat import tech
from ducat import char
from ducat.cells import Flop
from ducat.char import Failure, LOADS, SLEWS, area, characterise, constraints, corners, liberty, logic, measure, sequential, spice, tables
from ducat.char.__main__ import main
from ducat.char.corners import Corner
from ducat.char.measure import SETTLED, Subject, Window

cases = pathlib.Path(__file__).parent / "cases"
typical = Corner("typ_1p20V_27C", "tt", 1.2, 27.0)


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)


class Main(Folder):
    def run_main(self, *arguments, netlists=None, gds=None, limits=cases / "char_corners.toml"):
        netlists = netlists or self.folder / "netlists"
        gds = gds or self.folder / "gds"
        netlists.mkdir(exist_ok=True)
        gds.mkdir(exist_ok=True)
        stderr, stdout = io.StringIO(), io.StringIO()
        with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(stdout):
            code = main([*arguments, "--corner", "typ_1p20V_27C", "--out", str(self.folder / "out.lib"),
                         "--limits", str(limits), "--netlists", str(netlists), "--gds", str(gds),
                         "--runs", str(self.folder / "runs"), "--jobs", "1"])
        return code, stderr.getvalue()

    def test_missing_netlist(self):
        code, stderr = self.run_main("ducat_clkbuf_4")
        self.assertEqual(code, 1)
        self.assertIn(str(self.folder / "netlists" / "ducat_clkbuf_4.spice"), stderr)
        self.assertIn("missing", stderr)
        self.assertFalse((self.folder / "out.lib").exists())

    def test_missing_layout(self):
        netlists = self.folder / "netlists"
        netlists.mkdir()
        shutil.copy(cases / "char_clkbuf.spice", netlists / "ducat_clkbuf_4.spice")
        code, stderr = self.run_main("ducat_clkbuf_4", netlists=netlists)
        self.assertEqual(code, 1)
        self.assertIn(str(self.folder / "gds" / "ducat_clkbuf_4.gds"), stderr)
        self.assertFalse((self.folder / "out.lib").exists())

    def test_unknown_cell(self):
        code, stderr = self.run_main("ducat_nokit_1")
        self.assertEqual(code, 1)
        self.assertIn("ducat_nokit_1 is not a cell", stderr)

    def test_unknown_corner_list(self):
        code, stderr = self.run_main("ducat_clkbuf_4", limits=self.folder / "nokit.toml")
        self.assertEqual(code, 1)
        self.assertIn("nokit.toml is missing", stderr)


class Kit(unittest.TestCase):
    def test_unset_root(self):
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaisesRegex(Failure, "PDK_ROOT is not set"):
                spice.kit()

    def test_root_without_kit(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
            with self.assertRaisesRegex(Failure, "models or OSDI files are missing"):
                spice.kit()


def ramp_run():
    run = spice.Run("delay", "ramp to half the rail", "tran 10p 1n")
    run.sources["v1"] = [(0.0, 0.0), (1e-9, 0.6)]
    run.find("node at the middle", "v(a)", 0.5e-9)
    return run


def ramp_deck(runs):
    return spice.deck("ramp", typical, ["v1 a 0 pwl(0 0 1 0)", "r1 a 0 1k"], runs, spice.TRAN_OPTIONS)


class Simulate(Folder):
    def simulate(self, text, runs=()):
        return spice.simulate(text, self.folder / "run", "test deck", list(runs))

    def test_good_run(self):
        values, _ = self.simulate(ramp_deck([ramp_run()]), [ramp_run()])
        self.assertAlmostEqual(values[0][0], 0.3, places=6)

    def test_unknown_model(self):
        with self.assertRaisesRegex(Failure, r"test deck: ngspice: .*deck\.log"):
            self.simulate((cases / "char_unknown_model.sp").read_text())

    # errors() puts ngspice's closing "interrupted due to error" line first, so the message hides the unknown model
    def test_unknown_model_named(self):
        with self.assertRaisesRegex(Failure, r"test deck: ngspice: .*(nokit|modelname)"):
            self.simulate((cases / "char_unknown_model.sp").read_text())

    def test_bad_include(self):
        with self.assertRaisesRegex(Failure, r"test deck: ngspice: .*nokit\.lib"):
            self.simulate((cases / "char_bad_include.sp").read_text())

    def test_nonzero_exit(self):
        with self.assertRaisesRegex(Failure, "test deck: ngspice exited with code 3"):
            self.simulate((cases / "char_exit_code.sp").read_text())

    def test_measure_never_triggers(self):
        run = ramp_run()
        run.when("node at 90 % of the rail", "v(a)", 1.08, "rise", 0.0)
        with self.assertRaisesRegex(Failure, "test deck: ngspice: ramp to half the rail: node at 90 % of the rail failed"):
            self.simulate(ramp_deck([run]), [run])

    def test_ngspice_missing(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.folder)}):
            with self.assertRaisesRegex(Failure, "test deck: stdbuf or ngspice is not on PATH"):
                self.simulate(ramp_deck([ramp_run()]), [ramp_run()])


class Results(unittest.TestCase):
    def setUp(self):
        self.runs = [spice.Run("delay", "first", "tran 1p 1n"), spice.Run("delay", "second", "tran 1p 1n")]
        self.runs[0].find("a at the end", "v(a)", 1e-9)
        self.runs[0].find("b at the end", "v(b)", 1e-9)
        self.runs[1].find("c at the end", "v(c)", 1e-9)

    def test_good_log(self):
        log = "ducat 0 0 1.5\nm0_1 = 2\nducat 0 1 -2.5e-12\nducat 1 0 0\n"
        self.assertEqual(spice.results(log, self.runs, "test"), [[1.5, -2.5e-12], [0.0]])

    def test_garbage(self):
        with self.assertRaisesRegex(Failure, r"test: first: a at the end: cannot read 'garbage'"):
            spice.results("ducat 0 0 garbage\nducat 0 1 1\nducat 1 0 1\n", self.runs, "test")

    def test_empty_value(self):
        with self.assertRaisesRegex(Failure, r"test: second: c at the end: cannot read ''"):
            spice.results("ducat 0 0 1\nducat 0 1 1\nducat 1 0\n", self.runs, "test")

    def test_missing(self):
        with self.assertRaisesRegex(Failure, "test: first: b at the end: ngspice printed no value"):
            spice.results("ducat 0 0 1\nducat 1 0 1\n", self.runs, "test")

    def test_twice(self):
        with self.assertRaisesRegex(Failure, r"test: ngspice printed result \(1, 0\) twice"):
            spice.results("ducat 0 0 1\nducat 0 1 1\nducat 1 0 1\nducat 1 0 1\n", self.runs, "test")

    def test_not_finite(self):
        for text in ("nan", "inf", "-inf"):
            with self.subTest(text=text), self.assertRaisesRegex(Failure, f"test: first: b at the end: ngspice gave {text}"):
                spice.results(f"ducat 0 0 1\nducat 0 1 {text}\nducat 1 0 1\n", self.runs, "test")

    def test_aborted_analysis_explains_first(self):
        failed = "meas tran m0_1 find v(b) at=1e-09 failed!"
        aborted = "doAnalyses: TRAN:  Timestep too small; time = 1e-10"
        for lines in ([failed, aborted], [aborted, failed]):
            with self.subTest(first=lines[0]):
                found = spice.errors("\n".join(lines))
                self.assertEqual(found, [aborted, failed])
        self.assertEqual(spice.explain(failed, self.runs), f"first: b at the end failed: {failed}")


class OffCapacitance(unittest.TestCase):
    def test_rise_larger(self):
        found = tables.off_capacitance([2e-15, 5e-15], [3e-15, 1e-15])
        self.assertEqual(found, {"rise_capacitance": 5e-15, "fall_capacitance": 3e-15, "capacitance": 5e-15})

    def test_fall_larger(self):
        found = tables.off_capacitance([3e-15, 1e-15], [2e-15, 5e-15])
        self.assertEqual(found, {"rise_capacitance": 3e-15, "fall_capacitance": 5e-15, "capacitance": 5e-15})

    def test_empty_side(self):
        for rising, falling in (([], [1e-15]), ([1e-15], []), ([], [])):
            with self.subTest(rising=rising, falling=falling):
                with self.assertRaisesRegex(Failure, "needs a rising and a falling measurement"):
                    tables.off_capacitance(rising, falling)


class PinCapacitance(unittest.TestCase):
    def test_charge_over_swing(self):
        found = tables.pin_capacitance({1: [2e-15, 4e-15], 0: [1.2e-15]}, 1.2)
        self.assertAlmostEqual(found["rise_capacitance"], 2.5e-15, delta=1e-24)
        self.assertAlmostEqual(found["fall_capacitance"], 1e-15, delta=1e-24)
        self.assertAlmostEqual(found["capacitance"], 1.75e-15, delta=1e-24)

    def test_missing_edge(self):
        for charges in ({1: [], 0: [1e-15]}, {1: [1e-15], 0: []}):
            with self.subTest(charges=charges):
                with self.assertRaisesRegex(Failure, "needs a rising and a falling edge"):
                    tables.pin_capacitance(charges, 1.2)


class Timing(unittest.TestCase):
    window = Window(1e-9, 3e-9, 1.05e-9)
    keys = {"end": 0, "delay": 1, "slew": 2}

    def check(self, level, edge):
        return measure.timing([level, 3e-11, 2e-11], self.keys, self.window, edge, 1.2, "test arc")

    def test_settled(self):
        band = SETTLED * 1.2
        for level, edge in ((1.2 - 0.999 * band, 1), (1.2 + 0.999 * band, 1), (0.999 * band, 0), (-0.999 * band, 0)):
            with self.subTest(level=level, edge=edge):
                self.assertEqual(self.check(level, edge), (3e-11, 2e-11))

    def test_not_settled(self):
        band = SETTLED * 1.2
        for level, edge in ((1.2 - 1.001 * band, 1), (1.2 + 1.001 * band, 1), (1.001 * band, 0), (-1.001 * band, 0)):
            with self.subTest(level=level, edge=edge):
                with self.assertRaisesRegex(Failure, "test arc: the output is at .* V at the end of its window, 1.95 ns "
                                                     "after the input edge, and has not settled"):
                    self.check(level, edge)


class Corners(unittest.TestCase):
    def test_find(self):
        self.assertEqual(corners.find("slow_1p08V_125C", cases / "char_corners.toml"),
                         Corner("slow_1p08V_125C", "ss", 1.08, 125.0))

    def test_unknown_name(self):
        with self.assertRaisesRegex(Failure, "unknown corner nokit_1p20V_27C; .* lists typ_1p20V_27C, slow_1p08V_125C"):
            corners.find("nokit_1p20V_27C", cases / "char_corners.toml")

    def test_missing_file(self):
        with self.assertRaisesRegex(Failure, "the corner list .*char_nokit.toml is missing"):
            corners.read(cases / "char_nokit.toml")

    def test_garbled(self):
        with self.assertRaisesRegex(Failure, "cannot read .*char_corners_garbled.toml"):
            corners.read(cases / "char_corners_garbled.toml")

    def test_wrong_process(self):
        with self.assertRaisesRegex(Failure, "corner typ_1p20V_27C has process nokit, not one of tt, ss, ff"):
            corners.find("typ_1p20V_27C", cases / "char_corners_nokit.toml")

    def test_empty_list(self):
        with self.assertRaisesRegex(Failure, "char_corners_empty.toml lists no corner"):
            corners.read(cases / "char_corners_empty.toml")

    def test_missing_field(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "corners.toml"
            for text in ('name = "typ"\nprocess = "tt"\nvdd = 1.2\n', 'name = "typ"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n'):
                path.write_text(f"[[corner]]\n{text}")
                with self.subTest(text=text), self.assertRaisesRegex(Failure, "corner typ needs a name, process, vdd and temp"):
                    corners.read(path)

    # read() calls .get on an entry that is not a table, so it raises AttributeError instead of Failure
    def test_entry_not_table(self):
        with self.assertRaises(Failure):
            corners.read(cases / "char_corners_not_table.toml")

    # read() keeps the last of two corners with one name and drops the first without a word
    def test_duplicate_name(self):
        with self.assertRaisesRegex(Failure, "typ_1p20V_27C"):
            corners.read(cases / "char_corners_duplicate.toml")

    # read() accepts vdd = nan, which TOML allows and float() passes through
    def test_vdd_not_finite(self):
        with self.assertRaisesRegex(Failure, "vdd"):
            corners.read(cases / "char_corners_nan.toml")


class Expression(unittest.TestCase):
    def test_garbled(self):
        for text in ("A &", "(A", "A $ B", "A )", "!", "A | | B", "()", "", "   "):
            with self.subTest(text=text), self.assertRaisesRegex(Failure, "function"):
                logic.Expression(text)

    def test_truth_tables(self):
        table = {"!OE": lambda A, B, OE: 1 - OE,
                 "A": lambda A, B, OE: A,
                 "!(A&B)": lambda A, B, OE: 1 - (A & B),
                 "A' + B": lambda A, B, OE: (1 - A) | B,
                 "A B | OE": lambda A, B, OE: (A & B) | OE,
                 "A | B * OE": lambda A, B, OE: A | (B & OE),
                 "A ^ B & OE": lambda A, B, OE: (A ^ B) & OE,
                 "!A ^ B": lambda A, B, OE: (1 - A) ^ B,
                 "(A | 1) & !0 & OE": lambda A, B, OE: OE}
        for text, expected in table.items():
            expression = logic.Expression(text)
            for state in logic.states(["A", "B", "OE"]):
                with self.subTest(text=text, state=state):
                    self.assertEqual(expression(state), expected(**state))

    def test_names(self):
        self.assertEqual(logic.Expression("!(A&B) | OE'").names(), {"A", "B", "OE"})

    def test_pin_not_an_input(self):
        with self.assertRaisesRegex(Failure, "names B, which is not an input"):
            logic.Expression("A&B")({"A": 1})
        with self.assertRaisesRegex(Failure, "the function of Z names B, which is not an input"):
            logic.Output("Z", ["A", "OE"], "A&B", "!OE")

    def test_three_state_arcs(self):
        output = logic.Output("Z", ["A", "OE"], "A", "!OE")
        self.assertEqual(output.data_arcs(), {"A": [({"OE": 1}, 1)]})
        self.assertEqual(output.enable_arcs(), {"OE": (1, [({"A": 0}, 0), ({"A": 1}, 1)])})

    def test_nand_arcs(self):
        output = logic.Output("Y", ["A", "B"], "!(A&B)")
        self.assertEqual(output.data_arcs(), {"A": [({"B": 1}, 0)], "B": [({"A": 1}, 0)]})
        self.assertEqual(output.enable_arcs(), {})


class Area(Folder):
    def write(self, name, boxes):
        layout = db.Layout()
        layout.dbu = tech.dbu
        cell = layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*tech.layers[layer])).insert(db.DBox(*box))
        path = self.folder / f"{name}.gds"
        layout.write(str(path))
        return path

    def test_area(self):
        path = self.write("char_cell", [("prBoundary", (0, 0, 1.92, 3.78)), ("Metal1", (-0.1, 0, 2.5, 0.3))])
        self.assertEqual(area.area("char_cell", path), round(1.92 * tech.row["height"], 4))

    def test_missing_layout(self):
        with self.assertRaisesRegex(Failure, "the area of char_cell is unknown: .*char_cell.gds: no such GDS file"):
            area.area("char_cell", self.folder / "char_cell.gds")

    def test_no_boundary(self):
        path = self.write("char_cell", [("Metal1", (0, 0, 1.92, 0.3))])
        with self.assertRaisesRegex(Failure, "char_cell.gds has no prBoundary for char_cell"):
            area.area("char_cell", path)

    def test_other_cell(self):
        path = self.write("char_other", [("prBoundary", (0, 0, 1.92, 3.78))])
        with self.assertRaisesRegex(Failure, "there is no cell char_cell"):
            area.area("char_cell", path)

    def test_garbled_layout(self):
        path = self.folder / "char_cell.gds"
        path.write_text("not a layout\n")
        with self.assertRaisesRegex(Failure, "char_cell.gds: cannot be read as GDS"):
            area.area("char_cell", path)


class Netlist(unittest.TestCase):
    def tribuf(self, name="char_tribuf"):
        return types.SimpleNamespace(name=name, inputs=["A", "OE"], outputs=["Z"], function={"Z": "A"}, three_state={"Z": "!OE"}, drive=1)

    def test_ports(self):
        subject = Subject(self.tribuf(), cases / "char_tribuf.spice")
        self.assertEqual(subject.ports, ["A", "OE", "Z", "VDD", "VSS"])

    def test_missing(self):
        with self.assertRaisesRegex(Failure, "the netlist .*char_nokit.spice is missing"):
            Subject(self.tribuf(), cases / "char_nokit.spice")

    def test_no_subcircuit(self):
        with self.assertRaisesRegex(Failure, r"char_tribuf.spice has no \.subckt char_other"):
            Subject(self.tribuf("char_other"), cases / "char_tribuf.spice")

    def test_wrong_ports(self):
        cell = types.SimpleNamespace(name="ducat_clkbuf_4", inputs=["A"], outputs=["Y"], function={"Y": "A"}, drive=4)
        with self.assertRaisesRegex(Failure, "ports A X VDD VSS are not the pins of ducat_clkbuf_4 with VDD and VSS"):
            Subject(cell, cases / "char_clkbuf.spice")

    def test_pairs_need_both_levels(self):
        with self.assertRaisesRegex(Failure, "drives its output to one level only"):
            measure.pairs([({"A": 1}, 1)])


def figure(run, rising, falling):
    """A made-up figure of the right shape for each run of the three-state buffer."""
    kind, i = run.kind, run.place[4]
    delays = {"cell_rise": (i + 1) * 1e-11, "rise_transition": (i + 2) * 1e-11,
              "cell_fall": (i + 3) * 1e-11, "fall_transition": (i + 4) * 1e-11}
    if kind == "delay":
        return delays | {"rise_power": 1e-15, "fall_power": 2e-15, "charges": [("A", 1, 2.4e-15), ("A", 0, 1.2e-15)]}
    if kind == "enable":
        return delays | {"rise_power": 1e-15, "fall_power": 2e-15, "disable_from_low": 3e-15, "disable_from_high": 4e-15,
                         "swaps": [("A", 1, {"OE": 0}, 5e-15), ("A", 0, {"OE": 0}, 6e-15)],
                         "charges": [("OE", 1, 3.6e-15), ("OE", 0, 2.4e-15)]}
    if kind == "disable":
        return delays
    if kind == "capacitance":
        return {"rising": rising, "falling": falling}
    state = dict(run.place[3])
    return {"leakage": (1 + state["A"] + 2 * state["OE"]) * 1e-12}


class Collector(unittest.TestCase):
    def setUp(self):
        cell = types.SimpleNamespace(name="char_tribuf", inputs=["A", "OE"], outputs=["Z"], function={"Z": "A"}, three_state={"Z": "!OE"}, drive=1)
        self.subject = Subject(cell, cases / "char_tribuf.spice")
        self.runs = measure.runs(self.subject, typical)

    def cell(self, rising, falling, keep=lambda run: True):
        kept = [run for run in self.runs if keep(run)]
        return tables.Collector(self.subject, typical, kept, [figure(run, rising, falling) for run in kept]).cell(7.2576)

    def test_off_capacitance_greatest(self):
        for rising, falling, expected in (([2e-15, 5e-15], [1e-15, 3e-15], (5e-3, 3e-3, 5e-3)),
                                          ([5e-15, 2e-15], [3e-15, 1e-15], (5e-3, 3e-3, 5e-3)),
                                          ([1e-15, 3e-15], [2e-15, 6e-15], (3e-3, 6e-3, 6e-3)),
                                          ([3e-15, 1e-15], [6e-15, 2e-15], (3e-3, 6e-3, 6e-3))):
            with self.subTest(rising=rising, falling=falling):
                z = self.cell(rising, falling)["outputs"]["Z"]
                found = (z["rise_capacitance"], z["fall_capacitance"], z["capacitance"])
                for value, wanted in zip(found, expected):
                    self.assertAlmostEqual(value, wanted, delta=1e-12)

    def test_cell(self):
        found = self.cell([2e-15, 5e-15], [1e-15, 3e-15])
        self.assertEqual(found["ports"], ["A", "OE", "Z", "VDD", "VSS"])
        self.assertAlmostEqual(found["inputs"]["A"]["rise_capacitance"], 2e-3, delta=1e-12)
        self.assertAlmostEqual(found["inputs"]["A"]["fall_capacitance"], 1e-3, delta=1e-12)
        self.assertAlmostEqual(found["inputs"]["OE"]["capacitance"], 2.5e-3, delta=1e-12)
        self.assertEqual(found["leakage"], [("!A&!OE", 1.0), ("!A&OE", 3.0), ("A&!OE", 2.0), ("A&OE", 4.0)])
        self.assertAlmostEqual(found["cell_leakage"], 2.5)
        types_found = [group["type"] for group in found["outputs"]["Z"]["timing"]]
        self.assertEqual(types_found, ["combinational", "three_state_enable", "three_state_disable"])
        rise = found["outputs"]["Z"]["timing"][0]["tables"]["cell_rise"]
        self.assertEqual(len(rise), len(SLEWS))
        self.assertEqual(len(rise[0]), len(LOADS))
        self.assertAlmostEqual(rise[2][0], 0.03)
        self.assertTrue(all(math.isclose(value, (i + 1) * 1e-2) for i, row in enumerate(rise) for value in row))

    def test_liberty_reads_back(self):
        text = liberty.library(typical, [self.cell([2e-15, 5e-15], [1e-15, 3e-15])])
        cell = reader.cell(reader.parse(text), "char_tribuf")
        pins = reader.pins(cell)
        self.assertEqual(pins["Z"].get("three_state"), "!OE")
        self.assertEqual(float(pins["Z"].get("capacitance")), 0.005)
        self.assertEqual(float(cell.get("area")), 7.2576)
        timing = pins["Z"].each("timing")[0]
        table = reader.table(timing.each("cell_rise")[0])
        self.assertEqual(table.indices[0], SLEWS)
        self.assertAlmostEqual(table.values[6][6], 0.07)

    def test_missing_figure(self):
        with self.assertRaisesRegex(Failure, r"no run measured \('leakage', None, None, \(\('A', 1\), \('OE', 1\)\), 0, 0\)"):
            self.cell([1e-15], [1e-15], keep=lambda run: run.place != ("leakage", None, None, (("A", 1), ("OE", 1)), 0, 0))

    def test_missing_capacitance_run(self):
        with self.assertRaisesRegex(Failure, "no run measured \\('capacitance'"):
            self.cell([1e-15], [1e-15], keep=lambda run: run.kind != "capacitance")

    def test_empty_off_capacitance(self):
        with self.assertRaisesRegex(Failure, "off capacitance needs a rising and a falling measurement"):
            self.cell([], [1e-15])

    def test_no_flop_parts(self):
        text = "\n".join(liberty.cell(self.cell([2e-15, 5e-15], [1e-15, 3e-15])))
        for word in ("ff (", "clock :", "nextstate_type", "rising_edge", "falling_edge", "clear", "preset"):
            self.assertNotIn(word, text)

    def test_input_without_charges(self):
        self.subject.inputs.append("B")
        with self.assertRaisesRegex(Failure, "no run measured the capacitance of B"):
            self.cell([1e-15], [1e-15])


def det_cell(name="char_detr", flop=None, function=None, inputs=("CLK", "D", "RESET_B")):
    flop = Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D", clear="!RESET_B") if flop is None else flop
    return types.SimpleNamespace(name=name, inputs=list(inputs), outputs=["Q", "Q_N"], drive=1, flop=flop,
                                 function=function or {"Q": "IQ", "Q_N": "IQN"})


single_edge = Flop(clocked_on="CLK", next_state="D", clear="!RESET_B")


def storage(flop):
    return logic.Storage(flop, ["CLK", "D", "RESET_B"], {"Q": "IQ", "Q_N": "IQN"})


class FlopDescription(unittest.TestCase):
    def test_both_edges(self):
        found = storage(Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D", clear="!RESET_B"))
        self.assertEqual((found.clock, found.captures, found.timing_types), ("CLK", [1, 0], ["rising_edge", "falling_edge"]))
        self.assertEqual(found.start(), ({"CLK": 0, "D": 0, "RESET_B": 0}, 0))

    def test_single_edges(self):
        self.assertEqual(storage(single_edge).timing_types, ["rising_edge"])
        falling = storage(Flop(clocked_on="!CLK", next_state="D"))
        self.assertEqual(falling.timing_types, ["falling_edge"])
        self.assertEqual(falling.start(), ({"CLK": 1, "D": 0, "RESET_B": 0}, None))

    def test_capture_and_clear(self):
        found = storage(single_edge)
        levels = {"CLK": 0, "D": 1, "RESET_B": 1}
        self.assertEqual(found.move(levels, 0, "CLK", 1), (levels | {"CLK": 1}, 1))
        self.assertEqual(found.move(levels | {"CLK": 1}, 1, "CLK", 0), (levels, 1))
        self.assertEqual(found.move(levels, 1, "RESET_B", 0), (levels | {"RESET_B": 0}, 0))
        self.assertEqual(found.move(levels | {"RESET_B": 0}, 0, "CLK", 1), (levels | {"RESET_B": 0, "CLK": 1}, 0))
        self.assertEqual(found.move(levels, None, "CLK", 1), (levels | {"CLK": 1}, 1))
        self.assertEqual(found.shown(levels, None), {"Q": None, "Q_N": None})

    def test_garbled(self):
        cases = {"clocked_on": [("CLK &", "function"), ("CLK&D", "not a pin or its complement"), ("NOCLK", "NOCLK, which is not an input"),
                                ("", "has no clocked_on"), (None, "has no clocked_on")],
                 "next_state": [("D |", "function"), ("", "has no next_state"), ("NOKIT", "NOKIT, which is not an input"),
                                ("CLK", "reads the clock CLK")],
                 "clocked_on_also": [("CLK", "same edge of CLK"), ("!D", "names the clock D"), ("!(", "function")],
                 "clear": [("!RESET_B &", "function"), ("!NOKIT", "NOKIT, which is not an input"), ("IQ", "reads the stored state")]}
        for key, texts in cases.items():
            for text, message in texts:
                flop = Flop(clocked_on="CLK", next_state="D", clocked_on_also="!CLK", clear="!RESET_B")
                setattr(flop, key, text)
                with self.subTest(key=key, text=text), self.assertRaisesRegex(Failure, message):
                    storage(flop)

    def test_garbled_through_subject(self):
        cell = det_cell(flop=Flop(clocked_on="CLK &", next_state="D"))
        with self.assertRaisesRegex(Failure, "the flop description of char_detr: cannot read the function 'CLK &'"):
            Subject(cell, cases / "char_detr.spice")

    def test_missing_description(self):
        for flop in (None, "CLK"):
            cell = det_cell()
            cell.flop = flop
            with self.subTest(flop=flop), self.assertRaisesRegex(Failure, "reads the stored state, and char_detr has no flop description"
                                                                 if flop is None else "has no clocked_on"):
                Subject(cell, cases / "char_detr.spice")

    def test_no_output_shows_the_state(self):
        with self.assertRaisesRegex(Failure, "no output shows the stored state"):
            Subject(det_cell(function={"Q": "D", "Q_N": "!D"}), cases / "char_detr.spice")

    def test_three_state_flop(self):
        cell = det_cell()
        cell.three_state = {"Q": "!D"}
        with self.assertRaisesRegex(Failure, "three-state output"):
            Subject(cell, cases / "char_detr.spice")


class Planner(unittest.TestCase):
    def test_probes_of_each_edge(self):
        for flop, edges in ((det_cell().flop, {0, 1}), (single_edge, {1})):
            found = storage(flop)
            for out in ("Q", "Q_N"):
                probes = sequential.clock_probes(found, out)
                with self.subTest(flop=flop, out=out):
                    self.assertEqual({probe.level for probe in probes}, edges)
                    self.assertEqual(len(probes), 2 * len(edges))
                    self.assertTrue(all(probe.before["RESET_B"] == 1 and probe.before["D"] != probe.state for probe in probes))

    def test_clear_from_every_side_state(self):
        found = storage(single_edge)
        for out, level in (("Q", 0), ("Q_N", 1)):
            probes = sequential.clear_probes(found, out)
            self.assertEqual(sorted((probe.before["CLK"], probe.before["D"]) for probe in probes), [(0, 0), (0, 1), (1, 0), (1, 1)])
            self.assertTrue(all((probe.pin, probe.level, probe.state) == ("RESET_B", 0, 1) for probe in probes))
            self.assertTrue(all(sequential.switches(found, probe) == {"Q": 0, "Q_N": 1} for probe in probes))

    def test_plan_reaches_every_probe(self):
        for flop in (det_cell().flop, single_edge, Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D")):
            found = storage(flop)
            probes = sequential.clock_probes(found, "Q") + sequential.clear_probes(found, "Q")
            levels, state = found.start()
            met = []
            for pin, level, probe in sequential.plan(found, probes):
                if probe is not None:
                    self.assertEqual((levels, state, pin, level), (probe.before, probe.state, probe.pin, probe.level))
                    met.append(probe)
                levels, state = found.move(levels, state, pin, level)
            with self.subTest(flop=flop):
                self.assertEqual(sorted(met, key=repr), sorted(probes, key=repr))

    def test_quiet_clock(self):
        probes = sequential.quiet_probes(storage(det_cell().flop))
        self.assertEqual(sorted((probe.level, probe.state, probe.before["D"]) for probe in probes), [(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)])

    def test_leakage_states(self):
        found = storage(single_edge)
        states = sequential.resting_states(found)
        self.assertEqual(len(states), 12)
        self.assertTrue(all(state == 0 for levels, state in states if levels["RESET_B"] == 0))
        self.assertEqual(sequential.leakage_when(found, *states[0]), "!CLK&!D&!RESET_B&!Q&Q_N")
        self.assertEqual(sequential.leakage_when(found, *states[2]), "!CLK&!D&RESET_B&Q&!Q_N")
        unreset = logic.Storage(Flop(clocked_on="CLK", next_state="D"), ["CLK", "D"], {"Q": "IQ", "Q_N": "IQN"})
        self.assertEqual(len(sequential.resting_states(unreset)), 8)

    def test_runs(self):
        subject = Subject(det_cell(), cases / "char_detr.spice")
        kinds = collections.Counter(run.kind for run in measure.runs(subject, typical))
        # eight measured edges, each moving both outputs; at the lightest load one run measures both
        self.assertEqual(kinds, {"probe": 8 * len(SLEWS) * (1 + 2 * (len(LOADS) - 1)), "walk": 1, "clock": len(SLEWS), "leakage": 12})

    def test_toggle_probes(self):
        found = logic.Storage(toggle_cell().flop, ["CLK", "T", "RESET_B"], {"Q": "IQ", "CO": "T&IQ"})
        data = sequential.data_probes(found, "CO")
        self.assertEqual(sorted((probe.pin, probe.level, probe.before["CLK"], probe.state) for probe in data),
                         [("T", 0, 0, 1), ("T", 0, 1, 1), ("T", 1, 0, 1), ("T", 1, 1, 1)])
        self.assertEqual(sequential.data_probes(found, "Q"), ())
        probes = sequential.probes_of(found, ["Q", "CO"])
        self.assertEqual(len(probes), 12)
        self.assertEqual(len(set(probes)), 12)
        self.assertEqual(sequential.probes_of(storage(det_cell().flop), ["Q", "Q_N"]), sequential.probes_of(storage(det_cell().flop), ["Q"]))


def flop_figure(subject, run, slow=None, reverse=False):
    """A made-up figure of the right shape for each run of a flip-flop; the side state slow clears or switches more slowly."""
    storage, (kind, out, _, _, i, j) = subject.storage, run.place
    if kind == "leakage":
        levels, state = run.state
        return run.derive((1 + sum(levels.values()) + 4 * state) * 1e-12)
    charges = [(pin, level, (2.4 if level else 1.2) * 1e-15) for pin in subject.inputs for level in (0, 1)] if kind in ("walk", "clock") else []
    if kind == "clock":
        return {"rise_power": [(i + 1) * 1e-15, (i + 3) * 1e-15], "fall_power": [5e-15], "charges": charges}
    if kind == "walk":
        measured = [(probe, output) for probe in sequential.probes_of(storage, subject.outputs)
                    for output in subject.outputs if output in sequential.switches(storage, probe)]
    else:
        measured = [(run.probe, output) for output in run.measured]
    events = []
    for probe, output in measured:
        direction = sequential.switches(storage, probe)[output]
        kind_of = sequential.kind_of(storage, probe.pin)
        delay = (i + 1) * 1e-10 + j * 1e-11 + probe.level * 2e-12 + direction * 1e-12 + (kind_of != "clock") * 5e-12
        if kind_of != "clock" and probe.before == slow:
            delay += 3e-11
        events.append({"kind": kind_of, "out": output, "pin": probe.pin, "edge": probe.level, "rise": direction,
                       "delay": delay, "slew": delay / 2, "side": probe.before, "energy": (1 + probe.level + 2 * direction) * 1e-15})
    return {"events": events[::-1] if reverse else events, "charges": charges}


def toggle_cell():
    return types.SimpleNamespace(name="char_togr", inputs=["CLK", "T", "RESET_B"], outputs=["Q", "CO"], drive=1,
                                 flop=Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="T^IQ", clear="!RESET_B"),
                                 function={"Q": "IQ", "CO": "T&IQ"})


class FlopCollector(unittest.TestCase):
    def cell(self, flop=None, keep=lambda run, figure: figure, toggle=False, **options):
        subject = Subject(toggle_cell(), cases / "char_togr.spice") if toggle else Subject(det_cell(flop=flop), cases / "char_detr.spice")
        runs = measure.runs(subject, typical)
        figures = [keep(run, flop_figure(subject, run, **options)) for run in runs]
        return tables.Collector(subject, typical, runs, figures).cell(20.0)

    def library(self, flop=None):
        text = liberty.library(typical, [self.cell(flop)])
        return text, reader.cell(reader.parse(text), "char_detr")

    def test_both_edges(self):
        text, cell = self.library()
        self.assertEqual(reader.check_edges(cell), [("CLK", "rising"), ("CLK", "falling")])
        kinds = {(arc.source, arc.sink, arc.kind, arc.sense) for arc in reader.arcs(cell)}
        self.assertEqual(kinds, {("CLK", "Q", "rising_edge", "non_unate"), ("CLK", "Q", "falling_edge", "non_unate"),
                                 ("CLK", "Q_N", "rising_edge", "non_unate"), ("CLK", "Q_N", "falling_edge", "non_unate"),
                                 ("RESET_B", "Q", "clear", "positive_unate"), ("RESET_B", "Q_N", "preset", "negative_unate")})
        self.assertNotIn("when", "".join(line for line in text.splitlines() if "timing" in line))

    def test_single_edge(self):
        text, cell = self.library(single_edge)
        self.assertEqual(reader.check_edges(cell), [("CLK", "rising")])
        self.assertNotIn("falling_edge", text)

    def test_tables(self):
        found = self.cell()["outputs"]["Q"]["timing"]
        rising, falling, clear = found
        self.assertEqual([group["type"] for group in found], ["rising_edge", "falling_edge", "clear"])
        self.assertEqual(set(rising["tables"]), {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        self.assertEqual(set(clear["tables"]), {"cell_fall", "fall_transition"})
        self.assertAlmostEqual(rising["tables"]["cell_rise"][2][3], 0.3 + 0.03 + 0.002 + 0.001)
        self.assertAlmostEqual(falling["tables"]["cell_fall"][0][0], 0.1)
        self.assertAlmostEqual(clear["tables"]["fall_transition"][0][0], 0.0525)

    def test_slowest_side_state(self):
        for slow in ({"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1}):
            for reverse in (False, True):
                clear = self.cell(slow=slow, reverse=reverse)["outputs"]["Q_N"]["timing"][-1]
                with self.subTest(slow=slow, reverse=reverse):
                    self.assertEqual(clear["type"], "preset")
                    self.assertAlmostEqual(clear["tables"]["cell_rise"][1][1], 0.2 + 0.01 + 0.001 + 0.005 + 0.03)
                    self.assertAlmostEqual(clear["tables"]["rise_transition"][1][1], (0.2 + 0.01 + 0.001 + 0.005 + 0.03) / 2)

    def test_carry_from_the_toggle_input(self):
        for slow in ({"CLK": 0, "T": 0, "RESET_B": 1}, {"CLK": 1, "T": 1, "RESET_B": 1}):
            for reverse in (False, True):
                found = self.cell(toggle=True, slow=slow, reverse=reverse)["outputs"]["CO"]
                with self.subTest(slow=slow, reverse=reverse):
                    self.assertEqual([(group["related"], group["type"]) for group in found["timing"]],
                                     [("CLK", "rising_edge"), ("CLK", "falling_edge"), ("RESET_B", "clear"), ("T", "combinational")])
                    carry = found["timing"][-1]
                    self.assertEqual((carry["sense"], carry["when"]), ("positive_unate", None))
                    # T rising from CLK low is slow in the first case and T falling from CLK high in the second
                    rise, fall = 0.2 + 0.01 + 0.002 + 0.001 + 0.005, 0.2 + 0.01 + 0.005
                    self.assertAlmostEqual(carry["tables"]["cell_rise"][1][1], rise + (0.03 if slow["CLK"] == 0 else 0))
                    self.assertAlmostEqual(carry["tables"]["cell_fall"][1][1], fall + (0.03 if slow["CLK"] == 1 else 0))
                    self.assertEqual([group["related"] for group in found["power"]], ["CLK", "T"])
                    self.assertAlmostEqual(found["power"][1]["tables"]["rise_power"][0][0], 4e-3)

    def test_toggle_input_is_data(self):
        found = self.cell(toggle=True)
        self.assertEqual(found["inputs"]["T"]["nextstate_type"], "data")
        self.assertEqual(found["ff"]["next_state"], "T^IQ")
        self.assertEqual({group["type"] for group in found["outputs"]["Q"]["timing"]}, {"rising_edge", "falling_edge", "clear"})

    def test_walk_disagrees(self):
        # the walk's edge moved by 5.1 ps of about 101 ps: later, the stored state is faster (2 %); earlier, slower (5 %)
        for step, share, side in ((5.1e-12, 2, "faster"), (-5.1e-12, 5, "slower")):
            def shift(run, figure):
                if run.kind == "walk":
                    for event in figure["events"]:
                        if (event["out"], event["edge"], event["rise"], event["kind"]) == ("Q", 0, 1, "clock"):
                            event["delay"] += step
                return figure

            with self.subTest(step=step), self.assertRaisesRegex(
                    Failure, f"Q rising on the falling edge of CLK .*: the delay from the stored state is .* more apart "
                             f"than 2 ps or {share} % with the stored state {side}"):
                self.cell(keep=shift)

    def test_missing_edge(self):
        def drop(run, figure):
            if "events" in figure and run.place[4:] == (2, 3):
                figure["events"] = [event for event in figure["events"] if event["edge"] == 1 or event["kind"] == "clear"]
            return figure

        with self.assertRaisesRegex(Failure, "no run measured Q rising on the falling edge of CLK"):
            self.cell(keep=drop)

    def test_pins(self):
        found = self.cell()["inputs"]
        self.assertTrue(found["CLK"]["clock"])
        self.assertEqual(found["D"]["nextstate_type"], "data")
        self.assertNotIn("clock", found["RESET_B"])
        self.assertNotIn("nextstate_type", found["RESET_B"])
        self.assertAlmostEqual(found["RESET_B"]["rise_capacitance"], 2e-3, delta=1e-12)
        self.assertAlmostEqual(found["RESET_B"]["fall_capacitance"], 1e-3, delta=1e-12)
        power = found["CLK"]["power"][0]["tables"]
        self.assertAlmostEqual(power["rise_power"][4], 6e-3)
        self.assertAlmostEqual(power["fall_power"][4], 5e-3)
        text, cell = self.library()
        pins = reader.pins(cell)
        self.assertEqual(pins["CLK"].get("clock"), "true")
        self.assertEqual(pins["D"].get("nextstate_type"), "data")

    def test_output_energy(self):
        power = self.cell()["outputs"]["Q"]["power"]
        self.assertEqual([(group["related"], group["when"]) for group in power], [("CLK", None)])
        # the mean of the rising and the falling clock edge
        self.assertAlmostEqual(power[0]["tables"]["rise_power"][3][3], 3.5e-3)
        self.assertAlmostEqual(power[0]["tables"]["fall_power"][3][3], 1.5e-3)

    def test_leakage(self):
        found = self.cell(single_edge)
        self.assertEqual(len(found["leakage"]), 12)
        self.assertEqual(found["leakage"][0], ("!CLK&!D&!RESET_B&!Q&Q_N", 1.0))
        self.assertIn(("CLK&D&RESET_B&Q&!Q_N", 8.0), found["leakage"])
        self.assertAlmostEqual(found["cell_leakage"], statistics.fmean(watts for _, watts in found["leakage"]))

    def test_ff_group(self):
        for flop, lines in ((None, ['clocked_on : "CLK";', 'clocked_on_also : "!CLK";', 'next_state : "D";', 'clear : "!RESET_B";']),
                            (single_edge, ['clocked_on : "CLK";', 'next_state : "D";', 'clear : "!RESET_B";'])):
            text = "\n".join(liberty.cell(self.cell(flop)))
            with self.subTest(flop=flop):
                self.assertIn("\n".join(["    ff (IQ, IQN) {", *(f"      {line}" for line in lines), "    }", "  }"]), text)


def edge_event(delay, slew=None, out="Q", side=None):
    return {"kind": "clock", "out": out, "pin": "CLK", "edge": 1, "rise": 1, "delay": delay, "slew": delay if slew is None else slew,
            "side": side or {"CLK": 0, "D": 1}}


class Agreement(unittest.TestCase):
    def test_just_inside_and_past(self):
        # (walk, stored state): 2 ps apart at short delays; above, 5 % of the smaller value with the stored state slower and
        # 2 % with it faster
        inside = ((30e-12, 31.99e-12), (30e-12, 28.01e-12), (400e-12, 419.9e-12), (400e-12, 392.2e-12))
        past = ((30e-12, 32.01e-12), (30e-12, 27.99e-12), (400e-12, 420.1e-12), (400e-12, 392.0e-12))
        for walk, stored in inside:
            with self.subTest(walk=walk, stored=stored):
                tables.agree([edge_event(walk)], [edge_event(stored)])
        for walk, stored in past:
            with self.subTest(walk=walk, stored=stored), self.assertRaisesRegex(Failure, "the delay from the stored state"):
                tables.agree([edge_event(walk)], [edge_event(stored)])

    def test_stored_state_faster_than_the_walk(self):
        # 3 % apart passes with the stored state slower and fails with it faster, the same two values in both orders
        tables.agree([edge_event(400e-12)], [edge_event(412e-12)])
        with self.assertRaisesRegex(Failure, r"more apart than 2 ps or 2 % with the stored state faster"):
            tables.agree([edge_event(412e-12)], [edge_event(400e-12)])

    def test_not_a_number(self):
        for walk, stored in ((float("nan"), 50e-12), (50e-12, float("nan")), (50e-12, float("inf")), (None, 50e-12), (50e-12, "50p")):
            with self.subTest(walk=walk, stored=stored), self.assertRaisesRegex(Failure, "not a finite number"):
                tables.agree([edge_event(walk, 50e-12)], [edge_event(stored, 50e-12)])

    def test_slew_is_compared(self):
        with self.assertRaisesRegex(Failure, "the slew from the stored state"):
            tables.agree([edge_event(30e-12, 30e-12)], [edge_event(30e-12, 32.1e-12)])

    def test_missing_and_extra_edges(self):
        with self.assertRaisesRegex(Failure, "no run from a stored state measured Q rising on the rising edge of CLK with !CLK&D"):
            tables.agree([edge_event(50e-12)], [])
        with self.assertRaisesRegex(Failure, "the walk did not measure Q_N"):
            tables.agree([edge_event(50e-12)], [edge_event(50e-12), edge_event(60e-12, out="Q_N")])
        with self.assertRaisesRegex(Failure, "two runs from stored states measured the same edge"):
            tables.agree([edge_event(50e-12)], [edge_event(50e-12), edge_event(50e-12)])


class FlopSimulation(Folder):
    def subject(self, name):
        cell = det_cell(name=name, flop=Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D"), inputs=("CLK", "D"))
        return Subject(cell, cases / f"{name}.spice")

    def simulate(self, subject, runs):
        part = characterise.Part(subject, runs[0].kind, 0, runs, self.folder / runs[0].kind)
        characterise.simulate(part, typical)
        return [run.derive(values) for run, values in zip(runs, part.values)]

    def test_both_edges(self):
        subject = self.subject("char_det")
        figure, = self.simulate(subject, [sequential.walk_run(subject, typical)])
        found = {(event["out"], event["edge"], event["rise"]): event["delay"] for event in figure["events"]}
        self.assertEqual(set(found), {(out, edge, rise) for out in ("Q", "Q_N") for edge in (0, 1) for rise in (0, 1)})
        self.assertTrue(all(20e-12 < delay < 0.5e-9 for delay in found.values()), found)
        # Q_N follows Q through one inverter
        self.assertTrue(all(found["Q_N", edge, 1 - rise] > found["Q", edge, rise] for edge in (0, 1) for rise in (0, 1)))

    def test_output_never_moves(self):
        subject = self.subject("char_stuck")
        message = (r"char_stuck at typ_1p20V_27C, walk runs: ngspice: Q and Q_N walked .*: Q rising on the (rising|falling) edge of CLK .* "
                   r"failed, since Q does not rise through 50 %, so the cell does not capture as its flop description says")
        alone = [sequential.walk_run(subject, typical)]
        with mock.patch.object(sequential, "runs", return_value=alone), mock.patch.object(constraints, "families", return_value=[]), \
                self.assertRaisesRegex(Failure, message):
            characterise.characterise([subject], typical, 1, self.folder, {"char_stuck": 1.0})

    def test_stored_states_match_the_walk(self):
        subject = self.subject("char_det")
        walked, = self.simulate(subject, [sequential.walk_run(subject, typical)])
        probes = [run for run in sequential.probe_runs(subject, typical) if run.place[4:] == (0, 0)]
        states, _, _ = constraints.set_states(subject, typical, [run.state for run in probes], self.folder / "states", "case")
        parts = characterise.split(subject, typical, probes, 1, self.folder, states)
        self.assertEqual(len(parts), 4)
        events = []
        for part in parts:
            characterise.simulate(part, typical)
            events += [event for run, values in zip(part.runs, part.values) for event in run.derive(values)["events"]]
        self.assertEqual(len(events), 8)
        tables.agree(walked["events"], events)

    def test_leakage_keeps_each_state(self):
        subject = self.subject("char_det")
        runs = [run for run in measure.runs(subject, typical) if run.kind == "leakage" and run.state[0] == {"CLK": 1, "D": 0}]
        found = self.simulate(subject, runs)
        self.assertEqual([figure["when"] for figure in found], ["CLK&!D&!Q&Q_N", "CLK&!D&Q&!Q_N"])
        self.assertTrue(all(1e-12 < figure["leakage"] < 1e-9 for figure in found), found)


if __name__ == "__main__":
    unittest.main()


class LoadGrid(unittest.TestCase):
    def test_drive_one_is_the_kit_grid(self):
        self.assertEqual(char.loads(1), LOADS)

    def test_drive_four_matches_the_kit_buffer(self):
        # index_2 of sg13g2_buf_4 in the kit's typical Liberty
        self.assertEqual(char.loads(4), [0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2])

    def test_max_capacitance_follows_the_grid(self):
        found = {"name": "char_tribuf", "area": 1.0, "loads": char.loads(4), "ports": ["Z"], "inputs": {}, "leakage": [],
                 "cell_leakage": 0.0, "outputs": {"Z": {"function": "A", "three_state": "", "timing": [], "power": []}}}
        self.assertIn("max_capacitance : 1.2;", "\n".join(liberty.cell(found)))
