import contextlib
import io
import pathlib
import re
import tempfile
import unittest
import unittest.mock

from ducat import loaded_arcs

cases = pathlib.Path(__file__).parent / "cases"
library = cases / "loaded_arcs_typ.lib"

# the bench figures, in ps, that the case library holds; each clear is taken at both clock levels
matching = {
    "q_rising_rise": (400, 600), "q_rising_fall": (500, 700), "q_falling_rise": (550, 750), "q_falling_fall": (450, 650),
    "q_clear_low": (420, 620), "q_clear_high": (420, 620),
    "qn_rising_rise": (520, 720), "qn_rising_fall": (430, 630), "qn_falling_rise": (400, 600),
    "qn_falling_fall": (560, 760), "qn_clear_low": (30, 600), "qn_clear_high": (30, 600),
}


def log_text(changes=None):
    lines = ["Circuit: DET2 flip-flop outputs with both Q and Q_N loaded"]
    for name, (light, heavy) in (matching | (changes or {})).items():
        lines += [f"{name}_23p4f_ps = {light}", f"{name}_108f_ps = {heavy}"]
    return "\n".join(lines) + "\n"


class LoadedArcs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, text=None, lib=library):
        log = self.path / "run.log"
        log.write_text(log_text() if text is None else text)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = loaded_arcs.main(["--lib", str(lib), "--log", str(log)])
        self.output, self.errors = output.getvalue(), errors.getvalue()
        return code

    def misses(self):
        found = re.findall(r"^misses = (\d+)$", self.output, re.M)
        self.assertEqual(len(found), 1, self.output)
        return int(found[0])

    def test_equal_passes(self):
        self.assertEqual(self.run_bench(), 0)
        self.assertEqual(self.misses(), 0)

    def test_q_arcs_late_as_when_q_n_drives_q(self):
        late = {name: (light * 1.2, heavy * 1.6) for name, (light, heavy) in matching.items() if name.startswith("q_")}
        self.assertEqual(self.run_bench(log_text(late)), 0)
        self.assertEqual(self.misses(), 10)

    def test_five_percent_both_sides(self):
        # the Liberty's 500 ps against a bench 5 % either side of it, where 5 % is wider than 2 ps
        for bench, misses in ((476.4, 0), (476.0, 1), (526.0, 0), (526.5, 1)):
            with self.subTest(bench=bench):
                self.run_bench(log_text({"q_rising_fall": (bench, 700)}))
                self.assertEqual(self.misses(), misses)

    def test_two_picoseconds_both_sides(self):
        # the Liberty's 30 ps, where 2 ps is wider than 5 %
        for bench, misses in ((28.1, 0), (27.9, 1), (31.9, 0), (32.1, 1)):
            with self.subTest(bench=bench):
                self.run_bench(log_text({"qn_clear_low": (bench, 600), "qn_clear_high": (bench, 600)}))
                self.assertEqual(self.misses(), misses)

    def test_slower_clear_side_is_compared_in_either_order(self):
        for low, high in ((420, 300), (300, 420)):
            with self.subTest(low=low, high=high):
                self.run_bench(log_text({"q_clear_low": (low, 620), "q_clear_high": (high, 620)}))
                self.assertEqual(self.misses(), 0)
        for low, high in ((420, 480), (480, 420)):
            with self.subTest(low=low, high=high):
                self.run_bench(log_text({"q_clear_low": (low, 620), "q_clear_high": (high, 620)}))
                self.assertEqual(self.misses(), 1)

    def test_swapped_edges_miss(self):
        self.run_bench(log_text({"q_rising_rise": (500, 600), "q_rising_fall": (400, 700)}))
        self.assertEqual(self.misses(), 2)

    def test_swapped_loads_miss(self):
        self.run_bench(log_text({"q_falling_rise": (750, 550)}))
        self.assertEqual(self.misses(), 2)

    def test_missing_figure_fails(self):
        text = log_text().replace("qn_falling_fall_108f_ps = 760\n", "")
        self.assertEqual(self.run_bench(text), 2)
        self.assertIn("qn_falling_fall_108f_ps", self.errors)

    def test_garbled_figures_fail(self):
        for value in ("abc", "nan", "-400", "0"):
            with self.subTest(value=value):
                text = log_text().replace("q_rising_rise_23p4f_ps = 400\n", f"q_rising_rise_23p4f_ps = {value}\n")
                self.assertEqual(self.run_bench(text), 2)

    def test_figure_printed_twice_fails(self):
        self.assertEqual(self.run_bench(log_text() + "q_rising_rise_23p4f_ps = 400\n"), 2)

    def test_missing_log_fails(self):
        code = loaded_arcs.main(["--lib", str(library), "--log", str(self.path / "absent.log")])
        self.assertEqual(code, 2)

    def test_missing_library_fails(self):
        self.assertEqual(self.run_bench(lib=self.path / "absent.lib"), 2)

    def test_library_without_an_arc_fails(self):
        text = library.read_text().replace("timing_type : preset;", "timing_type : clear;")
        lib = self.path / "case.lib"
        lib.write_text(text)
        self.assertEqual(self.run_bench(lib=lib), 2)
        self.assertIn("preset", self.errors)

    def test_library_off_the_bench_load_fails(self):
        lib = self.path / "case.lib"
        lib.write_text(library.read_text().replace('index_2 ("0.0234, 0.108");', 'index_2 ("0.0234, 0.18");'))
        self.assertEqual(self.run_bench(lib=lib), 2)
        self.assertIn("0.108", self.errors)

    def test_unset_environment_fails(self):
        with unittest.mock.patch.dict("os.environ", {}, clear=True):
            self.assertEqual(loaded_arcs.main([]), 2)


if __name__ == "__main__":
    unittest.main()
