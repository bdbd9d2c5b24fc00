import pathlib
import re
import tempfile
import unittest

from ducat import crosscheck

cases = pathlib.Path(__file__).parent / "cases"
library = cases / "crosscheck_coldrv.lib"
checks = cases / "crosscheck_coldrv.toml"
# the bench figures that the case library matches: the slower disable of each edge, and the energies
matching = {"off_capacitance_ff": 5.0, "disable_from_low_ps": 100.0, "disable_from_high_ps": 65.0,
            "enable_energy_rise_fj": 12.0, "enable_energy_fall_fj": 16.0}


class CrossCheck(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        for path in self.folder.iterdir():
            path.unlink()
        self.folder.rmdir()

    def run_check(self, lib_text=None, figures=None, bench_text=None, checks_text=None):
        lib = self.folder / "case.lib"
        lib.write_text(library.read_text() if lib_text is None else lib_text)
        listed = self.folder / "checks.toml"
        listed.write_text(checks.read_text() if checks_text is None else checks_text)
        if bench_text is None:
            bench_text = "coldrv typ_1p20V_27C: " + ", ".join(f"{k}={v}" for k, v in (matching | (figures or {})).items()) + "\n"
        output = self.folder / "bench.txt"
        output.write_text(bench_text)
        return crosscheck.main(["--checks", str(listed), "--lib", str(lib), "--corner", "typ_1p20V_27C",
                                "--bench-output", f"coldrv={output}"])

    def with_z(self, picofarads):
        return library.read_text().replace("capacitance : 0.0050;", f"capacitance : {picofarads};")

    def test_equal_passes(self):
        self.assertEqual(self.run_check(), 0)

    def test_halved_capacitance_fails(self):
        self.assertEqual(self.run_check(self.with_z(0.0025)), 1)

    def test_capacitance_limit_both_sides(self):
        self.assertEqual(self.run_check(self.with_z(0.00549)), 0)
        self.assertEqual(self.run_check(self.with_z(0.00551)), 1)
        self.assertEqual(self.run_check(self.with_z(0.00451)), 0)
        self.assertEqual(self.run_check(self.with_z(0.00449)), 1)

    def test_timing_limit_both_sides(self):
        self.assertEqual(self.run_check(figures={"disable_from_low_ps": 95.3}), 0)
        self.assertEqual(self.run_check(figures={"disable_from_low_ps": 95.1}), 1)
        self.assertEqual(self.run_check(figures={"disable_from_low_ps": 105.2}), 0)
        self.assertEqual(self.run_check(figures={"disable_from_low_ps": 105.4}), 1)

    def test_swapped_edges_fail(self):
        self.assertEqual(self.run_check(figures={"disable_from_low_ps": 65.0, "disable_from_high_ps": 100.0}), 1)
        self.assertEqual(self.run_check(figures={"enable_energy_rise_fj": 16.0, "enable_energy_fall_fj": 12.0}), 1)

    def test_halved_energy_fails(self):
        self.assertEqual(self.run_check(figures={"enable_energy_fall_fj": 32.0}), 1)

    def test_worst_when_in_both_orders(self):
        text = library.read_text()
        self.assertEqual(self.run_check(text), 0)
        swapped = text.replace('when : "A";', 'when : "@";').replace('when : "!A";', 'when : "A";').replace('when : "@";', 'when : "!A";')
        first, second = swapped.index("timing ()"), swapped.index("timing ()", swapped.index("timing ()") + 1)
        end = swapped.index("internal_power")
        reordered = swapped[:first] + swapped[second:end] + swapped[first:second] + swapped[end:]
        self.assertEqual(self.run_check(reordered), 0)

    def test_missing_capacitance_or_pin(self):
        self.assertEqual(self.run_check(library.read_text().replace("capacitance : 0.0050;", "")), 2)
        self.assertEqual(self.run_check(library.read_text().replace("pin (Z)", "pin (Y)")), 2)

    def test_missing_table(self):
        self.assertEqual(self.run_check(library.read_text().replace("fall_power", "rise_power")), 2)

    def test_missing_or_garbled_inputs(self):
        self.assertEqual(self.run_check("library (x) { cell (ducat_coldrv_4) {"), 2)
        self.assertEqual(self.run_check(bench_text="coldrv: off_capacitance_ff=5.0\n"), 2)
        self.assertEqual(self.run_check(figures={"off_capacitance_ff": "nan5"}), 2)
        self.assertEqual(self.run_check(bench_text="coldrv: off_capacitance_ff=5.0, off_capacitance_ff=5.0\n"), 2)
        self.assertEqual(crosscheck.main(["--checks", str(checks), "--lib", "/nonexistent/nokit.lib",
                                          "--corner", "typ_1p20V_27C", "--bench-output", f"coldrv={library}"]), 2)

    def test_garbled_check_list(self):
        base = checks.read_text()
        self.assertEqual(self.run_check(checks_text=""), 2)
        self.assertEqual(self.run_check(checks_text=base + "\n[[check\n"), 2)
        self.assertEqual(self.run_check(checks_text=base.replace('kind = "timing"', 'kind = "nokit"', 1)), 2)
        self.assertEqual(self.run_check(checks_text=base.replace('figure = "disable_from_low_ps"', 'figure = "disable_from_low"')), 2)
        self.assertEqual(self.run_check(checks_text=base.replace('type = "three_state_disable"\n', "", 1)), 2)
        self.assertEqual(self.run_check(checks_text=base + '\n[[check]]\nbench = "coldrv"\n'), 2)
        self.assertEqual(self.run_check(checks_text=base.replace("tolerance_pct = 10", "tolerance_pct = 10\ncolour = 1")), 2)


class KitCounterpart(unittest.TestCase):
    """A kit counterpart's delay, from its own Liberty file, against the kitbuf bench."""

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name)
        (self.folder / "kit_typ_1p20V_27C.lib").write_text((cases / "crosscheck_kit.lib").read_text())
        # the main library is the column driver's, which these checks must not read
        self.main = self.folder / "ours.lib"
        self.main.write_text(library.read_text())

    def tearDown(self):
        self.work.cleanup()

    def run_check(self, rise=166.0, fall=146.0, slow_rise=247.0, slow_fall=211.0, lib="kit_{corner}.lib", corner="typ_1p20V_27C"):
        listed = self.folder / "checks.toml"
        listed.write_text((cases / "crosscheck_kit.toml").read_text().replace("LIBRARY", str(self.folder / lib)))
        output = self.folder / "bench.txt"
        output.write_text(f"kitbuf {corner}: rise_delay_ps={rise}, fall_delay_ps={fall}, "
                          f"slow_rise_delay_ps={slow_rise}, slow_fall_delay_ps={slow_fall}\n")
        return crosscheck.main(["--checks", str(listed), "--lib", str(self.main), "--corner", corner,
                                "--bench-output", f"kitbuf={output}"])

    def test_equal_passes(self):
        self.assertEqual(self.run_check(), 0)

    def test_swapped_edges_fail(self):
        self.assertEqual(self.run_check(rise=146.0, fall=166.0), 1)

    def test_limit_both_sides(self):
        # 166 ps in the table: 5 % of the bench value either way
        self.assertEqual(self.run_check(rise=158.2), 0)
        self.assertEqual(self.run_check(rise=158.0), 1)
        self.assertEqual(self.run_check(rise=174.7), 0)
        self.assertEqual(self.run_check(rise=174.9), 1)

    def test_halved_delay_fails(self):
        self.assertEqual(self.run_check(fall=292.0), 1)

    def test_transposed_tables_fail(self):
        # slews and loads swapped in every table; the first point lies on the diagonal, the second does not
        text = (cases / "crosscheck_kit.lib").read_text()
        for rows in re.findall(r'values \((.*)\);', text):
            grid = [row.split(", ") for row in re.findall(r'"([^"]*)"', rows)]
            swapped = ", ".join('"' + ", ".join(column) + '"' for column in zip(*grid))
            text = text.replace(rows, swapped)
        (self.folder / "kit_typ_1p20V_27C.lib").write_text(text)
        self.assertEqual(self.run_check(), 1)

    def test_missing_counterpart_library(self):
        self.assertEqual(self.run_check(corner="slow_1p08V_125C"), 2)

    def test_unknown_field_in_the_path(self):
        self.assertEqual(self.run_check(lib="kit_{nokit}.lib"), 2)


