import concurrent.futures
import csv
import functools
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
dettog_case = cases / "constraints_dettog_typ.lib"
dettog_deck = cases / "constraints_dettog.sp"
dettog_cell = "ducat_dettog_1"


def header_text():
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return f"* typical\n.lib {models} mos_tt\n.temp 27\n.param vdd=1.2\n"


netlist_folder = tempfile.TemporaryDirectory()


@functools.cache
def dettog_netlist():
    # the schematic, so that the case's values hold whatever state the layout is in
    folder = pathlib.Path(netlist_folder.name)
    run = subprocess.run([sys.executable, "-m", "ducat.build", "netlist", "--out", str(folder), dettog_cell],
                         cwd=root, capture_output=True, text=True)
    path = folder / f"{dettog_cell}.spice"
    if run.returncode != 0 or not path.is_file():
        raise AssertionError(f"ducat.build netlist exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return path


def both_netlists(folder):
    # signoff writes every cell of the bench into one file
    path = pathlib.Path(folder) / "cells.spice"
    path.write_text(netlist.read_text() + dettog_netlist().read_text())
    return path


def both_cells():
    # the dettog case's cell placed in the det2r case, whose templates it shares
    det2r_text, dettog_text = fixture.read_text(), dettog_case.read_text()
    cell_text = dettog_text[dettog_text.index(f"  cell ({dettog_cell})"):dettog_text.rindex("}")]
    return det2r_text[:det2r_text.rindex("}")] + cell_text + "}\n"


def run_driver(folder, lib, parts=("det2r",), decks=None, environment=None, netlist_path=netlist, points=()):
    folder = pathlib.Path(folder)
    header = folder / "header.spice"
    header.write_text(header_text())
    variables = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist_path),
                     SIGNOFF_DIR=str(folder / "run"))
    variables.update(environment or {})
    variables = {key: value for key, value in variables.items() if value is not None}
    command = [sys.executable, "-m", "ducat.constraint_deck", "--lib", str(lib)]
    for part in parts:
        command += ["--part", part]
    for part, path in (decks or {}).items():
        command += ["--deck", f"{part}={path}"]
    for point in points:
        command += ["--point", str(point)]
    return subprocess.run(command, cwd=root, env=variables, capture_output=True, text=True)


def misses(run):
    found = re.findall(r"^crosscheck_misses = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise AssertionError(f"the driver exited with {run.returncode} and printed {found}:\n{run.stdout}{run.stderr}")
    return float(found[0])


# editing one Liberty entry

def table_group(text, pin, kind, table, related, cell_name=cell):
    cell_group = liberty.cell(liberty.parse(text), cell_name)
    timings = [group for group in liberty.pins(cell_group)[pin].each("timing")
               if liberty.related(group) == [related] and group.get("timing_type") == kind]
    return timings[0].each(table)[0]


SLEWS = [0.0186, 0.51636, 2.5074]


def place(kind, at):
    """(row, column) of grid point number at of the deck; a pulse width's single row is read at its first slew"""
    if kind == "min_pulse_width":
        return 0, 0
    point = constraint_deck.POINTS[at]
    return SLEWS.index(point.constrained), SLEWS.index(point.related)


def entry_span(text, pin, kind, table, related="CLK", cell_name=cell, at=0):
    group = table_group(text, pin, kind, table, related, cell_name)
    offset = sum(len(line) for line in text.splitlines(keepends=True)[:group.line - 1])
    row, column = place(kind, at)
    start = text.index("values", offset)
    for _ in range(row + 1):
        start = text.index('"', start) + 1
        end = text.index('"', start)
        if _ < row:
            start = end + 1
    line = text[start:end]
    for number, part in enumerate(line.split(",")):
        if number == column:
            inner = start + len(part) - len(part.lstrip())
            return inner, inner + len(part.strip())
        start += len(part) + 1
    raise AssertionError(f"{pin} {kind} {table} has no column {column}")


def with_entry(text, pin, kind, table, value, related="CLK", cell_name=cell, at=0):
    start, end = entry_span(text, pin, kind, table, related, cell_name, at)
    return text[:start] + value + text[end:]


def entry(text, pin, kind, table, related="CLK", cell_name=cell, at=0):
    start, end = entry_span(text, pin, kind, table, related, cell_name, at)
    return float(text[start:end])


def without_group(text, pin, kind, table, related="CLK", cell_name=cell):
    group = table_group(text, pin, kind, table, related, cell_name)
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
    """(timing type, table, point number, capture-only offset) at the deck's grid points that the report's first row
    holds"""
    lines = [line for line in report.read_text().splitlines() if not line.startswith("#")]
    found = []
    for row in csv.DictReader(lines):
        for point in constraint_deck.POINTS:
            if (row["cell"] == cell and row["timing_type"].split("_")[0] in ("setup", "hold")
                    and math.isclose(float(row["constrained_slew_ns"]), point.constrained)
                    and math.isclose(float(row["related_slew_ns"]), point.related)):
                found.append((row["timing_type"], row["table"], constraint_deck.POINTS.index(point), row["capture_only_ns"]))
    return found


class Refusing:
    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name)

    def tearDown(self):
        self.work.cleanup()

    def refused(self, text=None, lib=None, deck_path=None, environment=None, part="det2r", netlist_path=netlist):
        if lib is None:
            lib = self.folder / "case.lib"
            lib.write_text(text)
        run = run_driver(self.folder, lib, (part,) if part else (), {part: deck_path} if deck_path else None, environment,
                         netlist_path)
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("constraint deck error", run.stderr)
        self.assertNotIn("crosscheck_misses", run.stdout)
        return run.stderr


