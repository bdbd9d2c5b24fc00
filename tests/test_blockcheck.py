import contextlib
import io
import pathlib
import re
import tempfile
import unittest

from ducat import blockcheck
from ducat.blockcheck import BlockCheckError

root = pathlib.Path(__file__).parent.parent
netlist = root / "block" / "ducat_hitcounter.v"

# what the flow may add: a filler and an antenna diode
ADDED = """ sg13g2_decap_4 FILLER_0_12 ();
 sg13g2_antennanp ANTENNA_1 (.A(clk_root));
"""


def routed(text):
    """The netlist as the flow writes it: no comments, one connection a line, and the flow's own cells."""
    text = re.sub(r"//[^\n]*", "", text)
    text = text.replace(", .", ",\n    .")
    return text.replace("endmodule", ADDED + "endmodule")


class Check(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        self.text = netlist.read_text()

    def write(self, text, name="6_final.v"):
        path = self.folder / name
        path.write_text(text)
        return path

    def compare(self, text):
        return blockcheck.compare(netlist, self.write(text))

    def test_structural_netlist(self):
        module, found = blockcheck.read(netlist)
        self.assertEqual(module, "ducat_hitcounter")
        self.assertEqual(len(found), 28)
        self.assertEqual(found["clock_root"], ("ducat_clkbuf_4", {"A": "CLK", "X": "clk_root"}))
        self.assertEqual(found["column7"], ("ducat_coldrv_4", {"A": "q[7]", "OE": "oe", "Z": "DOUT[7]"}))

    def test_all_present_passes(self):
        result = self.compare(routed(self.text))
        self.assertTrue(result.passed)
        self.assertEqual((result.missing, result.changed, result.rewired, result.foreign), ([], [], [], {}))
        self.assertEqual(result.added, {"FILLER_0_12": "sg13g2_decap_4", "ANTENNA_1": "sg13g2_antennanp"})

    def test_added_buffer_fails(self):
        text = routed(self.text).replace("endmodule", " sg13g2_buf_1 hold1 (.A(t[1]),\n    .X(net1));\nendmodule")
        result = self.compare(text)
        self.assertFalse(result.passed)
        self.assertEqual(result.foreign, {"hold1": "sg13g2_buf_1"})

    def test_buffer_below_the_clock_root_fails(self):
        # a clock tree buffer between clk_root and the counter's clock pins
        text = routed(self.text)
        text = text.replace("ducat_dettog_1 bit0 (.CLK(clk_root)", "ducat_dettog_1 bit0 (.CLK(clknet_0)")
        text = text.replace("endmodule", " sg13g2_buf_16 clkbuf_0 (.A(clk_root),\n    .X(clknet_0));\nendmodule")
        result = self.compare(text)
        self.assertFalse(result.passed)
        self.assertEqual(result.rewired, [("bit0", "CLK", "clk_root", "clknet_0")])
        self.assertEqual(result.foreign, {"clkbuf_0": "sg13g2_buf_16"})

    def test_swapped_inputs_fail(self):
        text = routed(self.text)
        text = text.replace("bit3 (.CLK(clk_root),\n    .T(t[3])", "bit3 (.CLK(clk_root),\n    .T(t[x])")
        text = text.replace("bit4 (.CLK(clk_root),\n    .T(t[4])", "bit4 (.CLK(clk_root),\n    .T(t[3])")
        text = text.replace("t[x]", "t[4]")
        result = self.compare(text)
        self.assertFalse(result.passed)
        self.assertEqual(result.rewired, [("bit3", "T", "t[3]", "t[4]"), ("bit4", "T", "t[4]", "t[3]")])

    def test_dropped_connection_fails(self):
        result = self.compare(routed(self.text).replace(",\n    .Q_N(ovf_b)", ""))
        self.assertFalse(result.passed)
        self.assertEqual(result.rewired, [("overflow_flag", "Q_N", "ovf_b", None)])

    def test_garbled_connection_fails(self):
        with self.assertRaisesRegex(BlockCheckError, "cannot read the connection"):
            self.compare(routed(self.text).replace(".Q_N(ovf_b)", "Q_N(ovf_b)"))

    def test_one_missing_fails(self):
        text = re.sub(r"^\s*ducat_dettog_1 bit3 .*\n", "", self.text, flags=re.M)
        result = self.compare(routed(text))
        self.assertFalse(result.passed)
        self.assertEqual(result.missing, ["bit3"])

    def test_missing_clock_root_fails(self):
        text = re.sub(r"^\s*ducat_clkbuf_4 clock_root .*\n", "", self.text, flags=re.M)
        result = self.compare(routed(text))
        self.assertFalse(result.passed)
        self.assertEqual(result.missing, ["clock_root"])

    def test_renamed_instance_fails(self):
        result = self.compare(routed(self.text.replace(" sync_stage2 (", " sync_stage2_1 (")))
        self.assertFalse(result.passed)
        self.assertEqual(result.missing, ["sync_stage2"])
        self.assertEqual(result.added["sync_stage2_1"], "ducat_det2r_1")

    def test_resized_instance_fails(self):
        result = self.compare(routed(self.text.replace("sg13g2_nand2_1 hit_latch_set", "sg13g2_nand2_2 hit_latch_set")))
        self.assertFalse(result.passed)
        self.assertEqual(result.changed, [("hit_latch_set", "sg13g2_nand2_1", "sg13g2_nand2_2")])

    def test_escaped_names_match(self):
        result = self.compare(routed(self.text.replace(" column0 (", " \\column0  (")))
        self.assertTrue(result.passed)

    def test_missing_routed_netlist_fails(self):
        with self.assertRaisesRegex(BlockCheckError, "No such file"):
            blockcheck.compare(netlist, self.folder / "6_final.v")

    def test_truncated_routed_netlist_fails(self):
        text = routed(self.text)
        with self.assertRaisesRegex(BlockCheckError, "no module"):
            self.compare(text[:len(text) // 2])

    def test_garbled_statement_fails(self):
        text = routed(self.text).replace("ducat_dettog_1 bit5 (", "ducat_dettog_1 bit5 ((")
        with self.assertRaisesRegex(BlockCheckError, "cannot read 'ducat_dettog_1 bit5"):
            self.compare(text)

    def test_binary_routed_netlist_fails(self):
        path = self.folder / "6_final.v"
        path.write_bytes(bytes(range(256)) * 4)
        with self.assertRaises(BlockCheckError):
            blockcheck.compare(netlist, path)

    def test_other_module_fails(self):
        with self.assertRaisesRegex(BlockCheckError, "no module ducat_hitcounter"):
            self.compare(routed(self.text).replace("module ducat_hitcounter", "module other"))

    def test_empty_module_fails(self):
        with self.assertRaisesRegex(BlockCheckError, "has no instances"):
            self.compare("module ducat_hitcounter (CLK);\n input CLK;\nendmodule\n")

    def test_command_line(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            passed = blockcheck.main(["--netlist", str(netlist), "--routed", str(self.write(routed(self.text)))])
        self.assertEqual(passed, 0)
        self.assertIn("28 of 28 instances", output.getvalue())
        self.assertIn("added by the flow: 1 sg13g2_antennanp, 1 sg13g2_decap_4", output.getvalue())

        text = re.sub(r"^\s*ducat_coldrv_4 column4 .*\n", "", self.text, flags=re.M)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            failed = blockcheck.main(["--netlist", str(netlist), "--routed", str(self.write(routed(text)))])
        self.assertEqual(failed, 1)
        self.assertIn("FAIL  column4 (ducat_coldrv_4) is not in the routed netlist", output.getvalue())

    def test_command_line_without_routed_netlist(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            failed = blockcheck.main(["--netlist", str(netlist), "--routed", str(self.folder / "none.v")])
        self.assertEqual(failed, 1)
        self.assertIn("block check:", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
