import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

from ducat import constraint_deck, liberty

root = pathlib.Path(__file__).resolve().parent.parent
cases = root / "tests" / "cases"
fixture = cases / "constraint_deck_typ.lib"
deck = cases / "constraints.sp"
library = root / "lib" / "ducat_typ_1p20V_27C.lib"
report = root / "reports" / "constraints_typ_1p20V_27C.csv"
netlist = root / "build" / "extracted" / "ducat_det2r_1.spice"
corner = "typ_1p20V_27C"
cell = "ducat_det2r_1"


def header_text():
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return f"* typical\n.lib {models} mos_tt\n.temp 27\n.param vdd=1.2\n"


def run_driver(folder, lib, deck_path=deck, environment=None):
    folder = pathlib.Path(folder)
    header = folder / "header.spice"
    header.write_text(header_text())
    variables = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                     SIGNOFF_DIR=str(folder / "run"))
    variables.update(environment or {})
    variables = {key: value for key, value in variables.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "ducat.constraint_deck", "--lib", str(lib), "--deck", str(deck_path)],
                          cwd=root, env=variables, capture_output=True, text=True)


def misses(run):
    found = re.findall(r"^crosscheck_misses = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise AssertionError(f"the driver exited with {run.returncode} and printed {found}:\n{run.stdout}{run.stderr}")
    return float(found[0])


# editing one Liberty entry

def table_group(text, pin, kind, table, related):
    cell_group = liberty.cell(liberty.parse(text), cell)
    timings = [group for group in liberty.pins(cell_group)[pin].each("timing")
               if liberty.related(group) == [related] and group.get("timing_type") == kind]
    return timings[0].each(table)[0]


def entry_span(text, pin, kind, table, related="CLK"):
    group = table_group(text, pin, kind, table, related)
    offset = sum(len(line) for line in text.splitlines(keepends=True)[:group.line - 1])
    start = text.index('"', text.index("values", offset)) + 1
    row = text[start:text.index('"', start)]
    column = 0 if kind == "min_pulse_width" else 1
    for number, part in enumerate(row.split(",")):
        if number == column:
            inner = start + len(part) - len(part.lstrip())
            return inner, inner + len(part.strip())
        start += len(part) + 1
    raise AssertionError(f"{pin} {kind} {table} has no column {column}")


def with_entry(text, pin, kind, table, value, related="CLK"):
    start, end = entry_span(text, pin, kind, table, related)
    return text[:start] + value + text[end:]


def entry(text, pin, kind, table, related="CLK"):
    start, end = entry_span(text, pin, kind, table, related)
    return float(text[start:end])


def without_group(text, pin, kind, table, related="CLK"):
    group = table_group(text, pin, kind, table, related)
    lines = text.splitlines(keepends=True)
    start = sum(len(line) for line in lines[:group.line - 1])
    depth, at = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
        if depth == 0:
            return text[:start] + text[at:]


def swapped_edges(text):
    for first, second in (("setup_rising", "setup_falling"), ("hold_rising", "hold_falling")):
        text = (text.replace(f"timing_type : {first};", "timing_type : @;")
                .replace(f"timing_type : {second};", f"timing_type : {first};")
                .replace("timing_type : @;", f"timing_type : {second};"))
    return text


def capture_only_entries():
    lines = [line for line in report.read_text().splitlines() if not line.startswith("#")]
    found = []
    for row in csv.DictReader(lines):
        if (row["cell"] == cell and row["timing_type"].split("_")[0] in ("setup", "hold")
                and math.isclose(float(row["constrained_slew_ns"]), constraint_deck.CONSTRAINED_SLEW)
                and math.isclose(float(row["related_slew_ns"]), constraint_deck.RELATED_SLEW)):
            found.append((row["timing_type"], row["table"], row["capture_only_ns"]))
    return found


class Reading(unittest.TestCase):
    """The grid point's values, and the inputs that the driver refuses before any simulation."""

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name)

    def tearDown(self):
        self.work.cleanup()

    def refused(self, text=None, lib=None, deck_path=deck, environment=None):
        if lib is None:
            lib = self.folder / "case.lib"
            lib.write_text(text)
        run = run_driver(self.folder, lib, deck_path, environment)
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("constraint deck error", run.stderr)
        self.assertNotIn("crosscheck_misses", run.stdout)
        return run.stderr

    def test_grid_point_is_row_0_column_1(self):
        values = constraint_deck.read_values(fixture)
        self.assertEqual(values["setup_rising_rise"], -0.1145)
        self.assertEqual(values["hold_falling_fall"], 0.253)
        self.assertEqual(values["removal_falling"], 0.2376)
        self.assertEqual(values["pulse_clock_low"], 0.2195)
        self.assertEqual(values["pulse_reset_low"], 0.148)
        self.assertEqual(len(values), 15)

    def test_transposed_table_reads_another_entry(self):
        text = fixture.read_text().replace('"9.9, -0.1145, 9.9", \\\n            "9.9, 9.9, 9.9"',
                                           '"9.9, 9.9, 9.9", \\\n            "-0.1145, 9.9, 9.9"', 1)
        self.assertNotEqual(text, fixture.read_text())
        self.assertIn("setup_rising_rise is 9.9 ns", self.refused(text))

    def test_time_unit_scales(self):
        text = fixture.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
        values = constraint_deck.read_values(fixture)
        for name, (pin, related, kind, table) in constraint_deck.CONSTRAINTS.items():
            text = with_entry(text, pin, kind, table, f"{values[name] * 1000:g}", related)
        lib = self.folder / "case.lib"
        lib.write_text(text)
        scaled = constraint_deck.read_values(lib)
        for name, value in values.items():
            self.assertAlmostEqual(scaled[name], value, places=9)

    def test_missing_liberty(self):
        self.assertIn("no such Liberty file", self.refused(lib=self.folder / "nokit.lib"))

    def test_missing_table(self):
        text = without_group(fixture.read_text(), "D", "hold_falling", "fall_constraint")
        self.assertIn("hold_falling from CLK, fall_constraint: 0 tables", self.refused(text))
        text = without_group(fixture.read_text(), "RESET_B", "min_pulse_width", "fall_constraint", "RESET_B")
        self.assertIn("0 tables", self.refused(text))

    def test_missing_timing_group_or_pin(self):
        text = fixture.read_text().replace("timing_type : removal_falling;", "timing_type : removal_rising;")
        self.assertIn("2 removal_rising groups", self.refused(text))
        text = fixture.read_text().replace("timing_type : recovery_falling;", "timing_type : nochange_high_high;")
        self.assertIn("0 recovery_falling groups", self.refused(text))
        self.assertIn("no cell ducat_det2r_1", self.refused(fixture.read_text().replace("cell (ducat_det2r_1)", "cell (nokit)")))

    def test_missing_entry(self):
        text = fixture.read_text().replace('index_2 ("0.0186, 0.51636, 2.5074");', 'index_2 ("0.0186, 0.6, 2.5074");')
        self.assertIn("no index entry at 0.51636 ns", self.refused(text))
        text = fixture.read_text().replace('"0.2305, 9.9, 9.9"', '"0.2305, 9.9"')
        self.assertIn("not 3 long", self.refused(text))

    def test_garbled_value(self):
        text = with_entry(fixture.read_text(), "D", "hold_rising", "rise_constraint", "0.23x93")
        self.assertIn("'0.23x93' is not a number", self.refused(text))
        text = with_entry(fixture.read_text(), "D", "hold_rising", "rise_constraint", "nan")
        self.assertIn("the value at the grid point is nan", self.refused(text))
        self.assertIn("still open", self.refused(fixture.read_text()[:-3]))

    def test_values_beyond_reach(self):
        text = with_entry(fixture.read_text(), "D", "setup_falling", "fall_constraint", "-1.2")
        self.assertIn("setup_falling_fall is -1.2 ns", self.refused(text))
        text = with_entry(fixture.read_text(), "RESET_B", "min_pulse_width", "fall_constraint", "0.035", "RESET_B")
        self.assertIn("pulse_reset_low is 0.035 ns", self.refused(text))

    def test_missing_environment(self):
        self.assertIn("SIGNOFF_HEADER is not set", self.refused(lib=fixture, environment={"SIGNOFF_HEADER": None}))
        self.assertIn("is missing", self.refused(lib=fixture, environment={"SIGNOFF_NETLIST": str(self.folder / "nokit.spice")}))

    def test_ngspice_error(self):
        broken = self.folder / "broken.sp"
        broken.write_text(deck.read_text().replace("xdut clk d rb q qn vdd 0 ducat_det2r_1", "xdut clk d rb q qn vdd 0 nokit_cell"))
        self.assertIn("ngspice", self.refused(lib=fixture, deck_path=broken))

    def test_missing_or_garbled_figure(self):
        short = self.folder / "short.sp"
        for body in ("echo nothing to report", "echo crosscheck_misses = 1.5", "echo crosscheck_misses = nan",
                     "echo crosscheck_misses = 0\necho crosscheck_misses = 0"):
            short.write_text(f"* no trials\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{body}\n.endc\n.end\n")
            self.assertIn("crosscheck_misses", self.refused(lib=fixture, deck_path=short))

    def test_failed_measurement(self):
        # the run ends before the edges, so no reference delay can be measured
        short = self.folder / "short.sp"
        text = deck.read_text()
        self.assertIn("tran 10p 6n", text)
        short.write_text(text.replace("tran 10p 6n", "tran 10p 1n"))
        self.refused(lib=fixture, deck_path=short)


