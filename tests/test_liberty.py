import os
import pathlib
import re
import unittest

from ducat import cells, liberty
from ducat.liberty import LibertyError

here = pathlib.Path(__file__).parent
kit = here / "fixtures" / "sg13g2_stdcell_typ_1p20V_25C.lib"
cases = here / "cases"
kit_folder = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
project = here.parent / "lib"


def tables(group):
    found = [group] if "values" in group.complex else []
    for child in group.groups:
        found += tables(child)
    return found


class ReadTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.library = liberty.read(kit)

    def test_header(self):
        self.assertEqual(self.library.name, "sg13g2_stdcell_typ_1p20V_25C")
        self.assertEqual(self.library.get("time_unit"), "1ns")
        self.assertEqual(self.library.get("nom_voltage"), "1.2")
        self.assertEqual(self.library.complex["capacitive_load_unit"], [["1", "pf"]])
        self.assertEqual(liberty.unit(self.library, "time_unit"), 1e-9)
        self.assertEqual(liberty.unit(self.library, "capacitive_load_unit"), 1e-12)
        self.assertEqual(liberty.unit(self.library, "leakage_power_unit"), 1e-12)

    def test_cells_and_pins(self):
        names = [cell.name for cell in self.library.each("cell")]
        self.assertEqual(names, ["sg13g2_buf_4", "sg13g2_ebufn_4"])
        pins = liberty.pins(liberty.cell(self.library, "sg13g2_ebufn_4"))
        self.assertEqual(list(pins), ["Z", "A", "TE_B"])
        self.assertEqual(pins["Z"].get("three_state"), "TE_B")
        self.assertEqual(pins["A"].get("capacitance"), "0.00295943")
        self.assertEqual(pins["A"].complex["rise_capacitance_range"], [["0.00274173", "0.00321924"]])

    def test_table_as_floats(self):
        timing = liberty.pins(liberty.cell(self.library, "sg13g2_buf_4"))["X"].each("timing")[0]
        table = liberty.table(timing.each("cell_rise")[0])
        self.assertEqual(table.variables, ["input_net_transition", "total_output_net_capacitance"])
        self.assertEqual(table.indices[1], [0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2])
        self.assertEqual(len(table.values), 7)
        self.assertEqual(table.values[1][0], 0.112562)
        self.assertEqual(table.values[6][6], 1.3752)

    def test_one_dimensional_table_takes_its_template(self):
        pin = liberty.pins(liberty.cell(self.library, "sg13g2_ebufn_4"))["A"]
        table = liberty.table(pin.each("internal_power")[0].each("rise_power")[0])
        self.assertEqual(table.variables, ["input_transition_time"])
        self.assertEqual(len(table.values[0]), 7)
        self.assertAlmostEqual(table.at(), 0.00575396)

    def test_missing_cell(self):
        with self.assertRaisesRegex(LibertyError, "no cell sg13g2_inv_1"):
            liberty.cell(self.library, "sg13g2_inv_1")


class KitTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.paths = sorted(kit_folder.glob("*.lib"))
        cls.libraries = {path: liberty.read(path) for path in cls.paths}

    def test_six_corners(self):
        self.assertEqual(len(self.paths), 6, f"{kit_folder} should hold the kit's six Liberty files")

    def test_names_and_units(self):
        for path, library in self.libraries.items():
            with self.subTest(path.name):
                self.assertEqual(library.name, path.stem)
                self.assertEqual(liberty.unit(library, "time_unit"), 1e-9)
                self.assertEqual(liberty.unit(library, "capacitive_load_unit"), 1e-12)
                self.assertIn("sg13g2_ebufn_4", [cell.name for cell in library.each("cell")])

    def test_every_table_reads(self):
        for path, library in self.libraries.items():
            with self.subTest(path.name):
                found = tables(library)
                self.assertEqual(len(found), len(re.findall(r"^\s*values\s*\(", path.read_text(), re.MULTILINE)))
                for group in found:
                    liberty.table(group)

    def test_wire_load_names_stay_names(self):
        # names such as 0_1k look like a number with a unit, yet each names a wire_load group
        for path, library in self.libraries.items():
            with self.subTest(path.name):
                selection = library.each("wire_load_selection")[0]
                names = [name for _, _, name in selection.complex["wire_load_from_area"]]
                self.assertEqual(names[:3], ["0_1k", "0_5k", "1k"])
                for name in names:
                    self.assertIsNotNone(library.find("wire_load", name), name)

    def test_string_continued_over_lines(self):
        for path, library in self.libraries.items():
            with self.subTest(path.name):
                rows = liberty.cell(library, "sg13g2_lgcp_1").each("statetable")[0].get("table").split(",")
                self.assertEqual([" ".join(row.split()) for row in rows], ["L L : - : L", "L H : - : H", "H - : - : N"])


class ProjectTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.paths = sorted(project.glob("ducat_*.lib"))
        cls.libraries = {path: liberty.read(path) for path in cls.paths}

    def test_four_corners(self):
        self.assertEqual(len(self.paths), 4)

    def test_corner_named_by_the_file(self):
        for path, library in self.libraries.items():
            with self.subTest(path.name):
                self.assertEqual(library.name, path.stem)
                voltage, temperature = re.fullmatch(r"ducat_\w+?_(\d+p\d+)V_(m?\d+)C", path.stem).groups()
                self.assertEqual(float(library.get("nom_voltage")), float(voltage.replace("p", ".")))
                self.assertEqual(float(library.get("nom_temperature")), float(temperature.replace("m", "-")))

    def test_every_arc_reads(self):
        for path, library in self.libraries.items():
            with self.subTest(path.name):
                names = [cell.name for cell in library.each("cell")]
                self.assertLessEqual({"ducat_clkbuf_4", "ducat_coldrv_4"}, set(names))
                self.assertEqual([name for name in names if name not in cells.NAMES], [])
                self.assertEqual(len(tables(library)), len(re.findall(r"^\s*values\s*\(", path.read_text(), re.MULTILINE)))
                for cell in library.each("cell"):
                    found = liberty.arcs(cell)
                    self.assertTrue(found, cell.name)
                    for arc in found:
                        # a hold or removal time may be negative, a delay or slew never
                        for name in liberty.table_names[:4]:
                            if name in arc.tables:
                                self.assertGreater(arc.worst(name), 0, f"{cell.name} {arc.source} to {arc.sink} {name}")


class FlipFlopTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = liberty.cell(liberty.read(kit_folder / "sg13g2_stdcell_typ_1p20V_25C.lib"), "sg13g2_dfrbp_1")
        cls.cases = liberty.read(cases / "det_cases.lib")

    def kinds(self, group):
        return {(arc.source, arc.sink, arc.kind): arc for arc in liberty.arcs(group)}

    def test_kit_ff_group(self):
        flop = liberty.flip_flop(self.kit)
        self.assertEqual((flop.state, flop.inverse, flop.clocked_on, flop.next_state, flop.clear), ("IQ", "IQN", "CLK", "D", "!RESET_B"))
        self.assertEqual((flop.clocked_on_also, flop.preset), ("", ""))
        self.assertEqual(liberty.capture_edges(self.kit), [("CLK", "rising")])

    def test_kit_edge_clear_and_preset_arcs(self):
        found = self.kinds(self.kit)
        self.assertEqual(sorted(found[("CLK", "Q", "rising_edge")].tables),
                         ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])
        clear, preset = found[("RESET_B", "Q", "clear")], found[("RESET_B", "Q_N", "preset")]
        self.assertEqual((clear.sense, sorted(clear.tables)), ("positive_unate", ["cell_fall", "fall_transition"]))
        self.assertEqual((preset.sense, sorted(preset.tables)), ("negative_unate", ["cell_rise", "rise_transition"]))
        # the shipped table's second slew and load, 96.6 ps and 23.4 fF, are grid points
        self.assertEqual(found[("CLK", "Q", "rising_edge")].worst("cell_rise"), 0.286641)

    def test_kit_constraint_groups(self):
        found = self.kinds(self.kit)
        for key in [("CLK", "D", "setup_rising"), ("CLK", "D", "hold_rising"), ("CLK", "RESET_B", "recovery_rising"),
                    ("CLK", "RESET_B", "removal_rising"), ("CLK", "CLK", "min_pulse_width")]:
            self.assertIn(key, found)
        self.assertEqual(sorted(found[("CLK", "D", "hold_rising")].tables), ["fall_constraint", "rise_constraint"])
        self.assertLess(found[("CLK", "D", "hold_rising")].worst("rise_constraint"), 0)

    def test_both_edges_and_their_checks(self):
        found = self.kinds(liberty.cell(self.cases, "det_reset"))
        self.assertEqual(found[("CLK", "Q", "rising_edge")].worst("cell_rise"), 0.21)
        self.assertEqual(found[("CLK", "Q", "falling_edge")].worst("cell_fall"), 0.24)
        self.assertEqual(found[("CLK", "Q_N", "falling_edge")].worst("cell_rise"), 0.27)
        self.assertEqual(found[("RESET_B", "Q", "clear")].worst("cell_fall"), 0.31)
        self.assertEqual(found[("RESET_B", "Q_N", "preset")].worst("cell_rise"), 0.32)
        # constraint tables take the slew on both axes, the first entry here
        first = {key: {name: liberty.entry(tables[0]) for name, tables in arc.tables.items()}
                 for key, arc in found.items() if arc.kind in liberty.constraint_kinds}
        self.assertEqual(first[("CLK", "D", "setup_falling")], {"rise_constraint": 0.071, "fall_constraint": 0.083})
        self.assertEqual(first[("CLK", "D", "hold_falling")], {"rise_constraint": -0.013, "fall_constraint": -0.034})
        self.assertEqual(first[("CLK", "RESET_B", "recovery_rising")], {"rise_constraint": 0.081})
        self.assertEqual(first[("CLK", "RESET_B", "removal_rising")], {"rise_constraint": -0.041, "fall_constraint": -0.046})
        self.assertEqual(first[("RESET_B", "RESET_B", "min_pulse_width")], {"fall_constraint": 0.2})
        self.assertEqual(first[("CLK", "CLK", "min_pulse_width")], {"rise_constraint": 0.15, "fall_constraint": 0.16})

    def test_dual_edge_ff_group(self):
        group = liberty.cell(self.cases, "det_reset")
        self.assertEqual(liberty.flip_flop(group).clocked_on_also, "!CLK")
        self.assertEqual(liberty.capture_edges(group), [("CLK", "rising"), ("CLK", "falling")])
        self.assertEqual(liberty.capture_edges(liberty.cell(self.cases, "set_falling")), [("CLK", "falling")])

    def test_cell_without_ff_group(self):
        library = liberty.read(cases / "ducat_cases.lib")
        self.assertIsNone(liberty.flip_flop(liberty.cell(library, "case_inverter")))
        self.assertEqual(liberty.capture_edges(liberty.cell(library, "case_inverter")), [])

    def test_pin_edges(self):
        for text, wanted in [("CLK", ("CLK", "rising")), ("!CLK", ("CLK", "falling")), ("CLK'", ("CLK", "falling")),
                             ("(!CLK)", ("CLK", "falling")), ("!(!CLK)", ("CLK", "rising")), (" ! RESET_B ", ("RESET_B", "falling"))]:
            self.assertEqual(liberty.pin_edge(text, "test"), wanted, text)

    def test_expression_is_no_pin_edge(self):
        for text in ("CLK & EN", "(A)|(B)", "", "!"):
            with self.assertRaisesRegex(LibertyError, "is not a pin or its complement"):
                liberty.pin_edge(text, "test")


class CheckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.cases = liberty.read(cases / "det_cases.lib")
        cls.checks = liberty.read(cases / "det_checks.lib")

    def table(self, library, cell, pin, kind, name):
        for timing in liberty.pins(liberty.cell(library, cell))[pin].each("timing"):
            if timing.get("timing_type") == kind:
                return liberty.table(timing.each(name)[0])

    def test_entry_of_each_axis(self):
        # rows are the slew of D, columns that of CLK, and the table steps by 0.1 ns a row and by -0.01 ns a column
        table = self.table(self.cases, "det_reset", "D", "setup_rising", "rise_constraint")
        self.assertEqual(table.variables, ["constrained_pin_transition", "related_pin_transition"])
        self.assertEqual(liberty.entry(table), 0.061)
        self.assertAlmostEqual(liberty.entry(table, 2.5074), 0.241)
        self.assertEqual(table.values[1][0], 0.161)
        self.assertEqual(table.values[0][1], 0.051)

    def test_entry_with_the_related_pin_first(self):
        table = self.table(self.cases, "det_plain", "D", "setup_rising", "rise_constraint")
        self.assertEqual(table.variables, ["related_pin_transition", "constrained_pin_transition"])
        self.assertEqual(liberty.entry(table), 0.04)
        self.assertEqual(liberty.entry(table, 0.0966), 0.07)

    def test_entry_of_a_pulse_width(self):
        table = self.table(self.cases, "det_reset", "RESET_B", "min_pulse_width", "fall_constraint")
        self.assertEqual(liberty.entry(table), 0.2)
        self.assertEqual(liberty.entry(table, 0.51636), 0.5)

    def test_entry_of_a_scalar(self):
        self.assertEqual(liberty.entry(liberty.Table([], [], [[0.05]])), 0.05)

    def test_entry_off_the_grid_fails(self):
        table = self.table(self.checks, "det_setup_off_grid", "D", "setup_rising", "rise_constraint")
        with self.assertRaisesRegex(LibertyError, r"0\.0186 is no point of the constrained_pin_transition axis \(0\.05, 0\.51636, 2\.5074\)"):
            liberty.entry(table)
        with self.assertRaisesRegex(LibertyError, "0.1 is no point"):
            liberty.entry(self.table(self.cases, "det_reset", "D", "setup_rising", "rise_constraint"), 0.1)

    def test_entry_of_a_load_fails(self):
        with self.assertRaisesRegex(LibertyError, "the variable total_output_net_capacitance is no slew"):
            liberty.entry(liberty.Table(["input_net_transition", "total_output_net_capacitance"], [[0.0186], [0.0186]], [[1.0]]))

    def test_data_pins(self):
        for library, name, wanted in [(self.cases, "det_reset", ["D"]), (self.checks, "det_scan_no_hold_falling", ["D", "SE", "SD"]),
                                      (self.checks, "det_typed_data_unchecked", ["D", "SD"])]:
            group = liberty.cell(library, name)
            self.assertEqual(liberty.data_pins(group, liberty.flip_flop(group)), wanted, name)

    def test_releases(self):
        for name, wanted in [("det_reset", [("RESET_B", "rising")]), ("det_preset", [("SET_B", "rising")]), ("det_plain", [])]:
            group = liberty.cell(self.cases, name)
            self.assertEqual(liberty.releases(group, liberty.flip_flop(group)), wanted, name)

    def test_required_checks_of_both_edges(self):
        found = [(check.pin, check.clock, check.kind, check.tables) for check in liberty.required_checks(liberty.cell(self.cases, "det_reset"))]
        both, rise = ("rise_constraint", "fall_constraint"), ("rise_constraint",)
        self.assertEqual(found, [("D", "CLK", "setup_rising", both), ("D", "CLK", "hold_rising", both),
                                 ("RESET_B", "CLK", "recovery_rising", rise), ("RESET_B", "CLK", "removal_rising", rise),
                                 ("D", "CLK", "setup_falling", both), ("D", "CLK", "hold_falling", both),
                                 ("RESET_B", "CLK", "recovery_falling", rise), ("RESET_B", "CLK", "removal_falling", rise)])

    def test_kit_checks(self):
        group = liberty.cell(liberty.read(kit_folder / "sg13g2_stdcell_typ_1p20V_25C.lib"), "sg13g2_sdfbbp_1")
        found = [(check.pin, check.kind) for check in liberty.check_constraints(group)]
        self.assertEqual(found, [("D", "setup_rising"), ("SCD", "setup_rising"), ("SCE", "setup_rising"), ("D", "hold_rising"),
                                 ("SCD", "hold_rising"), ("SCE", "hold_rising"), ("RESET_B", "recovery_rising"),
                                 ("SET_B", "recovery_rising"), ("RESET_B", "removal_rising"), ("SET_B", "removal_rising")])


