import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from ducat.char import corners

root = pathlib.Path(__file__).resolve().parent.parent
patch = root / "tests" / "cases" / "char_operating_point_start.patch"
limits = root / "signoff" / "ducat.limits.toml"
netlist = root / "build" / "extracted" / "ducat_det2r_1.spice"
cell = "ducat_det2r_1"
corner = "slow_1p08V_125C"
library = root / "lib" / f"ducat_{corner}.lib"


def header(folder):
    found = corners.find(corner, limits)
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n.lib {models} mos_{found.process}\n.temp {found.temp:g}\n.param vdd={found.vdd:g}\n")
    return path


def characterise(folder, patched):
    """The bench's points of the cell searched by a copy of the characteriser, written into a copy of the library."""
    copy = folder / "copy"
    shutil.copytree(root / "ducat", copy / "ducat", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
        if applied.returncode != 0:
            return applied
    lib = folder / "case.lib"
    run = subprocess.run([sys.executable, str(root / "tests" / "bench_points.py"), "--root", str(copy), "--cell", cell,
                          "--corner", corner, "--limits", str(limits), "--netlist", str(netlist), "--lib", str(library),
                          "--out", str(lib), "--runs", str(folder / "runs"), "--jobs", "2"],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not lib.is_file():
        return run
    variables = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist),
                     SIGNOFF_DIR=str(folder / "bench"))
    return subprocess.run([sys.executable, "-m", "ducat.constraint_deck", "--lib", str(lib), "--part", "det2r"], cwd=root,
                          env=variables, capture_output=True, text=True)


def misses(run):
    found = re.findall(r"^crosscheck_misses = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise AssertionError(f"the run exited with {run.returncode} and printed {found}:\n{run.stdout}{run.stderr}")
    return float(found[0])


class OperatingPointStart(unittest.TestCase):
    """The constraints bench at slow 1.08 V 125 C against the bench's points of ducat_det2r_1, searched on the current
    netlist by a copy of the characteriser with the operating-point start put back, and by an unchanged copy."""

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.work.name)
        for name in ("start", "clocked"):
            (folder / name).mkdir()
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(characterise, folder / name, name == "start") for name in ("start", "clocked")}
            cls.runs = {name: future.result() for name, future in futures.items()}

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def test_patch_is_marked_as_a_test_bug(self):
        self.assertTrue(patch.read_text().startswith("This is a deliberate test bug."))

    def test_operating_point_start_is_caught(self):
        run = self.runs["start"]
        self.assertGreater(misses(run), 0, run.stdout)
        self.assertRegex(run.stdout, r"(?m)^miss: ducat_det2r_1 at .*: setup_rising_rise fails at its value plus 2 ps$")

    def test_clocked_start_passes(self):
        self.assertEqual(misses(self.runs["clocked"]), 0, self.runs["clocked"].stdout)


if __name__ == "__main__":
    unittest.main()
