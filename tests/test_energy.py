import pathlib
import tempfile
import unittest
from unittest import mock

from ducat import energy

cases = pathlib.Path(__file__).parent / "cases"
inverter = cases / "energy_inverter.spice"
library = cases / "crosscheck_coldrv.lib"
vdd = 1.2
root = pathlib.Path(__file__).resolve().parent.parent
limits = root / "signoff/ducat.limits.toml"
model = energy.kit_model("tt")
femto = 1e-15
rising = {"A": (1, 0), "Y": (0, 1)}
falling = {"A": (0, 1), "Y": (1, 0)}
chain_rise = {"A": (0, 1), "B": (1, 0), "Y": (0, 1)}
chain_fall = {"A": (1, 0), "B": (0, 1), "Y": (1, 0)}


def joules(parts, levels):
    return energy.edge_energy(parts, levels, "A", vdd) / (femto * vdd * vdd)


class EdgeEnergy(unittest.TestCase):
    def test_capacitor_to_ground_costs_on_the_rising_edge(self):
        self.assertAlmostEqual(joules([("Y", "VSS", femto)], rising), 1.0)
        self.assertAlmostEqual(joules([("Y", "VSS", femto)], falling), 0.0)

    def test_capacitor_to_supply_costs_on_the_falling_edge(self):
        self.assertAlmostEqual(joules([("Y", "VDD", femto)], rising), 0.0)
        self.assertAlmostEqual(joules([("VDD", "Y", femto)], falling), 1.0)

    def test_opposite_nodes_cost_twice_on_each_edge(self):
        parts = [("B", "Y", femto)]
        self.assertAlmostEqual(joules(parts, chain_rise), 2.0)
        self.assertAlmostEqual(joules(parts, chain_fall), 2.0)

    def test_driven_input_is_charged_from_outside(self):
        self.assertAlmostEqual(joules([("A", "VSS", femto)], falling), 0.0)
        self.assertAlmostEqual(joules([("A", "VSS", femto)], rising), 0.0)
        self.assertAlmostEqual(joules([("A", "VDD", femto)], rising), 1.0)

    def test_unknown_net_fails(self):
        with self.assertRaises(energy.EnergyError):
            joules([("Y", "floating", femto)], rising)


class Estimate(unittest.TestCase):
    def test_wires_and_devices(self):
        found = energy.estimate(inverter, "energy_inverter", ["A", "Y"], vdd, model)
        devices, wires = energy.read(inverter, "energy_inverter")
        parts = energy.capacitors(devices, [], vdd, model)
        # the wires alone: 2 fF to VSS and twice the 0.5 fF from the input on the rise, 3 fF to VDD on the fall
        self.assertAlmostEqual((found["rise"] - energy.edge_energy(parts, rising, "A", vdd)) / (femto * vdd * vdd), 2.0 + 2 * 0.5)
        self.assertAlmostEqual((found["fall"] - energy.edge_energy(parts, falling, "A", vdd)) / (femto * vdd * vdd), 3.0)

    def test_gate_share_follows_the_threshold(self):
        devices, _ = energy.read(inverter, "energy_inverter")
        gates = [c for c in energy.capacitors(devices, [], vdd, model) if c[0] == "A" and c[1] in ("VDD", "VSS")]
        nmos = [farads for net, bulk, farads in gates if bulk == "VSS"][0]
        expected = energy.EPSILON_OX / 2.2404e-09 * 0.5e-6 * (0.13e-6 - 2 * (2.9423e-08 - 9e-09)) * (vdd - 0.4) / vdd
        self.assertAlmostEqual(nmos / expected, 1.0)

    def test_missing_or_garbled_netlist_fails(self):
        with self.assertRaises(energy.EnergyError):
            energy.read(cases / "nokit.spice", "energy_inverter")
        with self.assertRaises(energy.EnergyError):
            energy.read(inverter, "ducat_clkbuf_4")
        with self.assertRaises(energy.EnergyError):
            energy.estimate(inverter, "energy_inverter", ["A", "n1", "Y"], vdd, model)
        with tempfile.TemporaryDirectory() as folder:
            for old, new in (("ad=0.2p ", ""), ("Cw2 A Y 0.5f", "Cw2 A Y half"), ("Cw2 A Y 0.5f", "R0 A Y 10")):
                path = pathlib.Path(folder) / "case.spice"
                path.write_text(inverter.read_text().replace(old, new))
                with self.assertRaises(energy.EnergyError, msg=new):
                    energy.read(path, "energy_inverter")


class KitModel(unittest.TestCase):
    def test_typical_constants(self):
        # the cards' values in the kit, with lov at pre_layout=0
        self.assertAlmostEqual(model["sg13_lv_nmos"]["toxo"], 2.2404e-09)
        self.assertAlmostEqual(model["sg13_lv_nmos"]["lov"], 2.9423e-08 - 9e-09)
        self.assertAlmostEqual(model["sg13_lv_pmos"]["lov"], 2.5254e-08 - 8.85e-09)
        self.assertAlmostEqual(model["sg13_lv_pmos"]["cjorbot"], 0.00086306)
        self.assertEqual((model["sg13_lv_nmos"]["bulk"], model["sg13_lv_pmos"]["bulk"]), ("VSS", "VDD"))

    def test_corner_factors_apply(self):
        slow, fast = energy.kit_model("ss"), energy.kit_model("ff")
        self.assertGreater(slow["sg13_lv_nmos"]["toxo"], model["sg13_lv_nmos"]["toxo"])
        self.assertLess(fast["sg13_lv_nmos"]["toxo"], model["sg13_lv_nmos"]["toxo"])

    def test_unknown_corner_or_missing_kit_fails(self):
        with self.assertRaises(energy.EnergyError):
            energy.kit_model("nokit")
        with mock.patch.dict("os.environ", {"PDK_ROOT": ""}), self.assertRaises(energy.EnergyError):
            energy.kit_model("tt")
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict("os.environ", {"PDK_ROOT": folder}):
            with self.assertRaises(energy.EnergyError):
                energy.kit_model("tt")

    def test_garbled_expression_fails(self):
        self.assertAlmostEqual(energy.expression("2e-08 -((1-pre_layout)*9e-09 )", {"pre_layout": "0"}), 1.1e-08)
        for text in ("2e-08*nokit_factor", "__import__('os')", "2e-08;1"):
            with self.assertRaises(energy.EnergyError, msg=text):
                energy.expression(text, {"pre_layout": "0"})

    def test_unknown_corner_name_stops_the_check(self):
        args = ["--lib", str(library), "--netlist", str(inverter), "--cell", "energy_inverter", "--chain", "A,Y",
                "--corner", "nokit", "--limits", str(limits)]
        self.assertEqual(energy.main(args), 2)