class Simulation(unittest.TestCase):
    """The committed typical library against the deck, and three mutants that it must catch."""

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.work.name)
        text = library.read_text()
        value = entry(text, "D", "setup_rising", "rise_constraint")
        halved = with_entry(text, "D", "setup_rising", "rise_constraint", f"{value / 2:g}")
        capture_only = text
        cls.capture_only_entries = capture_only_entries()
        for kind, table, replacement in cls.capture_only_entries:
            capture_only = with_entry(capture_only, "D", kind, table, replacement)
        cls.texts = {"correct": text, "halved": halved, "swapped": swapped_edges(text), "capture_only": capture_only}
        for name, mutant in cls.texts.items():
            (folder / name).mkdir()
            (folder / name / "case.lib").write_text(mutant)
        # two ngspice runs at once, each on one thread
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run_driver, folder / name, folder / name / "case.lib") for name in cls.texts}
            cls.runs = {name: future.result() for name, future in futures.items()}

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def test_correct_values_pass(self):
        self.assertEqual(misses(self.runs["correct"]), 0, self.runs["correct"].stdout)

    def test_halved_setup_is_caught(self):
        self.assertNotEqual(self.texts["halved"], self.texts["correct"])
        self.assertGreater(misses(self.runs["halved"]), 0)
        self.assertIn("miss: setup_rising_rise", self.runs["halved"].stdout)

    def test_swapped_edges_are_caught(self):
        self.assertGreater(misses(self.runs["swapped"]), 0)

    def test_capture_only_setup_and_hold_are_caught(self):
        self.assertEqual(len(self.capture_only_entries), 8)
        self.assertGreater(misses(self.runs["capture_only"]), 0)


if __name__ == "__main__":
    unittest.main()