class Reading(Refusing, unittest.TestCase):
    """The grid point's values, and the inputs that the driver refuses before any simulation."""

    def test_grid_points_are_each_others_transpose(self):
        found = constraint_deck.read_values(fixture, "det2r")
        self.assertEqual(list(found), list(constraint_deck.POINTS))
        values, slow = found[constraint_deck.POINTS[0]], found[constraint_deck.POINTS[1]]
        self.assertEqual(values["setup_rising_rise"], -0.1145)
        self.assertEqual(values["hold_falling_fall"], 0.253)
        self.assertEqual(values["removal_falling"], 0.2376)
        self.assertEqual(values["pulse_clock_low"], 0.2195)
        self.assertEqual(values["pulse_reset_low"], 0.148)
        self.assertEqual(len(values), 15)
        self.assertEqual(slow["setup_rising_rise"], 0.2807)
        self.assertEqual(slow["removal_falling"], -0.0554)
        # the pulse widths are read at the pin's own fastest slew at both points
        self.assertEqual(slow["pulse_clock_low"], 0.2195)

    def test_transposed_table_swaps_the_points(self):
        # the two points are each other's transpose, so a transposed table gives each the other's value
        text = fixture.read_text().replace('"9.9, -0.1145, 9.9", \\\n            "0.2807, 9.9, 9.9"',
                                           '"9.9, 0.2807, 9.9", \\\n            "-0.1145, 9.9, 9.9"', 1)
        self.assertNotEqual(text, fixture.read_text())
        lib = self.folder / "case.lib"
        lib.write_text(text)
        found = constraint_deck.read_values(lib, "det2r")
        self.assertEqual([found[point]["setup_rising_rise"] for point in constraint_deck.POINTS], [0.2807, -0.1145])

    def test_time_unit_scales(self):
        text = fixture.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
        values = constraint_deck.read_values(fixture, "det2r")
        for at, point in enumerate(constraint_deck.POINTS):
            for name, (pin, related, kind, table) in constraint_deck.DET2R_CONSTRAINTS.items():
                if kind != "min_pulse_width" or at == 0:
                    text = with_entry(text, pin, kind, table, f"{values[point][name] * 1000:g}", related, at=at)
        lib = self.folder / "case.lib"
        lib.write_text(text)
        scaled = constraint_deck.read_values(lib, "det2r")
        for point in constraint_deck.POINTS:
            for name, value in values[point].items():
                self.assertAlmostEqual(scaled[point][name], value, places=9)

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
        text = with_entry(fixture.read_text(), "D", "setup_falling", "fall_constraint", "-1.501")
        self.assertIn("setup_falling_fall is -1.501 ns", self.refused(text))
        text = with_entry(fixture.read_text(), "RESET_B", "removal_rising", "rise_constraint", "1.501", at=1)
        self.assertIn("removal_rising is 1.501 ns", self.refused(text))
        lib = self.folder / "reach.lib"
        lib.write_text(with_entry(fixture.read_text(), "RESET_B", "removal_rising", "rise_constraint", "1.5", at=1))
        self.assertEqual(constraint_deck.read_values(lib, "det2r")[constraint_deck.POINTS[1]]["removal_rising"], 1.5)
        text = with_entry(fixture.read_text(), "RESET_B", "min_pulse_width", "fall_constraint", "0.035", "RESET_B")
        self.assertIn("pulse_reset_low is 0.035 ns", self.refused(text))

    def test_missing_environment(self):
        self.assertIn("SIGNOFF_HEADER is not set", self.refused(lib=fixture, environment={"SIGNOFF_HEADER": None}))
        self.assertIn("is missing", self.refused(lib=fixture, environment={"SIGNOFF_NETLIST": str(self.folder / "nokit.spice")}))

    def test_ngspice_error(self):
        broken = self.folder / "broken.sp"
        broken.write_text(deck.read_text().replace("xdut ck dd rb q qn vdd 0 ducat_det2r_1", "xdut ck dd rb q qn vdd 0 nokit_cell"))
        self.assertNotEqual(broken.read_text(), deck.read_text())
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
        self.assertIn("tran 10p 11.6n", text)
        short.write_text(text.replace("tran 10p 11.6n", "tran 10p 1n"))
        self.refused(lib=fixture, deck_path=short)

    def test_other_figure_or_missing_node(self):
        short = self.folder / "short.sp"
        short.write_text("* no trials\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho crosscheck_misses = 0\necho spare = 1\n.endc\n.end\n")
        self.assertIn("spare, which the bench does not report", self.refused(lib=fixture, deck_path=short))
        short.write_text("* no trials\nr1 a 0 1k\nv1 a 0 1\n.ic v(nokit)=0.5\n.control\ntran 1n 2n\n"
                         "echo crosscheck_misses = 0\n.endc\n.end\n")
        self.assertIn("non-existent", self.refused(lib=fixture, deck_path=short))


