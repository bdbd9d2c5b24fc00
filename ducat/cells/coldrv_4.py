import hdl21 as h
from hdl21.prefix import n, µ

from ducat.cells import Cell, KitCell
from ducat.devices import nmos, pmos
from ducat.layout.stick import Diff, Gate, Jumper, PolyBar, PolyContact, Stick, Wire


@h.module
class ducat_coldrv_4:
    A, OE = h.Input(), h.Input()
    Z = h.Output()
    VDD, VSS = h.Inout(), h.Inout()
    oe_b, pu_b, pd, pn, nn = h.Signals(5)

    # enable inverter
    mpi = pmos(w=640 * n)(d=oe_b, g=OE, s=VDD, b=VDD)
    mni = nmos(w=450 * n)(d=oe_b, g=OE, s=VSS, b=VSS)

    # pull-up gate, NAND of A and OE
    mpa = pmos(w=640 * n)(d=pu_b, g=A, s=VDD, b=VDD)
    mpb = pmos(w=640 * n)(d=pu_b, g=OE, s=VDD, b=VDD)
    mna = nmos(w=450 * n)(d=pu_b, g=A, s=nn, b=VSS)
    mnb = nmos(w=450 * n)(d=nn, g=OE, s=VSS, b=VSS)

    # pull-down gate, NOR of A and the inverted enable
    mpc = pmos(w=640 * n)(d=pd, g=A, s=pn, b=VDD)
    mpd = pmos(w=640 * n)(d=pn, g=oe_b, s=VDD, b=VDD)
    mnc = nmos(w=450 * n)(d=pd, g=A, s=VSS, b=VSS)
    mnd = nmos(w=450 * n)(d=pd, g=oe_b, s=VSS, b=VSS)

    # output stage, one device to each rail so that Z sees no stack
    mpo = pmos(w=4 * µ, ng=4)(d=Z, g=pu_b, s=VDD, b=VDD)
    mno = nmos(w=2.96 * µ, ng=4)(d=Z, g=pd, s=VSS, b=VSS)


# channel levels of the pre-driver, and the two output poly bars
low, middle, high = 1.26, 1.68, 2.10
pd_bar, pu_bar = 1.48, 2.02
# the pre-driver's upper contact row, where pd meets its Metal2 jumper
pd_via = 2.70

out = []
for finger in range(4):
    out.append(Gate("pu_b", "mpo", "mno", split="pd"))
    if finger % 2 == 0:
        out.append(Diff("Z", "Z", snap=finger == 0))
    else:
        out.append(Diff("VDD", "VSS", p_place=("rail", 1), n_place=("rail", 1)))

stick = Stick(
    columns=[
        Diff("oe_b", "oe_b", space=0.55),                                            # c0
        Gate("OE", "mpi", "mni"),                                                     # c1
        Diff("VDD", "VSS", p_place=("rail", 1), n_place=("rail", 1)),                 # c2
        Gate("oe_b", "mpd", "mnd"),                                                   # c3
        Diff("~", "pd"),                                                              # c4
        Gate("A", "mpc", "mnc"),                                                      # c5
        Diff("pd|VDD", "VSS", p_place=(("channel", 1), ("rail", 1)), n_place=("rail", 1)),  # c6
        Gate("OE", "mpb", "mnb"),                                                     # c7
        Diff("pu_b", "~", space=0.80, p_place=("channel", 1)),                        # c8
        Gate("A", "mpa", "mna"),                                                      # c9
        Diff("VDD", "pu_b|VSS", space=1.20, p_place=("rail", 1),
             n_place=(None, ("rail", 1))),                                            # c10
        *out,                                                                         # c11 to c18
    ],
    contacts=[
        PolyContact(1, middle),
        PolyContact(3, low),
        PolyContact(5, low),
        PolyContact(7, middle),
        PolyContact(9, low, dx=-0.465),
        PolyContact(11, pu_bar, dx=-0.935),
        PolyContact(11, pd_bar, dx=-0.625),
    ],
    bars=[PolyBar([11, 17], pu_bar), PolyBar([11, 17], pd_bar)],
    wires=[
        Wire("oe_b", [("c0", 0.8), ("c0", 2.9)]),
        Wire("oe_b", [("c0", low), ("c3", low)]),
        Wire("OE", [("c1", middle), ("c7", middle)]),
        Wire("A", [("c5", low), ("c9-0.465", low)]),
        Wire("pu_b", [("c8", 2.7), ("c8", high), ("c9+0.255", high), ("c9+0.255", 0.8)]),
        Wire("pu_b", [("c9+0.255", pu_bar), ("c11-0.935", pu_bar)]),
        Wire("Z", [("c12", 0.9), ("c12", 2.5), ("c16", 2.5), ("c16", 0.9)]),
    ],
    jumpers=[
        Jumper("pd", [("c4", 0.815), ("c4", pd_via), ("c11-0.625", pd_via), ("c11-0.625", pd_bar)],
               vias=[("c4", 0.815), ("c5+0.255", pd_via), ("c11-0.625", pd_bar)]),
    ],
    split_gap=1.80,
)

cell = Cell(
    module=ducat_coldrv_4,
    stick=stick,
    function={"Z": "A"},
    three_state={"Z": "!OE"},
    summary="tri-state column driver with active-high enable and an unstacked output stage",
    # the kit's enable is active low, so its three-state condition is the enable itself
    counterpart=KitCell("sg13g2_ebufn_4", inputs=["A", "TE_B"], outputs=["Z"], function={"Z": "A"},
                        three_state={"Z": "TE_B"}, pins={"OE": "TE_B"}),
)
