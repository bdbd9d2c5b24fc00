import contextlib
import dataclasses
import io
import os
import pathlib
import tempfile
import unittest
from unittest import mock

from ducat import cells, kit, liberty
from ducat.cells import KitCell
from ducat.char import LOADS, Failure
from ducat.char.measure import Subject

here = pathlib.Path(__file__).parent
fixtures = here / "fixtures"
# the kit's own, since the fixture holds only the buffers
shipped = liberty.read(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
limits = here.parent / "signoff" / "ducat.limits.toml"

# a counterpart that a DUCAT cell could name but that the kit does not have
nocell = KitCell("sg13g2_nocell_1", inputs=["A"], outputs=["X"], function={"X": "A"})


def without_root():
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    return mock.patch.dict(os.environ, environment, clear=True)


def refuse_signoff():
    return mock.patch("ducat.kit.subprocess.run", side_effect=AssertionError("signoff extract was run"))


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def run_main(self, *argv):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(io.StringIO()):
            try:
                code = kit.main(list(argv))
            except SystemExit as exit:
                code = exit.code
        return code, stderr.getvalue()

    def netlist(self, name, ports):
        path = self.folder / f"{name}.spice"
        path.write_text(f".subckt {name} {ports}\n.ends\n")
        return path


def matches_the_kit(test, description):
    pins = liberty.pins(liberty.cell(shipped, description.name))
    directions = {pin: group.get("direction").strip('"') for pin, group in pins.items()}
    test.assertEqual(sorted(description.inputs), sorted(pin for pin, way in directions.items() if way == "input"))
    test.assertEqual(sorted(description.outputs), sorted(pin for pin, way in directions.items() if way == "output"))
    for output in description.outputs:
        test.assertEqual(description.function[output], pins[output].get("function"))
        test.assertEqual(description.three_state.get(output), pins[output].get("three_state"))
    flop = liberty.flip_flop(liberty.cell(shipped, description.name))
    test.assertEqual(description.flop is None, flop is None)
    if flop is not None:
        for key in ("clocked_on", "clocked_on_also", "next_state", "clear"):
            test.assertEqual(getattr(description.flop, key), getattr(flop, key))


class Counterparts(unittest.TestCase):
    def test_every_kit_cell(self):
        found = cells.counterparts()
        self.assertEqual(sorted(found), ["sg13g2_and2_1", "sg13g2_buf_4", "sg13g2_dfrbp_1", "sg13g2_ebufn_4", "sg13g2_xor2_1"])
        self.assertEqual(found["sg13g2_buf_4"][1].name, "ducat_clkbuf_4")
        self.assertEqual(found["sg13g2_ebufn_4"][1].name, "ducat_coldrv_4")
        self.assertEqual(found["sg13g2_dfrbp_1"][1].name, "ducat_det2r_1")
        self.assertEqual(found["sg13g2_buf_4"][0].pins, {})
        self.assertEqual(found["sg13g2_ebufn_4"][0].drive, 4)
        self.assertEqual(found["sg13g2_dfrbp_1"][0].drive, 1)

    def test_pin_map_of_the_enable_buffer(self):
        description, ours = cells.counterparts()["sg13g2_ebufn_4"]
        self.assertEqual(description.pins, {"OE": "TE_B"})
        self.assertEqual(description.pin("OE"), "TE_B")
        self.assertEqual(description.pin("A"), "A")
        self.assertEqual(description.pin("Z"), "Z")
        self.assertEqual([description.pin(pin) for pin in ours.inputs], description.inputs)

    def test_descriptions_match_the_kit(self):
        for name, (description, _) in cells.counterparts().items():
            with self.subTest(name):
                matches_the_kit(self, description)

    def test_named_by_the_cells(self):
        self.assertEqual(cells.load("ducat_clkbuf_4").compared_with, "sg13g2_buf_4")
        self.assertEqual(cells.load("ducat_coldrv_4").compared_with, "sg13g2_ebufn_4")
        self.assertEqual(cells.load("ducat_clkbuf_4").bench, "clkbuf")

    def test_every_counterpart_by_default(self):
        pairs = kit.resolve([])
        self.assertEqual([(description.name, ours.name) for description, ours in pairs],
                         [("sg13g2_buf_4", "ducat_clkbuf_4"), ("sg13g2_ebufn_4", "ducat_coldrv_4"), ("sg13g2_dfrbp_1", "ducat_det2r_1"),
                          ("sg13g2_xor2_1", "ducat_dettog_1"), ("sg13g2_and2_1", "ducat_dettog_1")])


class KitBit(Folder):
    """The kit bit of ducat_dettog_1: sg13g2_dfrbp_1 with sg13g2_xor2_1 and sg13g2_and2_1."""

    def test_kit_cells_of_the_toggle_bit(self):
        cell = cells.load("ducat_dettog_1")
        self.assertEqual([kit.name for kit in cell.kit_cells], ["sg13g2_dfrbp_1", "sg13g2_xor2_1", "sg13g2_and2_1"])
        self.assertEqual(cell.compared_with, "sg13g2_dfrbp_1")
        self.assertEqual(cells.load("ducat_clkbuf_4").kit_cells, [cells.load("ducat_clkbuf_4").counterpart])

    def test_gates_match_the_kit(self):
        for description in cells.load("ducat_dettog_1").kit_cells:
            with self.subTest(description.name):
                matches_the_kit(self, description)

    def test_gates_join_the_bit(self):
        # every key is a pin of the DUCAT cell or of the flip-flop, and every value a pin of the gate
        cell = cells.load("ducat_dettog_1")
        flop = cell.counterpart
        for gate in cell.companions:
            with self.subTest(gate.name):
                self.assertLessEqual(set(gate.pins), set(cell.inputs + cell.outputs + flop.inputs + flop.outputs))
                self.assertLessEqual(set(gate.pins.values()), set(gate.inputs + gate.outputs))
        self.assertEqual(cell.companions[0].pins["D"], "X")
        self.assertEqual(cell.companions[1].pins["CO"], "X")

    def test_counterparts_with_the_toggle_bit(self):
        found = cells.counterparts()
        pairs = kit.resolve([])
        self.assertEqual(sorted(found), ["sg13g2_and2_1", "sg13g2_buf_4", "sg13g2_dfrbp_1", "sg13g2_ebufn_4", "sg13g2_xor2_1"])
        # the flip-flop stays paired with the first cell that names it
        self.assertEqual(found["sg13g2_dfrbp_1"][1].name, "ducat_det2r_1")
        self.assertEqual(found["sg13g2_xor2_1"][1].name, "ducat_dettog_1")
        self.assertEqual(found["sg13g2_and2_1"][1].name, "ducat_dettog_1")
        self.assertEqual([description.name for description, _ in pairs],
                         ["sg13g2_buf_4", "sg13g2_ebufn_4", "sg13g2_dfrbp_1", "sg13g2_xor2_1", "sg13g2_and2_1"])

    def test_gates_by_name(self):
        pairs = kit.resolve(["sg13g2_xor2_1", "sg13g2_and2_1"])
        self.assertEqual([(description.name, ours.name, ours.drive) for description, ours in pairs],
                         [("sg13g2_xor2_1", "ducat_dettog_1", 1), ("sg13g2_and2_1", "ducat_dettog_1", 1)])

    def test_gate_areas(self):
        areas = kit.areas(kit.resolve(["sg13g2_xor2_1", "sg13g2_and2_1"]), kit.kit_gds())
        # 8 and 5 sites of 0.48 um, as in the kit's Liberty
        self.assertAlmostEqual(areas["sg13g2_xor2_1"], 14.5152, places=3)
        self.assertAlmostEqual(areas["sg13g2_and2_1"], 9.072, places=3)

    def test_gate_absent_from_the_kit(self):
        cell = cells.load("ducat_dettog_1")
        known = {nocell.name: (nocell, cell)}
        with refuse_signoff(), self.assertRaisesRegex(Failure, "the kit has no cell sg13g2_nocell_1"):
            kit.extract(kit.resolve(["sg13g2_nocell_1"], known), "signoff/ducat.toml", self.folder)

    def test_gate_as_a_subject(self):
        description = cells.load("ducat_dettog_1").companions[1]
        subject = Subject(description, self.netlist("sg13g2_and2_1", "X A B VDD VSS"), drive=1)
        self.assertEqual(subject.ports, ["X", "A", "B", "VDD", "VSS"])
        self.assertIsNone(subject.storage)
        self.assertEqual(subject.loads, LOADS)

    def test_gate_netlist_with_the_bit_pins(self):
        # the nets of the bit, not the gate's pins
        description = cells.load("ducat_dettog_1").companions[1]
        with self.assertRaisesRegex(Failure, "ports CO Q T VDD VSS are not the pins of sg13g2_and2_1"):
            Subject(description, self.netlist("sg13g2_and2_1", "CO Q T VDD VSS"), drive=1)

    def test_gates_without_a_counterpart(self):
        cell = cells.load("ducat_dettog_1")
        with self.assertRaisesRegex(ValueError, "ducat_dettog_1 names kit gates beside no kit counterpart"):
            dataclasses.replace(cell, counterpart=None)


class Refusals(Folder):
    def test_unknown_name(self):
        with refuse_signoff():
            code, stderr = self.run_main("extract", "sg13g2_nocell_1")
        self.assertEqual(code, 1)
        self.assertIn("sg13g2_nocell_1 is not the kit counterpart of any DUCAT cell", stderr)
        self.assertIn("the counterparts are sg13g2_and2_1, sg13g2_buf_4, sg13g2_dfrbp_1, sg13g2_ebufn_4, sg13g2_xor2_1", stderr)

    def test_unknown_name_among_known(self):
        with self.assertRaisesRegex(Failure, "sg13g2_nocell_1 is not the kit counterpart"):
            kit.resolve(["sg13g2_buf_4", "sg13g2_nocell_1"])

    def test_counterpart_absent_from_the_kit(self):
        known = {nocell.name: (nocell, cells.load("ducat_clkbuf_4"))}
        pairs = kit.resolve(["sg13g2_nocell_1"], known)
        with self.assertRaisesRegex(Failure, "the kit has no cell sg13g2_nocell_1"):
            kit.areas(pairs, kit.kit_gds())
        with refuse_signoff(), self.assertRaisesRegex(Failure, "the kit has no cell sg13g2_nocell_1"):
            kit.extract(pairs, "signoff/ducat.toml", self.folder)

    def test_counterpart_absent_from_the_kit_through_main(self):
        known = {nocell.name: (nocell, cells.load("ducat_clkbuf_4"))}
        with mock.patch.object(cells, "counterparts", return_value=known), refuse_signoff():
            code, stderr = self.run_main("extract", "sg13g2_nocell_1")
        self.assertEqual(code, 1)
        self.assertIn("the kit has no cell sg13g2_nocell_1", stderr)

    def test_kit_areas(self):
        # 8 and 15 sites of 0.48 um, as in the kit's Liberty
        areas = kit.areas(kit.resolve([]), kit.kit_gds())
        for name, area in areas.items():
            with self.subTest(name):
                self.assertAlmostEqual(area, float(liberty.cell(shipped, name).get("area")), places=3)

    def test_unset_root(self):
        with without_root():
            with self.assertRaisesRegex(Failure, "PDK_ROOT is not set"):
                kit.kit_gds()
            with refuse_signoff():
                code, stderr = self.run_main("extract")
        self.assertEqual(code, 1)
        self.assertIn("PDK_ROOT is not set", stderr)

    def test_root_without_kit(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(self.folder)}):
            with self.assertRaisesRegex(Failure, "the kit's cell layouts .* are missing"):
                kit.kit_gds()

    def test_characterise_without_corner(self):
        out = self.folder / "kit_typ_1p20V_27C.lib"
        code, stderr = self.run_main("characterise", "--out", str(out))
        self.assertEqual(code, 1)
        self.assertIn("characterise needs --corner and --out", stderr)
        self.assertFalse(out.exists())

    def test_characterise_without_out(self):
        code, stderr = self.run_main("characterise", "--corner", "typ_1p20V_27C")
        self.assertEqual(code, 1)
        self.assertIn("characterise needs --corner and --out", stderr)

    def other_pins(self):
        # the enable named as in ducat_coldrv_4, which the kit's netlist does not have
        self.netlist("sg13g2_ebufn_4", "Z A OE VDD VSS")
        self.out = self.folder / "kit_typ_1p20V_27C.lib"
        return ["--corner", "typ_1p20V_27C", "--out", str(self.out), "--limits", str(limits),
                "--netlists", str(self.folder), "--runs", str(self.folder / "runs")]

    def test_characterise_with_a_netlist_of_other_pins(self):
        code, stderr = self.run_main("characterise", "sg13g2_ebufn_4", *self.other_pins())
        self.assertEqual(code, 1, stderr)
        self.assertIn("sg13g2_ebufn_4 at typ_1p20V_27C:", stderr)
        self.assertIn("are not the pins of sg13g2_ebufn_4", stderr)
        self.assertFalse(self.out.exists())

    def test_names_after_the_options(self):
        code, stderr = self.run_main("characterise", *self.other_pins(), "sg13g2_ebufn_4")
        self.assertEqual(code, 1, stderr)
        self.assertIn("are not the pins of sg13g2_ebufn_4", stderr)