class Points(Refusing, unittest.TestCase):
    def test_one_point(self):
        short = self.folder / "short.sp"
        short.write_text("* no trials\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho miss: one\necho crosscheck_misses = 1\n.endc\n.end\n")
        run = run_driver(self.folder, fixture, decks={"det2r": short}, points=(1,))
        self.assertEqual(misses(run), 1)
        self.assertIn(f"miss: ducat_det2r_1 at {constraint_deck.POINTS[1].name}: one", run.stdout.splitlines())
        self.assertNotIn(constraint_deck.POINTS[0].name, run.stdout)

    def test_unknown_point(self):
        run = run_driver(self.folder, fixture, points=(len(constraint_deck.POINTS),))
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertNotIn("crosscheck_misses", run.stdout)


class Parts(Refusing, unittest.TestCase):
    """Both cells' decks from one Liberty file and one netlist, and the reading of the dettog case."""

    def refused(self, text=None, lib=None, deck_path=None, part="dettog", netlist_path=None):
        return super().refused(text, lib, deck_path, None, part, netlist_path or both_netlists(self.folder))

    def short_deck(self, name, lines):
        path = self.folder / name
        path.write_text("* no trials\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n" + "".join(f"echo {line}\n" for line in lines)
                        + ".endc\n.end\n")
        return path

    def test_grid_points_are_each_others_transpose(self):
        found = constraint_deck.read_values(dettog_case, "dettog")
        for at, point in enumerate(constraint_deck.POINTS):
            self.assertEqual(len(found[point]), 8)
            for name, (pin, related, kind, table) in constraint_deck.DETTOG_CONSTRAINTS.items():
                self.assertEqual(pin, "T")
                self.assertEqual(found[point][name], entry(dettog_case.read_text(), pin, kind, table, related, dettog_cell, at))

    def test_every_part_runs_by_default(self):
        # the det2r case holds no ducat_dettog_1, so a run of every part stops before any simulation
        self.assertIn("no cell ducat_dettog_1", self.refused(lib=fixture, part=None))

    def test_misses_add_over_parts(self):
        lib = self.folder / "both.lib"
        lib.write_text(both_cells())
        decks = {"det2r": self.short_deck("det2r.sp", ["miss: one", "crosscheck_misses = 1"]),
                 "dettog": self.short_deck("dettog.sp", ["miss: two", "miss: three", "crosscheck_misses = 2"])}
        run = run_driver(self.folder, lib, (), decks, netlist_path=both_netlists(self.folder))
        # each part runs once at each of the two grid points
        self.assertEqual(misses(run), 6)
        for point in constraint_deck.POINTS:
            for line in (f"miss: ducat_det2r_1 at {point.name}: one", f"miss: ducat_dettog_1 at {point.name}: two",
                         f"miss: ducat_dettog_1 at {point.name}: three", f"ducat_det2r_1 at {point.name}: 1 misses over 15 constraints",
                         f"ducat_dettog_1 at {point.name}: 2 misses over 8 constraints"):
                self.assertIn(line, run.stdout.splitlines())

    def test_part_without_its_figure(self):
        lib = self.folder / "both.lib"
        lib.write_text(both_cells())
        counted, silent = ["crosscheck_misses = 0"], ["nothing to report"]
        for first, second in ((counted, silent), (silent, counted)):
            decks = {"det2r": self.short_deck("det2r.sp", first), "dettog": self.short_deck("dettog.sp", second)}
            run = run_driver(self.folder, lib, (), decks, netlist_path=both_netlists(self.folder))
            self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
            self.assertIn("printed no crosscheck_misses", run.stderr)
            self.assertNotIn("crosscheck_misses", run.stdout)

    def test_netlist_without_the_cell(self):
        self.assertIn(f"holds no subcircuit {dettog_cell}", self.refused(lib=dettog_case, netlist_path=netlist))

    def test_deck_of_a_part_not_run(self):
        decks = {"dettog": self.short_deck("short.sp", ["crosscheck_misses = 0"])}
        run = run_driver(self.folder, fixture, ("det2r",), decks)
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("a deck is given for dettog, which is not run", run.stderr)
        run = run_driver(self.folder, fixture, ("det2r",), {"nokit": dettog_deck})
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("is not PART=PATH", run.stderr)
        self.assertNotIn("crosscheck_misses", run.stdout)

    def test_transposed_table_swaps_the_points(self):
        text = dettog_case.read_text()
        first = entry(text, "T", "hold_rising", "fall_constraint", cell_name=dettog_cell)
        second = entry(text, "T", "hold_rising", "fall_constraint", cell_name=dettog_cell, at=1)
        rows = f'"9.9, {first:g}, 9.9", \\\n            "{second:g}, 9.9, 9.9"'
        self.assertEqual(text.count(rows), 1)
        lib = self.folder / "case.lib"
        lib.write_text(text.replace(rows, f'"9.9, {second:g}, 9.9", \\\n            "{first:g}, 9.9, 9.9"'))
        found = constraint_deck.read_values(lib, "dettog")
        self.assertEqual([found[point]["hold_rising_fall"] for point in constraint_deck.POINTS], [second, first])

    def test_missing_liberty(self):
        self.assertIn("no such Liberty file", self.refused(lib=self.folder / "nokit.lib"))

    def test_missing_table(self):
        text = without_group(dettog_case.read_text(), "T", "setup_falling", "rise_constraint", cell_name=dettog_cell)
        self.assertIn("ducat_dettog_1/T setup_falling from CLK, rise_constraint: 0 tables", self.refused(text))

    def test_missing_timing_group_pin_or_cell(self):
        text = dettog_case.read_text()
        doubled = text.replace("timing_type : hold_falling;", "timing_type : hold_rising;")
        self.assertIn("2 hold_rising groups", self.refused(doubled))
        renamed = text.replace("timing_type : setup_falling;", "timing_type : nochange_high_high;")
        self.assertIn("0 setup_falling groups", self.refused(renamed))
        self.assertIn("ducat_dettog_1 has no pin T", self.refused(text.replace("pin (T)", "pin (nokit)")))
        self.assertIn("no cell ducat_dettog_1", self.refused(text.replace(f"cell ({dettog_cell})", "cell (nokit)")))

    def test_garbled_or_unreachable_value(self):
        text = dettog_case.read_text()
        self.assertIn("'0.0x5' is not a number",
                      self.refused(with_entry(text, "T", "setup_rising", "fall_constraint", "0.0x5", cell_name=dettog_cell)))
        self.assertIn("the value at the grid point is inf",
                      self.refused(with_entry(text, "T", "setup_rising", "fall_constraint", "inf", cell_name=dettog_cell)))
        self.assertIn("hold_falling_rise is -1.501 ns",
                      self.refused(with_entry(text, "T", "hold_falling", "rise_constraint", "-1.501", cell_name=dettog_cell)))
        lib = self.folder / "reach.lib"
        lib.write_text(with_entry(text, "T", "hold_falling", "rise_constraint", "-1.5", cell_name=dettog_cell))
        self.assertEqual(constraint_deck.read_values(lib, "dettog")[constraint_deck.POINTS[0]]["hold_falling_rise"], -1.5)
        self.assertIn("still open", self.refused(text[:-3]))

    def test_ngspice_error(self):
        broken = self.folder / "broken.sp"
        text = dettog_deck.read_text()
        broken.write_text(text.replace("xdut ck tt vdd q co vdd 0 ducat_dettog_1", "xdut ck tt vdd q co vdd 0 nokit_cell"))
        self.assertNotEqual(broken.read_text(), text)
        self.assertIn("ngspice", self.refused(lib=dettog_case, deck_path=broken))

    def test_failed_measurement(self):
        # the run ends before the edges, so no reference delay can be measured
        short = self.folder / "short.sp"
        text = dettog_deck.read_text()
        self.assertIn("tran 10p 11.6n", text)
        short.write_text(text.replace("tran 10p 11.6n", "tran 10p 1n"))
        self.assertIn("ngspice reported", self.refused(lib=dettog_case, deck_path=short))