class LookupTest(unittest.TestCase):
    def setUp(self):
        self.table = liberty.Table(
            ["input_net_transition", "total_output_net_capacitance"],
            [[0.1, 0.2], [0.01, 0.03]],
            [[1.0, 3.0], [2.0, 5.0]],
        )

    def test_grid_points(self):
        self.assertEqual(self.table.at(0.1, 0.01), 1.0)
        self.assertEqual(self.table.at(0.2, 0.03), 5.0)

    def test_between_points(self):
        self.assertAlmostEqual(self.table.at(0.15, 0.02), (1.0 + 3.0 + 2.0 + 5.0) / 4)

    def test_beyond_the_grid_stays_at_its_edge(self):
        self.assertEqual(self.table.at(0.01, 0.001), 1.0)
        self.assertEqual(self.table.at(1.0, 1.0), 5.0)
        self.assertEqual(self.table.at(1.0, 0.001), 2.0)
        self.assertEqual(self.table.at(0.01, 1.0), 3.0)

    def test_turned_variables(self):
        library = liberty.read(cases / "ducat_cases.lib")
        timing = liberty.pins(liberty.cell(library, "case_inverter"))["Y"].each("timing")[0]
        table = liberty.table(timing.each("cell_rise")[0])
        self.assertEqual(table.at(liberty.stated_slew, liberty.stated_load), 0.5)
        self.assertEqual(table.at(0.0186, 0.0234), 0.3)


class WorstTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        library = liberty.read(cases / "ducat_cases.lib")
        cls.arcs = liberty.arcs(liberty.cell(library, "case_worst"))

    def test_one_arc_for_both_when_conditions(self):
        self.assertEqual([(arc.source, arc.sink, arc.kind) for arc in self.arcs], [("A", "X", "combinational")])

    def test_slower_first(self):
        # the first timing group rises slower
        self.assertEqual(self.arcs[0].worst("cell_rise"), 0.3)

    def test_slower_second(self):
        # the second timing group falls slower
        self.assertEqual(self.arcs[0].worst("cell_fall"), 0.4)

    def test_missing_table(self):
        library = liberty.read(cases / "ducat_cases.lib")
        arc = liberty.arcs(liberty.cell(library, "case_missing"))[0]
        with self.assertRaisesRegex(LibertyError, "no cell_fall"):
            arc.worst("cell_fall")


class GarbledTest(unittest.TestCase):
    def check(self, name, line, message):
        path = cases / name
        with self.assertRaises(LibertyError) as caught:
            liberty.read(path)
        self.assertIn(f"{path}:{line}:", str(caught.exception))
        self.assertIn(message, str(caught.exception))

    def test_group_never_closed(self):
        self.check("garbled_open.lib", 1, "still open at the end of the file, line 8")

    def test_brace_that_closes_nothing(self):
        self.check("garbled_close.lib", 7, "closes no group")

    def test_unterminated_string(self):
        self.check("garbled_string.lib", 7, "unterminated string")

    def test_missing_colon(self):
        self.check("liberty_missing_colon.lib", 6, "expected ':' or '(' after direction")

    def test_open_string_is_not_closed_by_a_later_quote(self):
        self.check("liberty_open_string.lib", 6, "unterminated string")

    def test_missing_file(self):
        with self.assertRaisesRegex(LibertyError, "no such Liberty file"):
            liberty.read(cases / "nokit.lib")

    def test_word_in_a_table(self):
        library = liberty.read(cases / "garbled_number.lib")
        group = liberty.pins(liberty.cell(library, "word_in_table"))["X"].each("timing")[0].each("cell_rise")[0]
        with self.assertRaisesRegex(LibertyError, "line 12.*'fast' is not a number"):
            liberty.table(group)


if __name__ == "__main__":
    unittest.main()
