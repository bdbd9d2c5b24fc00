import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

from ducat import blockcheck, blocksim, liberty
from ducat.blocksim import BlockSimError

root = pathlib.Path(__file__).parent.parent
cases = pathlib.Path(__file__).parent / "cases"
bench, netlist = root / "block" / "ducat_hitcounter_tb.v", root / "block" / "ducat_hitcounter.v"
models = sorted((root / "verilog").glob("ducat_*.v"))
pdk_root = os.environ.get("PDK_ROOT", "")

NAMES = ["after reset", "hit shorter than an edge interval", "hit of one edge interval", "hit of ten edge intervals",
         "pairs of hits 19 ns apart at 100 phases", "reset with the latch set, before the first stage",
         "reset with the latch set, after the first stage", "hit after the resets", "reset during a 50 ns hit"]
pending = root / "signoff" / "pending"


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def simulate(self, patch=None):
        block = netlist
        if patch:
            copy = self.folder / "copy"
            (copy / "block").mkdir(parents=True)
            shutil.copy(netlist, copy / "block")
            subprocess.run(["patch", "-s", "-p1", "-i", str(cases / patch)], cwd=copy, check=True)
            block = copy / "block" / netlist.name
        return blocksim.judge(blocksim.run(bench, block, models, self.folder / "run", pdk_root))