# at the first grid point, the stored state whose offset gives each value of the dettog case, and the other state's
# offset, from the same bisection (tests/dettog_case.py prints both)
DETTOG_WORST = {"setup_rising_rise": 1, "setup_rising_fall": 0, "setup_falling_rise": 0, "setup_falling_fall": 1,
                "hold_rising_rise": 0, "hold_rising_fall": 1, "hold_falling_rise": 1, "hold_falling_fall": 0}
DETTOG_BEST = {"setup_rising_fall": "0.0062", "setup_falling_fall": "-0.0075"}
# 3 ps past the larger margin, where the bisection resolves 0.5 ps
DETTOG_MOVE = 0.008


def dettog_moved():
    text = dettog_case.read_text()
    for name, step in (("setup_rising_rise", DETTOG_MOVE), ("hold_falling_fall", -DETTOG_MOVE)):
        pin, related, kind, table = constraint_deck.DETTOG_CONSTRAINTS[name]
        value = entry(text, pin, kind, table, related, dettog_cell)
        text = with_entry(text, pin, kind, table, f"{value + step:.4f}", related, dettog_cell)
    for name, value in DETTOG_BEST.items():
        pin, related, kind, table = constraint_deck.DETTOG_CONSTRAINTS[name]
        text = with_entry(text, pin, kind, table, value, related, dettog_cell)
    return text


