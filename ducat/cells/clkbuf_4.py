import hdl21 as h
from hdl21.prefix import n, µ

from ducat.cells import Cell
from ducat.devices import nmos, pmos
from ducat.layout.stick import Diff, Gate, PolyBar, PolyContact, Stick, Wire


@h.module
class ducat_clkbuf_4:
    A = h.Input()
    X = h.Output()
    VDD, VSS = h.Inout(), h.Inout()
    n1 = h.Signal()

    # input stage
    mp0 = pmos(w=750 * n)(d=n1, g=A, s=VDD, b=VDD)
    mn0 = nmos(w=450 * n)(d=n1, g=A, s=VSS, b=VSS)

    # output stage, the PMOS to NMOS ratio sets rise against fall
    mp1 = pmos(w=4.5 * µ, ng=6)(d=X, g=n1, s=VDD, b=VDD)
    mn1 = nmos(w=2.88 * µ, ng=6)(d=X, g=n1, s=VSS, b=VSS)


# channel levels: X bus over the NMOS, A pin, n1 on the output poly bar
x_low, a_level, n1_level, x_high = 1.22, 1.68, 2.10, 2.59

stage = []
for finger in range(6):
    stage.append(Gate("n1", "mp1", "mn1"))
    if finger % 2 == 0:
        stage.append(Diff("X", "X", p_place=("channel", 1), n_place=("channel", 1), snap=finger == 4))
    else:
        stage.append(Diff("VDD", "VSS", p_place=("rail", 1)))

stick = Stick(
    columns=[
        Diff("n1", "n1", space=0.55),
        Gate("A", "mp0", "mn0"),
        # wide enough that the NMOS width step keeps Act.c from both gates
        Diff("VDD", "VSS", space=0.48, p_place=("rail", 1)),
        *stage,
    ],
    contacts=[PolyContact(1, a_level), PolyContact(3, n1_level)],
    bars=[PolyBar([3, 13], n1_level)],
    wires=[
        Wire("n1", [("c0", 0.8), ("c0", 2.8)]),
        Wire("n1", [("c0", n1_level), ("c3", n1_level)]),
        Wire("A", [("c1", a_level), (1.56, a_level)]),
        Wire("X", [("c4", 0.8), ("c4", x_low), ("c12", x_low)]),
        Wire("X", [("c8", 0.8), ("c8", x_low)]),
        Wire("X", [("c12", 0.8), ("c12", x_high)]),
        Wire("X", [("c4", x_high), ("c12", x_high)]),
    ],
)

cell = Cell(
    module=ducat_clkbuf_4,
    stick=stick,
    function={"X": "A"},
    summary="clock buffer with matched rise and fall",
    compared_with="sg13g2_buf_4",
)