class Compare(unittest.TestCase):
    def test_limit_both_sides(self):
        hand = {"rise": 10.0, "fall": 10.0}
        for table, met in ((13.4, True), (13.6, False), (6.6, True), (6.4, False)):
            rows = energy.compare({"rise": table, "fall": 10.0}, hand, 35)
            self.assertEqual(rows[0][4], met, table)
            self.assertTrue(rows[1][4])

    def test_halved_and_doubled_fail(self):
        hand = {"rise": 17.4, "fall": 17.9}
        self.assertFalse(all(row[4] for row in energy.compare({"rise": 13.0, "fall": 15.6 / 2}, hand, 35)))
        self.assertFalse(all(row[4] for row in energy.compare({"rise": 13.0 * 2, "fall": 15.6}, hand, 35)))

    def test_no_energy_fails(self):
        with self.assertRaises(energy.EnergyError):
            energy.compare({"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 1.0}, 35)


class Table(unittest.TestCase):
    def test_first_point_of_each_edge(self):
        found = energy.table_energy(library, "ducat_coldrv_4", "Z", "OE")
        self.assertAlmostEqual(found["rise"] / femto, 12.0)
        self.assertAlmostEqual(found["fall"] / femto, 16.0)

    def test_missing_edge_or_pin_fails(self):
        with self.assertRaises(energy.EnergyError):
            energy.table_energy(library, "ducat_coldrv_4", "Z", "A")
        with self.assertRaises(energy.EnergyError):
            energy.table_energy(library, "ducat_coldrv_4", "Q", "OE")

    def test_main_exit_codes(self):
        hand = energy.estimate(inverter, "energy_inverter", ["A", "Y"], vdd, model)
        args = ["--cell", "energy_inverter", "--chain", "A,Y", "--corner", "typ_1p20V_27C", "--limits", str(limits), "--netlist"]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "case.lib"

            def check(rise, fall):
                text = library.read_text().replace("ducat_coldrv_4", "energy_inverter").replace('"OE"', '"A"').replace("pin (Z)", "pin (Y)")
                text = text.replace('"0.012, 0.013"', f'"{rise / 1e-12:.6g}, 0.013"').replace('"0.016, 0.017"', f'"{fall / 1e-12:.6g}, 0.017"')
                path.write_text(text)
                return energy.main(["--lib", str(path)] + args + [str(inverter)])

            self.assertEqual(check(hand["rise"], hand["fall"]), 0)
            self.assertEqual(check(hand["rise"] / 2, hand["fall"]), 1)
            self.assertEqual(check(hand["rise"], hand["fall"] * 2), 1)
            self.assertEqual(energy.main(["--lib", str(path)] + args + [str(cases / "nokit.spice")]), 2)
        self.assertEqual(energy.main(["--lib", str(library)] + args + [str(inverter)]), 2)


if __name__ == "__main__":
    unittest.main()


class ClockBuffer(unittest.TestCase):
    root = pathlib.Path(__file__).resolve().parent.parent
    netlist = root / "build/extracted/ducat_clkbuf_4.spice"
    typical = root / "lib/ducat_typ_1p20V_27C.lib"

    @classmethod
    def setUpClass(cls):
        for path in (cls.netlist, cls.typical):
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing; run make extraction first")

    def check(self, factor):
        text = self.typical.read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "scaled.lib"
            scaled = []
            inside = False
            for line in text.splitlines():
                if "_power (energy_7x7)" in line:
                    inside = True
                elif inside and line.strip() == "}":
                    inside = False
                if inside and line.strip().startswith('"') and "index" not in line:
                    numbers = line.strip().rstrip("\\").rstrip().rstrip(",").strip('"').split(", ")
                    line = line[:line.index('"')] + '"' + ", ".join(f"{float(n) * factor:.6g}" for n in numbers) + '"' + line[line.rindex('"') + 1:]
                scaled.append(line)
            path.write_text("\n".join(scaled) + "\n")
            return energy.main(["--lib", str(path), "--netlist", str(self.netlist), "--cell", "ducat_clkbuf_4",
                                "--chain", "A,n1,X", "--corner", "typ_1p20V_27C", "--limits", str(limits)])

    def test_true_library_passes(self):
        self.assertEqual(self.check(1.0), 0)

    def test_halved_energy_fails(self):
        self.assertEqual(self.check(0.5), 1)

    def test_doubled_energy_fails(self):
        self.assertEqual(self.check(2.0), 1)

    # a listed miss: the hand model's 35 % tolerance lets a 1.3 times error through
    @unittest.expectedFailure
    def test_energy_times_1p3(self):
        self.assertEqual(self.check(1.3), 1)
