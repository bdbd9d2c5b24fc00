import hdl21 as h
from hdl21.prefix import n, µ

from ducat.cells import Cell, KitCell
from ducat.devices import nmos, pmos
from ducat.layout.stick import Diff, Gate, PolyBar, PolyContact, Stick, Wire


@h.module
class ducat_clkbuf_4:
    A = h.Input()
    X = h.Output()
    VDD, VSS = h.Inout(), h.Inout()
    n1 = h.Signal()

    # input stage
    mp0 = pmos(w=1.38 * µ, ng=2)(d=n1, g=A, s=VDD, b=VDD)
    mn0 = nmos(w=820 * n, ng=2)(d=n1, g=A, s=VSS, b=VSS)

    # output stage, the PMOS to NMOS ratio sets rise against fall
    mp1 = pmos(w=4.48 * µ, ng=4)(d=X, g=n1, s=VDD, b=VDD)
    mn1 = nmos(w=2.6 * µ, ng=4)(d=X, g=n1, s=VSS, b=VSS)


# channel levels: A bar and contact, n1 bar, and the X straps over each row
a_level, n1_level = 1.47, 1.68
x_low, x_high = 1.13, 2.26

output = []
for finger in range(4):
    output.append(Gate("n1", "mp1", "mn1"))
    if finger % 2 == 0:
        # contacts at the channel side, where the X straps run, whatever the finger width
        output.append(Diff("X", "X", p_place=("channel", 3), n_place=("channel", 2)))
    else:
        # the X straps pass over these sources, so their contacts keep to the rails
        output.append(Diff("VDD", "VSS", p_place=("rail", 2), n_place=("rail", 1)))
output[-1] = Diff("VDD", "VSS")

stick = Stick(
    columns=[
        # wide enough that the A pin clears the n1 strap, with the VSS contact kept below the pin
        Diff("VDD", "VSS", space=0.44, n_place=("rail", 1)),
        Gate("A", "mp0", "mn0"),
        Diff("n1", "n1"),
        Gate("A", "mp0", "mn0"),
        # wide enough that the width step between the stages keeps Act.c from both gates
        Diff("VDD", "VSS", space=0.48),
        *output,
    ],
    contacts=[PolyContact(1, a_level, dx=-0.135, upright=True), PolyContact(5, n1_level)],
    bars=[PolyBar([1, 3], a_level), PolyBar([5, 11], n1_level)],
    wires=[
        Wire("A", [(0.48, 1.18), (0.48, 1.76)]),
        Wire("n1", [("c2", 0.9), ("c2", 2.6)]),
        Wire("n1", [("c2", n1_level), ("c5", n1_level)]),
        Wire("X", [("c6", x_low), ("c10", x_low)]),
        Wire("X", [("c6", x_high), ("c10", x_high)]),
        Wire("X", [("c10", x_low), ("c10", x_high)]),
    ],
)

cell = Cell(
    module=ducat_clkbuf_4,
    stick=stick,
    function={"X": "A"},
    summary="clock buffer with matched rise and fall",
    counterpart=KitCell("sg13g2_buf_4", inputs=["A"], outputs=["X"], function={"X": "A"}),
    bench="clkbuf",
)
