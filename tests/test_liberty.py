import pathlib
import unittest

from ducat import liberty
from ducat.liberty import LibertyError

here = pathlib.Path(__file__).parent
kit = here / "fixtures" / "sg13g2_stdcell_typ_1p20V_25C.lib"
cases = here / "cases"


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
