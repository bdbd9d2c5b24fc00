import pathlib
import tempfile
import unittest

from ducat import access

cases = pathlib.Path(__file__).parent / "cases"


class DesignTest(unittest.TestCase):
    def test_every_offset_in_both_orientations(self):
        verilog, places, die = access.design([cases / "access_blocked_pin.lef"], ["ducat_det2r_1"])
        self.assertEqual(len(places), 2 * access.OFFSETS)
        self.assertEqual({orient for *_, orient in places}, {"R0", "MX"})
        self.assertEqual(len({round(x % 0.42, 3) for _, x, _, _ in places}), access.OFFSETS)
        for pin in ("CLK", "D", "RESET_B", "Q", "Q_N"):
            self.assertIn(f".{pin}(u_0_0_0_{pin})", verilog)

    def test_cell_without_a_lef_fails(self):
        with self.assertRaisesRegex(access.AccessError, "no LEF given holds ducat_nocell_1"):
            access.design([cases / "access_blocked_pin.lef"], ["ducat_nocell_1"])

    def test_missing_lef_fails(self):
        with self.assertRaises(OSError):
            access.design([cases / "no_such.lef"], ["ducat_det2r_1"])


class RouterTest(unittest.TestCase):
    def test_pin_under_metal2_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(access.AccessError, r"no access point for u_0_0_0/D\b"):
                access.check([cases / "access_blocked_pin.lef"], ["ducat_det2r_1"], folder)


if __name__ == "__main__":
    unittest.main()
