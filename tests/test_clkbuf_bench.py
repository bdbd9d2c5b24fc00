import math
import pathlib
import re
import subprocess
import tempfile
import unittest

here = pathlib.Path(__file__).parent
deck = here.parent / "benches" / "clkbuf.sp"
standin = here / "cases" / "clkbuf_standin.spice"
EDGES = ("60 ps", "18.6 ps", "96.6 ps", "0.33 ns")


def mismatch(rise, fall):
    return 200 * abs(rise - fall) / (rise + fall)


# the stand-in's delay is its time constant times ln 2 and a few ps more from its smooth switch, which moves a
# mismatch by a few per cent of itself, far less than the steps between the cases
TOLERANCE = 0.5


def run(constants):
    """{figure: value} that the clock buffer bench prints on the stand-ins, each input edge's cycle with its own
    (rise, fall) time constants."""
    values = " ".join(f"rise_{k}={rise!r} fall_{k}={fall!r}" for k, (rise, fall) in enumerate(constants, 1))
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "cells.spice").write_text(standin.read_text())
        title, rest = deck.read_text().split("\n", 1)
        (folder / "clkbuf.sp").write_text(f"{title}\n.param vdd=1.2 {values}\n.include cells.spice\n{rest}")
        result = subprocess.run(["ngspice", "-b", "clkbuf.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for key, value in re.findall(r"^(\w+_pct) = (\S+)$", result.stdout, re.M):
        if key in figures:
            raise AssertionError(f"the bench printed {key} twice")
        figures[key] = float(value)
    return figures


class ClockBufferBench(unittest.TestCase):
    def test_matched_edges_give_no_mismatch(self):
        figures = run([(100e-12, 100e-12)] * 4)
        self.assertAlmostEqual(figures["delay_mismatch_pct"], 0, delta=TOLERANCE)
        self.assertAlmostEqual(figures["delay_mismatch_slow_input_pct"], 0, delta=TOLERANCE)

    def test_worst_edge_is_judged_wherever_it_lies(self):
        for worst in range(4):
            for rise, fall in ((110e-12, 100e-12), (100e-12, 110e-12)):
                with self.subTest(edge=EDGES[worst], rise=rise, fall=fall):
                    constants = [(100e-12, 100e-12)] * 4
                    constants[worst] = (rise, fall)
                    figures = run(constants)
                    self.assertAlmostEqual(figures["delay_mismatch_pct"], mismatch(rise, fall), delta=TOLERANCE)

    def test_larger_of_two_unequal_mismatches_in_either_order(self):
        small, large = (104e-12, 100e-12), (100e-12, 112e-12)
        for first, second in ((small, large), (large, small)):
            with self.subTest(first=first, second=second):
                figures = run([first, second, (100e-12, 100e-12), (100e-12, 100e-12)])
                self.assertAlmostEqual(figures["delay_mismatch_pct"], mismatch(*large), delta=TOLERANCE)

    def test_slow_input_figure_is_the_last_edge_alone(self):
        figures = run([(100e-12, 112e-12), (100e-12, 100e-12), (100e-12, 100e-12), (102e-12, 100e-12)])
        self.assertAlmostEqual(figures["delay_mismatch_slow_input_pct"], mismatch(102e-12, 100e-12), delta=TOLERANCE)
        self.assertAlmostEqual(figures["delay_mismatch_pct"], mismatch(100e-12, 112e-12), delta=TOLERANCE)

    def test_output_that_never_settles_prints_no_mismatch(self):
        # a time constant far beyond the 1 ns between edges leaves X short of half the supply
        figures = run([(100e-12, 100e-12), (100e-12, 100e-12), (50e-9, 100e-12), (100e-12, 100e-12)])
        self.assertTrue(math.isnan(figures.get("delay_mismatch_pct", math.nan)) or "delay_mismatch_pct" not in figures)


if __name__ == "__main__":
    unittest.main()
