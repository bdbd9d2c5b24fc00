import unittest

import hdl21 as h
from hdl21.prefix import n

from ducat import cells, netlist
from ducat.cells import Cell
from ducat.devices import nmos


def single(width):
    @h.module
    class ducat_probe_1:
        A, Y = h.Input(), h.Output()
        VDD, VSS = h.Inout(), h.Inout()
        mn = nmos(w=width)(d=Y, g=A, s=VSS, b=VSS)

    return Cell(module=ducat_probe_1, stick=None, function={"Y": "!A"}, summary="probe")


class NetlistSizes(unittest.TestCase):
    def test_every_cell(self):
        for name in cells.NAMES:
            with self.subTest(name=name):
                self.assertGreater(netlist.check_sizes(netlist.spice(cells.load(name))), 0)

    def test_bare_float_is_metres(self):
        with self.assertRaisesRegex(ValueError, "outside"):
            netlist.check_sizes(netlist.spice(single(0.74)))

    def test_limits(self):
        netlist.check_sizes(netlist.spice(single(130 * n)))
        netlist.check_sizes(netlist.spice(single(20000 * n)))
        for width in (125 * n, 20005 * n):
            with self.subTest(width=width), self.assertRaises(ValueError):
                netlist.check_sizes(netlist.spice(single(width)))

    def test_garbled_or_empty(self):
        with self.assertRaisesRegex(ValueError, "cannot read"):
            netlist.check_sizes("xm1 d g s b sg13_lv_nmos w=0.7x l=130n\n")
        with self.assertRaisesRegex(ValueError, "no device"):
            netlist.check_sizes(".subckt a b\n.ends\n")


if __name__ == "__main__":
    unittest.main()
