import math
import pathlib
import re
import subprocess
import tempfile
import unittest

here = pathlib.Path(__file__).parent
deck = here.parent / "benches" / "dettog_rate.sp"
standin = here / "cases" / "dettog_rate_standin.spice"


def passes(period, rise, fall, edges=11, lag=50e-12):
    """The bench's criterion on the stand-in, worked out edge by edge from its exponentials."""
    half = period / 2
    level, target = 0.0, 0.0
    for edge in range(edges):
        level = target + (level - target) * math.exp(-lag / (rise if target else fall))
        target = 1.0 - target
        level = target + (level - target) * math.exp(-(half - lag) / (rise if target else fall))
        if abs(level - target) > 0.1:
            return False
    return True


def limit_mhz(rise, fall):
    low, high = 2 * 50e-12, 10e-9
    for _ in range(60):
        middle = 0.5 * (low + high)
        if passes(middle, rise, fall):
            high = middle
        else:
            low = middle
    return 1e-6 / high


def run(rise, fall=None, cell=None, late=None):
    """(exit status, log, {figure: value}) of the toggle-rate bench on the stand-in, or on the cell text given; late
    is (rise, fall) of the bit whose first edge falls, by default those of the other."""
    fall = rise if fall is None else fall
    late_rise, late_fall = (rise, fall) if late is None else late
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "cell.spice").write_text(standin.read_text() if cell is None else cell)
        title, rest = deck.read_text().split("\n", 1)
        (folder / "dettog_rate.sp").write_text(f"{title}\n.param vdd=1.2 tau_rise={rise!r} tau_fall={fall!r} tau_late_rise={late_rise!r} "
                                                      f"tau_late_fall={late_fall!r}\n.include cell.spice\n{rest}")
        result = subprocess.run(["ngspice", "-b", "dettog_rate.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    figures = {}
    for key, value in re.findall(r"^(max_\w+) = (\S+)$", log, re.M):
        if key in figures:
            raise AssertionError(f"the bench printed {key} twice")
        figures[key] = float(value)
    return result.returncode, log, figures


class ToggleBench(unittest.TestCase):
    def assert_limit(self, rise, fall=None):
        status, log, figures = run(rise, fall)
        self.assertEqual(status, 0, log)
        # twelve halvings of the 3.67 ns bracket leave under 1 ps of period
        self.assertAlmostEqual(figures["max_clock_mhz"] / limit_mhz(rise, rise if fall is None else fall), 1, delta=0.005)
        self.assertAlmostEqual(figures["max_count_rate_mhz"], 2 * figures["max_clock_mhz"], delta=0.01)

    def assert_refused(self, tau, message, cell=None):
        status, log, figures = run(tau, cell=cell)
        self.assertNotEqual(status, 0, log)
        self.assertEqual(figures, {})
        self.assertIn(message, log)

    def test_known_lag(self):
        self.assert_limit(100e-12)

    def test_slower_edge_in_both_orders(self):
        # the first edge rises from the low rail and each later one starts short of its rail
        self.assertNotAlmostEqual(limit_mhz(100e-12, 60e-12), limit_mhz(60e-12, 100e-12), delta=1)
        self.assert_limit(100e-12, 60e-12)
        self.assert_limit(60e-12, 100e-12)

    def test_slower_arcs_of_the_bit_whose_first_edge_falls(self):
        # Q rising after a falling edge and falling after a rising edge are only seen by the second bit
        for late in ((100e-12, 100e-12), (60e-12, 60e-12)):
            status, log, figures = run(80e-12, 80e-12, late=late)
            self.assertEqual(status, 0, log)
            expected = min(limit_mhz(80e-12, 80e-12), limit_mhz(*late))
            with self.subTest(late=late):
                self.assertAlmostEqual(figures["max_clock_mhz"] / expected, 1, delta=0.005)
        self.assertNotAlmostEqual(limit_mhz(100e-12, 100e-12), limit_mhz(80e-12, 80e-12), delta=1)

    def test_slow_end_of_the_bracket(self):
        # 847 ps puts the limit at the 4 ns end
        self.assert_limit(840e-12)
        self.assert_refused(855e-12, "Q misses an edge at the 4 ns end of the bracket")

    def test_fast_end_of_the_bracket(self):
        # 49.9 ps puts the limit at the 0.33 ns end
        self.assert_limit(51e-12)
        self.assert_refused(49e-12, "Q keeps toggling at the 0.33 ns end of the bracket")

    def test_stuck_output_fails(self):
        self.assert_refused(100e-12, "misses an edge", standin.read_text().replace("bq Q VSS v = v(lag, VSS)", "bq Q VSS v = 0"))

    def test_output_that_falls_short_of_the_rail_fails(self):
        self.assert_refused(100e-12, "misses an edge", standin.read_text().replace("bq Q VSS v = v(lag, VSS)", "bq Q VSS v = 0.85 * v(lag, VSS)"))

    def test_missing_cell_fails(self):
        self.assert_refused(100e-12, "unknown subckt", "* no cell\n")

    def test_garbled_cell_fails(self):
        self.assert_refused(100e-12, "toggle-rate bench: Q keeps toggling", standin.read_text().replace("clag lag VSS 1f", "clag lag VSS"))

    # ngspice drops a capacitor line without its value with a warning only, so the garbled cell fails through the
    # bracket and not as an error of the run
    @unittest.expectedFailure
    def test_garbled_cell_is_an_error_of_the_run(self):
        self.assert_refused(100e-12, "rror", standin.read_text().replace("clag lag VSS 1f", "clag lag VSS"))


if __name__ == "__main__":
    unittest.main()