class Simulation(unittest.TestCase):
    """The committed typical library against the det2r deck with three mutants, and the dettog case against its own deck
    with one mutant that moves four values."""

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.work.name)
        text = library.read_text()
        value = entry(text, "D", "setup_rising", "rise_constraint")
        halved = with_entry(text, "D", "setup_rising", "rise_constraint", f"{value / 2:g}")
        capture_only = text
        cls.capture_only_entries = capture_only_entries()
        for kind, table, at, replacement in cls.capture_only_entries:
            capture_only = with_entry(capture_only, "D", kind, table, replacement, at=at)
        cls.texts = {"correct": text, "halved": halved, "swapped": swapped_edges(text), "capture_only": capture_only,
                     "dettog_correct": dettog_case.read_text(), "dettog_moved": dettog_moved()}
        for name, mutant in cls.texts.items():
            (folder / name).mkdir()
            (folder / name / "case.lib").write_text(mutant)
        # each run simulates only the part that its case concerns, and a mutant only the first grid point, which its
        # changes reach; four ngspice runs at once, each on one thread
        dettog_runs = {"parts": ("dettog",), "netlist_path": dettog_netlist()}
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
            futures = {name: pool.submit(run_driver, folder / name, folder / name / "case.lib",
                                         **(dettog_runs if name.startswith("dettog") else {}),
                                         points=() if name.endswith("correct") else (0,))
                       for name in cls.texts}
            cls.runs = {name: future.result() for name, future in futures.items()}
        cls.dettog_trials = {}
        log = folder / "dettog_correct" / "run" / "dettog" / "point-0" / "constraints.log"
        if log.is_file():
            for name, sign, q0, q1 in re.findall(r"^trial: (\w+) (plus|minus) storing 0 passes (\S+) and storing 1 passes (\S+)$",
                                                 log.read_text(), re.M):
                cls.dettog_trials[name, sign] = (float(q0), float(q1))

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def test_correct_values_pass(self):
        self.assertEqual(misses(self.runs["correct"]), 0, self.runs["correct"].stdout)

    def test_halved_setup_is_caught(self):
        self.assertNotEqual(self.texts["halved"], self.texts["correct"])
        self.assertGreater(misses(self.runs["halved"]), 0)
        self.assertRegex(self.runs["halved"].stdout, r"(?m)^miss: ducat_det2r_1 at 0.0186 and 0.51636 ns: setup_rising_rise ")

    def test_swapped_edges_are_caught(self):
        self.assertGreater(misses(self.runs["swapped"]), 0)

    def test_capture_only_setup_and_hold_are_caught(self):
        self.assertEqual(len(self.capture_only_entries), 8)
        self.assertGreater(misses(self.runs["capture_only"]), 0)

    def test_dettog_correct_values_pass(self):
        self.assertEqual(misses(self.runs["dettog_correct"]), 0, self.runs["dettog_correct"].stdout)
        self.assertNotIn("ducat_det2r_1", self.runs["dettog_correct"].stdout)

    def test_dettog_only_the_worst_state_fails_at_minus(self):
        # both orders occur: the value of some constraints comes from a stored 0, of others from a stored 1
        self.assertEqual(set(DETTOG_WORST.values()), {0, 1})
        self.assertEqual(len(self.dettog_trials), 16, "the dettog log holds no trial lines")
        for name, worst in DETTOG_WORST.items():
            self.assertEqual(self.dettog_trials[name, "plus"], (1, 1), name)
            self.assertEqual(self.dettog_trials[name, "minus"], (0, 1) if worst == 0 else (1, 0), name)

    def test_dettog_value_moved_past_the_margin_is_caught(self):
        lines, first = self.runs["dettog_moved"].stdout.splitlines(), constraint_deck.POINTS[0].name
        self.assertIn(f"miss: ducat_dettog_1 at {first}: setup_rising_rise passes at its value minus 5 ps storing 0 and storing 1", lines)
        self.assertIn(f"miss: ducat_dettog_1 at {first}: hold_falling_fall fails at its value plus 2 ps storing {DETTOG_WORST['hold_falling_fall']}",
                      lines)

    def test_dettog_value_of_the_better_state_is_caught(self):
        lines, first = self.runs["dettog_moved"].stdout.splitlines(), constraint_deck.POINTS[0].name
        self.assertIn(f"miss: ducat_dettog_1 at {first}: setup_rising_fall fails at its value plus 2 ps storing 0", lines)
        self.assertIn(f"miss: ducat_dettog_1 at {first}: setup_falling_fall fails at its value plus 2 ps storing 1", lines)

    def test_dettog_moved_values_alone_miss(self):
        run = self.runs["dettog_moved"]
        self.assertEqual(misses(run), 4)
        self.assertEqual(len([line for line in run.stdout.splitlines() if line.startswith("miss: ")]), 4, run.stdout)


if __name__ == "__main__":
    unittest.main()
