import hdl21 as h
from hdl21.prefix import n

from ducat.cells import Cell, Flop, KitCell
from ducat.devices import nmos, pmos

# the rings leave room for fingers of these widths
wn, wp = 280 * n, 450 * n


@h.module
class ducat_det2r_1:
    CLK, D, RESET_B = h.Input(), h.Input(), h.Input()
    Q, Q_N = h.Output(), h.Output()
    VDD, VSS = h.Inout(), h.Inout()
    clkb, clkp, db, a1, a2, b1, b2, m = h.Signals(8)
    nd, pa, na1, na2, pb, nb1, nb2, pma, nma, pmb, nmb = h.Signals(11)

    # clock inverter pair
    mpc0 = pmos(w=2 * wp, ng=2)(d=clkb, g=CLK, s=VDD, b=VDD)
    mnc0 = nmos(w=2 * wn, ng=2)(d=clkb, g=CLK, s=VSS, b=VSS)
    mpc1 = pmos(w=2 * wp, ng=2)(d=clkp, g=clkb, s=VDD, b=VDD)
    mnc1 = nmos(w=2 * wn, ng=2)(d=clkp, g=clkb, s=VSS, b=VSS)

    # input stage, a NAND of D and RESET_B in place of the inverter
    mpd = pmos(w=wp)(d=db, g=D, s=VDD, b=VDD)
    mnd = nmos(w=wn)(d=db, g=D, s=nd, b=VSS)
    mpd_reset = pmos(w=wp)(d=db, g=RESET_B, s=VDD, b=VDD)
    mnd_reset = nmos(w=wn)(d=nd, g=RESET_B, s=VSS, b=VSS)

    # latch a, transparent while CLK is low
    mpa_pass = pmos(w=wp)(d=a1, g=clkp, s=db, b=VDD)
    mna_pass = nmos(w=wn)(d=a1, g=clkb, s=db, b=VSS)
    mpa = pmos(w=wp)(d=a2, g=a1, s=VDD, b=VDD)
    mna = nmos(w=wn)(d=a2, g=a1, s=VSS, b=VSS)
    mpa_hold = pmos(w=wp)(d=a1, g=clkb, s=pa, b=VDD)
    mpa_back = pmos(w=wp)(d=pa, g=a2, s=VDD, b=VDD)
    mpa_reset = pmos(w=wp)(d=pa, g=RESET_B, s=VDD, b=VDD)
    mna_hold = nmos(w=wn)(d=a1, g=clkp, s=na1, b=VSS)
    mna_back = nmos(w=wn)(d=na1, g=a2, s=na2, b=VSS)
    mna_reset = nmos(w=wn)(d=na2, g=RESET_B, s=VSS, b=VSS)

    # latch b, transparent while CLK is high
    mpb_pass = pmos(w=wp)(d=b1, g=clkb, s=db, b=VDD)
    mnb_pass = nmos(w=wn)(d=b1, g=clkp, s=db, b=VSS)
    mpb = pmos(w=wp)(d=b2, g=b1, s=VDD, b=VDD)
    mnb = nmos(w=wn)(d=b2, g=b1, s=VSS, b=VSS)
    mpb_hold = pmos(w=wp)(d=b1, g=clkp, s=pb, b=VDD)
    mpb_back = pmos(w=wp)(d=pb, g=b2, s=VDD, b=VDD)
    mpb_reset = pmos(w=wp)(d=pb, g=RESET_B, s=VDD, b=VDD)
    mnb_hold = nmos(w=wn)(d=b1, g=clkb, s=nb1, b=VSS)
    mnb_back = nmos(w=wn)(d=nb1, g=b2, s=nb2, b=VSS)
    mnb_reset = nmos(w=wn)(d=nb2, g=RESET_B, s=VSS, b=VSS)

    # output multiplexer, a clocked inverter from each latch
    mpma = pmos(w=wp)(d=pma, g=a1, s=VDD, b=VDD)
    mpma_clock = pmos(w=wp)(d=m, g=clkb, s=pma, b=VDD)
    mnma_clock = nmos(w=wn)(d=m, g=clkp, s=nma, b=VSS)
    mnma = nmos(w=wn)(d=nma, g=a1, s=VSS, b=VSS)
    mpmb = pmos(w=wp)(d=pmb, g=b1, s=VDD, b=VDD)
    mpmb_clock = pmos(w=wp)(d=m, g=clkp, s=pmb, b=VDD)
    mnmb_clock = nmos(w=wn)(d=m, g=clkb, s=nmb, b=VSS)
    mnmb = nmos(w=wn)(d=nmb, g=b1, s=VSS, b=VSS)

    # outputs
    mpqn = pmos(w=3 * 400 * n, ng=3)(d=Q_N, g=m, s=VDD, b=VDD)
    mnqn = nmos(w=3 * wn, ng=3)(d=Q_N, g=m, s=VSS, b=VSS)
    mpq = pmos(w=3 * 400 * n, ng=3)(d=Q, g=Q_N, s=VDD, b=VDD)
    mnq = nmos(w=3 * wn, ng=3)(d=Q, g=Q_N, s=VSS, b=VSS)


flop = Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D", clear="!RESET_B")

cell = Cell(
    module=ducat_det2r_1,
    stick=None,
    function={"Q": "IQ", "Q_N": "IQN"},
    summary="dual-edge DET2 flip-flop with active-low asynchronous reset",
    storage=["a1", "a2", "b1", "b2"],
    flop=flop,
    added={
        "mpd_reset": "input NAND, holds the transparent latch at 1 while RESET_B is low",
        "mnd_reset": "input NAND, series device that RESET_B opens",
        "mpa_reset": "latch a feedback NAND, sets a1 while RESET_B is low",
        "mna_reset": "latch a feedback NAND, series device that RESET_B opens",
        "mpb_reset": "latch b feedback NAND, sets b1 while RESET_B is low",
        "mnb_reset": "latch b feedback NAND, series device that RESET_B opens",
    },
    counterpart=KitCell("sg13g2_dfrbp_1", inputs=["CLK", "D", "RESET_B"], outputs=["Q", "Q_N"],
                        function={"Q": "IQ", "Q_N": "IQN"},
                        flop=Flop(clocked_on="CLK", next_state="D", clear="!RESET_B")),
)