if __name__ == "__main__":
    unittest.main()


class DualEdge(unittest.TestCase):
    """The DET2 flip-flop's clock-to-output delays of both edges, as listed for the det2r bench."""

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name)
        listed = (pathlib.Path(__file__).parent.parent / "signoff" / "crosscheck.toml").read_text()
        self.checks = self.folder / "checks.toml"
        self.checks.write_text("".join("[[check]]" + block for block in listed.split("[[check]]")[1:] if 'bench = "det2r"' in block))
        self.lib = self.folder / "det.lib"
        self.lib.write_text((cases / "datasheet_det2r_1.lib").read_text())

    def tearDown(self):
        self.work.cleanup()

    def run_check(self, rise=210.0, fall=240.0, complement=270.0):
        output = self.folder / "bench.txt"
        output.write_text(f"det2r typ_1p20V_27C: rising_q_rise_ps={rise}, falling_q_fall_ps={fall}, falling_qn_rise_ps={complement}\n")
        return crosscheck.main(["--checks", str(self.checks), "--lib", str(self.lib), "--corner", "typ_1p20V_27C",
                                "--bench-output", f"det2r={output}"])

    def test_listed_checks_cover_both_edges(self):
        text = self.checks.read_text()
        self.assertIn('type = "rising_edge"', text)
        self.assertIn('type = "falling_edge"', text)

    def test_equal_passes(self):
        self.assertEqual(self.run_check(), 0)

    def test_swapped_edges_fail(self):
        text = self.lib.read_text().replace("rising_edge", "EDGE").replace("falling_edge", "rising_edge").replace("EDGE", "falling_edge")
        self.lib.write_text(text)
        self.assertEqual(self.run_check(), 1)

    def test_limit_both_sides(self):
        # 240 ps in the table: 5 % of the bench value either way
        self.assertEqual(self.run_check(fall=228.6), 0)
        self.assertEqual(self.run_check(fall=228.5), 1)
        self.assertEqual(self.run_check(fall=252.6), 0)
        self.assertEqual(self.run_check(fall=252.7), 1)

    def test_missing_bench_figure_fails(self):
        output = self.folder / "bench.txt"
        output.write_text("det2r typ_1p20V_27C: rising_q_rise_ps=210\n")
        self.assertNotEqual(crosscheck.main(["--checks", str(self.checks), "--lib", str(self.lib), "--corner", "typ_1p20V_27C",
                                             "--bench-output", f"det2r={output}"]), 0)


