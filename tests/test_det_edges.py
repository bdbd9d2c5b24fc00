import os
import pathlib
import unittest

from ducat import cells, liberty
from ducat.liberty import LibertyError

here = pathlib.Path(__file__).parent
root = here.parent
cases = here / "cases" / "det_cases.lib"
check_cases = here / "cases" / "det_checks.lib"
kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"

# every corner's committed Liberty, and the ones that make builds when they are there
corners = ["typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C", "slow_1p08V_150C"]
committed = [root / "lib" / f"ducat_{corner}.lib" for corner in corners]
built = [root / "build" / "lib" / f"ducat_{corner}.lib" for corner in corners]

both = [("CLK", "rising"), ("CLK", "falling")]


def project_libraries():
    # the committed files must be there, so a missing one fails
    return {path: liberty.read(path) for path in committed + [path for path in built if path.is_file()]}


def dual_edge(group):
    flop = liberty.flip_flop(group)
    return flop is not None and bool(flop.clocked_on_also)


class ProjectTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.libraries = project_libraries()

    def test_every_flip_flop_has_its_edges(self):
        for path, library in self.libraries.items():
            with self.subTest(path=str(path)):
                for group in library.each("cell"):
                    edges = liberty.check_edges(group)
                    if dual_edge(group):
                        self.assertEqual(sorted(edges), sorted(both), group.name)

    def test_every_flip_flop_has_its_checks(self):
        for path, library in self.libraries.items():
            with self.subTest(path=str(path)):
                for name in liberty.check_every_edge(library):
                    group = liberty.cell(library, name)
                    if dual_edge(group):
                        kinds = {(check.pin, check.kind) for check in liberty.check_constraints(group)}
                        # D of a flip-flop, T of the toggle bit
                        data = liberty.data_pins(group, liberty.flip_flop(group))
                        self.assertEqual(len(data), 1, name)
                        wanted = {(data[0], f"{kind}_{edge}") for kind in ("setup", "hold") for edge in ("rising", "falling")}
                        self.assertTrue(wanted <= kinds, name)

    def test_dual_edge_as_the_cell_states(self):
        # a DUCAT cell whose metadata captures on both edges must be written with clocked_on_also, and the reverse
        for path, library in self.libraries.items():
            for group in library.each("cell"):
                if group.name not in cells.NAMES:
                    continue
                with self.subTest(path=str(path), cell=group.name):
                    flop = cells.load(group.name).flop
                    self.assertEqual(dual_edge(group), flop is not None and bool(flop.clocked_on_also))

    def test_every_corner_is_read(self):
        self.assertTrue(set(committed) <= set(self.libraries))

    def test_every_liberty_holds_a_dual_edge_cell(self):
        for path, library in self.libraries.items():
            with self.subTest(path=str(path)):
                self.assertTrue([group.name for group in library.each("cell") if dual_edge(group)], f"no DET cell in {path}")

    def test_slow_corner_missing_a_falling_edge_fails(self):
        text = committed[1].read_text()
        start = text.index("pin (Q_N)", text.index("cell (ducat_det2r_1)"))
        at = text.index("timing_type : falling_edge;", start)
        broken = text[:at] + "timing_type : rising_edge;" + text[at + len("timing_type : falling_edge;"):]
        with self.assertRaisesRegex(LibertyError, "captures on the falling edge of CLK, and Q_N has no falling_edge arc from CLK"):
            liberty.check_every_edge(liberty.parse(broken, "slow corner without a falling edge of Q_N"))


class CaseTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.library = liberty.read(cases)

    def check(self, name):
        return liberty.check_edges(liberty.cell(self.library, name))

    def refused(self, name, message):
        with self.assertRaisesRegex(LibertyError, message):
            self.check(name)

    def test_both_edges_to_both_outputs(self):
        self.assertEqual(self.check("det_reset"), both)

    def test_without_reset(self):
        self.assertEqual(self.check("det_plain"), both)

    def test_falling_edge_missing_for_one_output(self):
        self.refused("det_no_falling", "captures on the falling edge of CLK, and Q_N has no falling_edge arc from CLK")

    def test_rising_edge_missing(self):
        self.refused("det_no_rising", "captures on the rising edge of CLK, and Q has no rising_edge arc from CLK")

    def test_single_edge_on_the_rising_edge(self):
        self.assertEqual(self.check("set_rising"), [("CLK", "rising")])

    def test_single_edge_on_the_falling_edge(self):
        self.assertEqual(self.check("set_falling"), [("CLK", "falling")])

    def test_single_edge_with_an_arc_from_the_other_edge(self):
        self.refused("set_extra_edge", "Q has a falling_edge arc from CLK, and the cell captures only on the rising edge of CLK")

    def test_edge_arc_without_its_slew(self):
        self.refused("det_no_transition", "the falling_edge arc from CLK to Q has no fall_transition")

    def test_same_edge_twice(self):
        self.refused("det_same_edge", "clocked_on and clocked_on_also name the same edge, the rising edge of CLK")

    def test_gated_clock(self):
        self.refused("det_gated", '"CLK & EN" is not a pin or its complement')

    def test_clock_that_is_no_pin(self):
        self.refused("det_clock_not_a_pin", "the clock CK is no input pin")

    def test_output_without_function(self):
        self.refused("det_no_function", "Q_N has no function")

    def test_ff_group_without_next_state(self):
        self.refused("det_no_next_state", "the ff group has no next_state")

    def test_cell_without_ff_group(self):
        library = liberty.read(here / "cases" / "ducat_cases.lib")
        self.assertEqual(liberty.check_edges(liberty.cell(library, "case_inverter")), [])

    def test_library_stops_at_the_first_bad_cell(self):
        self.assertRaisesRegex(LibertyError, "det_no_falling", liberty.check_every_edge, self.library)

    def test_garbled_table(self):
        library = liberty.read(here / "cases" / "det_garbled.lib")
        with self.assertRaisesRegex(LibertyError, "'fast' is not a number"):
            liberty.check_edges(liberty.cell(library, "det_garbled"))

    def test_missing_liberty(self):
        with self.assertRaisesRegex(LibertyError, "no such Liberty file"):
            liberty.read(here / "cases" / "det_nokit.lib")


class CheckCaseTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.library = liberty.read(check_cases)

    def check(self, name):
        return [(check.pin, check.clock, check.kind) for check in liberty.check_constraints(liberty.cell(self.library, name))]

    def refused(self, name, message):
        with self.assertRaisesRegex(LibertyError, message):
            self.check(name)

    def test_every_check_of_both_edges(self):
        found = self.check("det_checked")
        for edge in ("rising", "falling"):
            for pin, kind in (("D", "setup"), ("D", "hold"), ("RESET_B", "recovery"), ("RESET_B", "removal")):
                self.assertIn((pin, "CLK", f"{kind}_{edge}"), found)
        self.assertEqual(len(found), 8)

    def test_each_check_missing_on_either_edge(self):
        for kind in ("setup", "hold", "recovery", "removal"):
            pin = "D" if kind in ("setup", "hold") else "RESET_B"
            for edge in ("rising", "falling"):
                with self.subTest(kind=kind, edge=edge):
                    self.refused(f"det_no_{kind}_{edge}", f"det_no_{kind}_{edge} captures on the {edge} edge of CLK, "
                                                          f"and {pin} has no {kind}_{edge} check against CLK")

    def test_setup_without_the_table_of_a_falling_input(self):
        self.refused("det_setup_without_fall", "the setup_rising check of D against CLK has no fall_constraint")

    def test_hold_without_the_table_of_a_rising_input(self):
        self.refused("det_hold_without_rise", "the hold_falling check of D against CLK has no rise_constraint")

    def test_recovery_with_the_table_of_the_assertion_alone(self):
        # RESET_B is released as it rises, so its recovery needs a rise_constraint
        self.refused("det_recovery_of_the_assertion", "the recovery_rising check of RESET_B against CLK has no rise_constraint")

    def test_single_edge_with_its_own_checks(self):
        self.assertEqual(self.check("set_checked"), [("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                                                     ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising")])

    def test_single_edge_with_checks_of_the_other_edge(self):
        self.refused("set_setup_of_the_other_edge", "D has a setup_falling check against CLK, and the cell captures only on the rising edge")

    def test_pin_of_nextstate_type_data(self):
        self.refused("det_typed_data_unchecked", "captures on the rising edge of CLK, and SD has no setup_rising check against CLK")

    def test_scan_input_of_next_state(self):
        self.refused("det_scan_no_hold_falling", "captures on the falling edge of CLK, and SD has no hold_falling check against CLK")

    def test_garbled_check(self):
        self.refused("det_garbled_setup", "'early' is not a number")

    def test_cell_without_ff_group(self):
        library = liberty.read(here / "cases" / "ducat_cases.lib")
        self.assertEqual(liberty.check_constraints(liberty.cell(library, "case_inverter")), [])

    def test_library_stops_at_the_first_cell_without_a_check(self):
        self.assertRaisesRegex(LibertyError, "det_no_setup_rising", liberty.check_every_edge, self.library)

    def test_edges_are_checked_before_the_checks(self):
        # det_no_falling of det_cases.lib lacks both an arc and its checks, and the arc is named
        self.assertRaisesRegex(LibertyError, "Q_N has no falling_edge arc", liberty.check_every_edge, liberty.read(cases))


class KitTest(unittest.TestCase):
    def test_kit_flip_flops_capture_on_the_rising_edge(self):
        found = liberty.check_every_edge(liberty.read(kit))
        self.assertIn("sg13g2_dfrbp_1", found)
        self.assertEqual(len(found), 9)
        for name, edges in found.items():
            self.assertEqual(edges, [("CLK", "rising")], name)


if __name__ == "__main__":
    unittest.main()