class Bench(Folder):
    def test_every_case(self):
        # every case passes but the listed misses of the pending list, which fail
        found = self.simulate()
        self.assertEqual(list(found), NAMES)
        misses = blocksim.listed_misses(pending)
        for name, (count, expected, passed) in found.items():
            with self.subTest(case=name):
                self.assertEqual(passed, blocksim.key(name) not in misses, f"count {count}, expected {expected}")
        failed, missed = blocksim.verdict(found, misses)
        self.assertEqual((failed, missed), ([], ["reset during a 50 ns hit"]))

    def test_reset_dominant_latch_counts_a_long_hit_again(self):
        found = self.simulate("block_reset_dominant_latch.patch")
        count, expected, passed = found["hit of ten edge intervals"]
        self.assertFalse(passed)
        self.assertGreater(count, expected)

    def test_latch_without_block_reset_counts_after_reset(self):
        found = self.simulate("block_latch_without_reset.patch")
        for name in ("reset with the latch set, before the first stage", "reset with the latch set, after the first stage"):
            with self.subTest(case=name):
                count, expected, passed = found[name]
                self.assertEqual((count, expected, passed), (1, 0, False))

    def test_kit_cells_of_the_netlist(self):
        self.assertEqual(blocksim.kit_cells(netlist),
                         ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2b_1", "sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_dfrbp_1"])

    def test_kit_models_lose_their_specify_blocks(self):
        text = blocksim.kit_models(["sg13g2_dfrbp_1"], pdk_root)
        self.assertNotRegex(text.split("\n", 2)[2], r"\bspecify\b")
        for pin in ("D", "CLK", "RESET_B"):
            self.assertIn(f"assign delayed_{pin} = {pin};", text)

    def test_missing_kit_cell_fails(self):
        with self.assertRaisesRegex(BlockSimError, "no module sg13g2_nocell_1"):
            blocksim.kit_models(["sg13g2_nocell_1"], pdk_root)

    def test_missing_kit_fails(self):
        with self.assertRaisesRegex(BlockSimError, "no such file, the kit's Verilog models"):
            blocksim.kit_models(["sg13g2_inv_1"], self.folder / "nokit")

    def test_missing_model_fails(self):
        with self.assertRaisesRegex(BlockSimError, "no such file"):
            blocksim.run(bench, netlist, [self.folder / "ducat_nocell_1.v"], self.folder / "run", pdk_root)

    def test_unknown_cell_fails_to_compile(self):
        with self.assertRaisesRegex(BlockSimError, "iverilog failed"):
            blocksim.run(bench, netlist, models[1:], self.folder / "run", pdk_root)


class Misses(Folder):
    cases = {"a b": (1, 1, True), "c, d": (None, 2, False)}

    def pending(self, text):
        path = self.folder / "pending"
        path.write_text(text)
        return blocksim.listed_misses(path)

    def test_listed_miss_does_not_fail(self):
        misses = self.pending("cell:x   not built\ntestbench:c_d   the reason\n")
        self.assertEqual(misses, {"testbench:c_d": "the reason"})
        self.assertEqual(blocksim.verdict(self.cases, misses), ([], ["c, d"]))

    def test_unlisted_failure_fails(self):
        self.assertEqual(blocksim.verdict(self.cases, self.pending("cell:x   not built\n")), (["c, d"], []))

    def test_listed_miss_that_passes_fails(self):
        with self.assertRaisesRegex(BlockSimError, "passes: remove the pending row testbench:a_b"):
            blocksim.verdict(self.cases, self.pending("testbench:a_b   the reason\ntestbench:c_d   the reason\n"))

    def test_listed_miss_of_no_case_fails(self):
        with self.assertRaisesRegex(BlockSimError, "names no case"):
            blocksim.verdict(self.cases, self.pending("testbench:e   the reason\n"))

    def test_row_without_reason_fails(self):
        with self.assertRaisesRegex(BlockSimError, "gives no reason"):
            self.pending("testbench:c_d\n")

    def test_missing_pending_list_fails(self):
        with self.assertRaisesRegex(BlockSimError, "no such file, the pending list"):
            blocksim.listed_misses(self.folder / "nopending")


class Judge(unittest.TestCase):
    good = "case a: count 1, expected 1, PASS\ncase b: count x, expected 2, FAIL\ncases 2, failed 1\n" \
           "block/ducat_hitcounter_tb.v:121: $finish called at 935500 (1ps)\n"

    def test_reads_each_case(self):
        self.assertEqual(blocksim.judge(self.good), {"a": (1, 1, True), "b": (None, 2, False)})

    def test_missing_summary_fails(self):
        with self.assertRaisesRegex(BlockSimError, "no summary"):
            blocksim.judge("case a: count 1, expected 1, PASS\n")

    def test_summary_that_disagrees_fails(self):
        for summary in ("cases 3, failed 1", "cases 2, failed 0", "cases 2, failed 2"):
            with self.subTest(summary=summary), self.assertRaisesRegex(BlockSimError, "summary says"):
                blocksim.judge(self.good.replace("cases 2, failed 1", summary))

    def test_no_cases_fails(self):
        with self.assertRaisesRegex(BlockSimError, "summary says 0 cases"):
            blocksim.judge("cases 0, failed 0\n")

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(BlockSimError, "an unread line"):
            blocksim.judge(self.good.replace("case a: count 1,", "case a count 1,"))

    def test_pass_with_a_wrong_count_fails(self):
        with self.assertRaisesRegex(BlockSimError, "passed with a count of 2 against 1"):
            blocksim.judge(self.good.replace("count 1, expected 1", "count 2, expected 1"))

    def test_case_twice_fails(self):
        with self.assertRaisesRegex(BlockSimError, "twice"):
            blocksim.judge("case a: count 1, expected 1, PASS\n" + self.good)


def ports(cell):
    """The port order of a cell's subcircuit: the project's schematic netlist, or the kit's SPICE."""
    path = root / "netlists" / f"{cell}.spice"
    if not cell.startswith("ducat_"):
        path = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", path.read_text(), re.M | re.I)
    if match is None:
        raise AssertionError(f"{path} has no subcircuit {cell}")
    return match.group(1).split()


class ClockLoad(unittest.TestCase):
    """The clkbuf bench's load against the block netlist and the typical Liberty."""

    def test_clock_pins_as_instances(self):
        # every cell whose CLK is on the block's clock_root net stands in the bench on clk_root, with its data and
        # toggle pins low and its reset released
        _, instances = blockcheck.read(netlist)
        clocked = sorted(cell for cell, pins in instances.values() if pins.get("CLK") == "clk_root")
        loads = []
        for line in (root / "benches" / "clkbuf.sp").read_text().splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x") or "clk_root" not in words[1:-1]:
                continue
            cell = words[-1]
            nets = dict(zip(ports(cell), words[1:-1]))
            if cell == "ducat_clkbuf_4":
                self.assertEqual(nets["X"], "clk_root")
                continue
            with self.subTest(instance=words[0]):
                self.assertEqual(nets["CLK"], "clk_root")
                self.assertEqual(nets.get("T", nets.get("D")), "LOW")
                self.assertEqual(nets["RESET_B"], "VDD")
            loads.append(cell)
        self.assertEqual(sorted(loads), clocked)

    def test_pins_and_capacitance(self):
        text = (root / "benches" / "clkbuf.sp").read_text()
        values = dict(re.findall(r"(\w+)=(\S+)", next(line for line in text.splitlines() if line.startswith(".param"))))
        _, instances = blockcheck.read(netlist)
        clocked = [cell for cell, pins in instances.values() if pins.get("CLK") == "clk_root"]
        det = [cell for cell in clocked if cell in ("ducat_det2r_1", "ducat_dettog_1")]
        self.assertEqual(int(values["det_pins"]), len(det))
        self.assertEqual(len(clocked) - len(det), 1, "one clock pin besides the DET cells, the read strobe's")
        library = liberty.read(root / "lib" / "ducat_typ_1p20V_27C.lib")
        for name in sorted(set(det)):
            pin = next(pin for pin in liberty.cell(library, name).each("pin") if pin.name == "CLK")
            with self.subTest(cell=name):
                self.assertAlmostEqual(float(values["det_cap"].rstrip("f")) * 1e-3, float(pin.get("capacitance")), delta=0.005e-3)


class Names(unittest.TestCase):
    def test_no_two_nets_differ_in_case_alone(self):
        # SPICE and the LVS of the routed block read names without case
        text = re.sub(r"//[^\n]*", "", netlist.read_text())
        names = set()
        for declaration in re.findall(r"^\s*(?:input|output|inout|wire)\b(?:\s*\[[^]]*\])?([^;]*);", text, re.M):
            names.update(name.strip() for name in declaration.split(",") if name.strip())
        self.assertIn("CLK", names)
        folded = {}
        for name in sorted(names):
            self.assertNotIn(name.lower(), folded, f"{name} and {folded.get(name.lower())}")
            folded[name.lower()] = name


if __name__ == "__main__":
    unittest.main()