class ToggleBit(unittest.TestCase):
    """The toggle bit's falling-edge delays of Q and CO and its T to CO delays, as listed for the dettog bench."""

    matching = {"falling_q_rise_ps": 356.0, "falling_q_fall_ps": 298.0, "falling_co_rise_ps": 410.0,
                "falling_co_fall_ps": 326.0, "t_co_rise_ps": 195.0, "t_co_fall_ps": 165.0}

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.work.name)
        listed = (pathlib.Path(__file__).parent.parent / "signoff" / "crosscheck.toml").read_text()
        self.checks = self.folder / "checks.toml"
        self.checks.write_text("".join("[[check]]" + block for block in listed.split("[[check]]")[1:] if 'bench = "dettog"' in block))
        self.lib = self.folder / "dettog.lib"
        self.lib.write_text((cases / "dettog_1.lib").read_text())

    def tearDown(self):
        self.work.cleanup()

    def run_check(self, figures=None, bench_text=None):
        if bench_text is None:
            bench_text = "dettog typ_1p20V_27C: " + ", ".join(f"{k}={v}" for k, v in (self.matching | (figures or {})).items()) + "\n"
        output = self.folder / "bench.txt"
        output.write_text(bench_text)
        return crosscheck.main(["--checks", str(self.checks), "--lib", str(self.lib), "--corner", "typ_1p20V_27C",
                                "--bench-output", f"dettog={output}"])

    def test_listed_checks_cover_every_figure(self):
        found = {(check.figure, check.pin, check.related, check.type, check.table) for check in crosscheck.read_checks(self.checks)}
        self.assertEqual(found, {("falling_q_rise_ps", "Q", "CLK", "falling_edge", "cell_rise"),
                                 ("falling_q_fall_ps", "Q", "CLK", "falling_edge", "cell_fall"),
                                 ("falling_co_rise_ps", "CO", "CLK", "falling_edge", "cell_rise"),
                                 ("falling_co_fall_ps", "CO", "CLK", "falling_edge", "cell_fall"),
                                 ("t_co_rise_ps", "CO", "T", "combinational", "cell_rise"),
                                 ("t_co_fall_ps", "CO", "T", "combinational", "cell_fall")})
        for check in crosscheck.read_checks(self.checks):
            self.assertEqual((check.slew_ns, check.load_pf, check.tolerance_pct), (0.0966, 0.0234, 5))

    def test_equal_passes(self):
        self.assertEqual(self.run_check(), 0)

    def test_limit_both_sides(self):
        # 356 ps, 410 ps and 165 ps in the tables: 5 % of the bench value either way
        for figure, inside, outside in (("falling_q_rise_ps", (339.1, 374.7), (339.0, 374.8)),
                                        ("falling_co_rise_ps", (390.5, 431.5), (390.4, 431.6)),
                                        ("t_co_fall_ps", (157.2, 173.6), (157.1, 173.7))):
            with self.subTest(figure=figure):
                for value in inside:
                    self.assertEqual(self.run_check({figure: value}), 0)
                for value in outside:
                    self.assertEqual(self.run_check({figure: value}), 1)

    def swapped_edges(self, text):
        return text.replace("rising_edge", "EDGE").replace("falling_edge", "rising_edge").replace("EDGE", "falling_edge")

    # The case's rising-edge delays lie within 4.7 % of its falling-edge ones, inside the 5 % tolerance, so a Liberty
    # with the clock edges swapped still passes; the check tells the edges apart only where they differ by more.
    @unittest.expectedFailure
    def test_swapped_clock_edges_fail(self):
        self.lib.write_text(self.swapped_edges(self.lib.read_text()))
        self.assertEqual(self.run_check(), 1)

    def test_swapped_clock_edges_fail_where_the_edges_differ(self):
        # rising-edge rises about a tenth faster than the falling-edge ones, as the schematic simulates at the typical corner
        text = self.lib.read_text()
        for old, new in (('"0.25, 0.34"', '"0.25, 0.32"'), ('"0.31, 0.395"', '"0.31, 0.377"')):
            self.assertEqual(text.count(old), 1, old)
            text = text.replace(old, new)
        self.lib.write_text(text)
        self.assertEqual(self.run_check(), 0)
        self.lib.write_text(self.swapped_edges(text))
        self.assertEqual(self.run_check(), 1)

    def test_swapped_output_edges_fail(self):
        self.assertEqual(self.run_check({"t_co_rise_ps": 165.0, "t_co_fall_ps": 195.0}), 1)
        self.assertEqual(self.run_check({"falling_co_rise_ps": 326.0, "falling_co_fall_ps": 410.0}), 1)

    def test_missing_or_garbled_bench_figure_fails(self):
        figures = dict(self.matching)
        del figures["t_co_fall_ps"]
        self.assertEqual(self.run_check(bench_text="dettog typ_1p20V_27C: " + ", ".join(f"{k}={v}" for k, v in figures.items()) + "\n"), 2)
        self.assertEqual(self.run_check({"falling_q_fall_ps": "nan298"}), 2)
        self.assertEqual(self.run_check(bench_text=""), 2)

    def test_missing_liberty_group_fails(self):
        text = self.lib.read_text()
        self.lib.write_text(text.replace('related_pin : "T";', 'related_pin : "CLK";'))
        self.assertEqual(self.run_check(), 2)
        self.lib.write_text(text.replace("pin (CO)", "pin (CX)"))
        self.assertEqual(self.run_check(), 2)