class Subjects(Folder):
    def test_drive_of_the_ducat_cell(self):
        path = self.netlist("sg13g2_nocell_1", "A X VDD VSS")
        self.assertEqual(Subject(nocell, path).loads, LOADS)

        # the load axis of every table of sg13g2_buf_4 in the kit's Liberty
        (arc,) = liberty.arcs(liberty.cell(shipped, "sg13g2_buf_4"))
        expected = arc.tables["cell_rise"][0].index("total_output_net_capacitance")
        self.assertEqual(Subject(nocell, path, drive=4).loads, expected)

    def test_kit_netlist(self):
        description = cells.counterparts()["sg13g2_ebufn_4"][0]
        subject = Subject(description, fixtures / "sg13g2_ebufn_4.spice", drive=4)
        self.assertEqual(subject.ports, ["Z", "A", "TE_B", "VDD", "VSS"])
        self.assertEqual(subject.three_state, {"Z": "TE_B"})

    def test_pins_unlike_the_netlist(self):
        # the DUCAT cell's pin names, not the kit cell's
        described = KitCell("sg13g2_ebufn_4", inputs=["A", "OE"], outputs=["Z"], function={"Z": "A"}, three_state={"Z": "OE"})
        with self.assertRaisesRegex(Failure, "ports Z A TE_B VDD VSS are not the pins of sg13g2_ebufn_4"):
            Subject(described, fixtures / "sg13g2_ebufn_4.spice", drive=4)

    def test_flip_flop_in_the_kit_port_order(self):
        description = cells.counterparts()["sg13g2_dfrbp_1"][0]
        subject = Subject(description, self.netlist("sg13g2_dfrbp_1", "Q Q_N CLK D RESET_B VDD VSS"), drive=1)
        self.assertEqual(subject.ports, ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(subject.storage.timing_types, ["rising_edge"])
        self.assertEqual(subject.storage.start(), ({"CLK": 0, "D": 0, "RESET_B": 0}, 0))

    def test_netlist_without_the_cell(self):
        path = self.netlist("sg13g2_nocell_2", "A X VDD VSS")
        with self.assertRaisesRegex(Failure, "has no .subckt sg13g2_nocell_1"):
            Subject(nocell, path, drive=4)


if __name__ == "__main__":
    unittest.main()
