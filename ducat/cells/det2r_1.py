import hdl21 as h

from ducat.cells import Cell, Flop, KitCell
from ducat.cells.det_parts import (Drawing, bottom, channel, clk_x, double, low_via, n_bridge, n_pad, n_poly, n_track, n_via,
                                   p_bridge, p_low, p_pad, p_poly, p_via, single, top, track_via, triple, wn, wp)
from ducat.devices import nmos, pmos
from ducat.layout.stick import Diff, Gate, PolyBar, PolyTap, Stick, Wire


@h.module
class ducat_det2r_1:
    CLK, D, RESET_B = h.Input(), h.Input(), h.Input()
    Q, Q_N = h.Output(), h.Output()
    VDD, VSS = h.Inout(), h.Inout()
    clkb, clkp, a1, a2, b1, b2, m, qi = h.Signals(8)
    nx, na1, pa, ny, nb1, pb, pma, nma, pmb, nmb = h.Signals(10)

    # clock inverter pair
    mpc0 = pmos(w=2 * wp, ng=2)(d=clkb, g=CLK, s=VDD, b=VDD)
    mnc0 = nmos(w=2 * wn, ng=2)(d=clkb, g=CLK, s=VSS, b=VSS)
    mpc1 = pmos(w=2 * wp, ng=2)(d=clkp, g=clkb, s=VDD, b=VDD)
    mnc1 = nmos(w=2 * wn, ng=2)(d=clkp, g=clkb, s=VSS, b=VSS)

    # latch a, transparent while CLK is low; its forward gate is a NAND with RESET_B
    mpa_pass = pmos(w=wp)(d=a1, g=clkp, s=D, b=VDD)
    mna_pass = nmos(w=wn)(d=a1, g=clkb, s=D, b=VSS)
    mpa = pmos(w=wp)(d=a2, g=a1, s=VDD, b=VDD)
    mna = nmos(w=wn)(d=a2, g=a1, s=nx, b=VSS)
    mpa_reset = pmos(w=wp)(d=a2, g=RESET_B, s=VDD, b=VDD)
    mna_reset = nmos(w=wn)(d=nx, g=RESET_B, s=VSS, b=VSS)
    mpa_hold = pmos(w=wp)(d=a1, g=clkb, s=pa, b=VDD)
    mpa_back = pmos(w=wp)(d=pa, g=a2, s=VDD, b=VDD)
    mna_hold = nmos(w=wn)(d=a1, g=clkp, s=na1, b=VSS)
    mna_back = nmos(w=wn)(d=na1, g=a2, s=VSS, b=VSS)

    # latch b, transparent while CLK is high
    mpb_pass = pmos(w=wp)(d=b1, g=clkb, s=D, b=VDD)
    mnb_pass = nmos(w=wn)(d=b1, g=clkp, s=D, b=VSS)
    mpb = pmos(w=wp)(d=b2, g=b1, s=VDD, b=VDD)
    mnb = nmos(w=wn)(d=b2, g=b1, s=ny, b=VSS)
    mpb_reset = pmos(w=wp)(d=b2, g=RESET_B, s=VDD, b=VDD)
    mnb_reset = nmos(w=wn)(d=ny, g=RESET_B, s=VSS, b=VSS)
    mpb_hold = pmos(w=wp)(d=b1, g=clkp, s=pb, b=VDD)
    mpb_back = pmos(w=wp)(d=pb, g=b2, s=VDD, b=VDD)
    mnb_hold = nmos(w=wn)(d=b1, g=clkb, s=nb1, b=VSS)
    mnb_back = nmos(w=wn)(d=nb1, g=b2, s=VSS, b=VSS)

    # output multiplexer, a clocked inverter from each latch
    mpma = pmos(w=wp)(d=pma, g=a2, s=VDD, b=VDD)
    mpma_clock = pmos(w=wp)(d=m, g=clkb, s=pma, b=VDD)
    mnma_clock = nmos(w=wn)(d=m, g=clkp, s=nma, b=VSS)
    mnma = nmos(w=wn)(d=nma, g=a2, s=VSS, b=VSS)
    mpmb = pmos(w=wp)(d=pmb, g=b2, s=VDD, b=VDD)
    mpmb_clock = pmos(w=wp)(d=m, g=clkp, s=pmb, b=VDD)
    mnmb_clock = nmos(w=wn)(d=m, g=clkb, s=nmb, b=VSS)
    mnmb = nmos(w=wn)(d=nmb, g=b2, s=VSS, b=VSS)

    # outputs, Q through an inner inverter from m rather than from the Q_N pin
    mpqn = pmos(w=3 * wp, ng=3)(d=Q_N, g=m, s=VDD, b=VDD)
    mnqn = nmos(w=3 * wn, ng=3)(d=Q_N, g=m, s=VSS, b=VSS)
    mpqi = pmos(w=wp)(d=qi, g=m, s=VDD, b=VDD)
    mnqi = nmos(w=wn)(d=qi, g=m, s=VSS, b=VSS)
    mpq = pmos(w=3 * wp, ng=3)(d=Q, g=qi, s=VDD, b=VDD)
    mnq = nmos(w=3 * wn, ng=3)(d=Q, g=qi, s=VSS, b=VSS)

drawing = Drawing()
put, c, island, gate, lateral, inline, wire, jumper = (drawing.put, drawing.c, drawing.island, drawing.gate, drawing.lateral,
                                                       drawing.inline, drawing.wire, drawing.jumper)
columns, at, contacts, bars, wires, jumpers, taps = (drawing.columns, drawing.at, drawing.contacts, drawing.bars, drawing.wires,
                                                    drawing.jumpers, drawing.taps)


# clock inverter pair
put(Diff("VDD", "VSS"))
put(Gate("CLK", "mpc0", "mnc0"), "clk")
put(Diff("clkb", "clkb"), "clkb")
put(Gate("CLK", "mpc0", "mnc0"), "clk2")
put(Diff("VDD", "VSS|VSS", space=single), "clkb_n")
put(Gate("clkb", "mpc1", "mnc1"), "inv2")
put(Diff("clkp", "clkp"), "clkp")
put(Gate("clkb", "mpc1", "mnc1"), "inv2b")
put(Diff("VDD|VDD", "VSS|VSS", space=single), "a2_mux")

# multiplexer half a
put(Gate("a2", "mpma", "mnma"), "mux_a")
put(Diff("~", "~"))
put(Gate("clkb", "mpma_clock", "mnma_clock", split="clkp"), "mux_a_clock")
put(Diff("m|VDD", "m|VSS", space=triple), "m_a")

# latch a: forward NAND, feedback and pass gate
put(Gate("RESET_B", "mpa_reset", "mna_reset"), "reset_a")
put(Diff("a2", "~"), "a2_out")
put(Gate("a1", "mpa", "mna"), "forward_a")
put(Diff("VDD|VDD", "a2|VSS", space=double), "latch_a")
put(Gate("a2", "mpa_back", "mna_back"), "back_a")
put(Diff("~", "na1|na1", space=single), "na1")
put(Gate("clkb", "mpa_hold", "mna_hold", split="clkp"), "hold_a")
put(Diff("a1", "a1"), "a1")
put(Gate("clkp", "mpa_pass", "mna_pass", split="clkb"), "pass_a")
put(Diff("D|D", "D|D", space=2.10), "d")

# latch b, the mirror of latch a
put(Gate("clkb", "mpb_pass", "mnb_pass", split="clkp"), "pass_b")
put(Diff("b1|b1", "b1|b1", space=double), "b1")
put(Gate("clkp", "mpb_hold", "mnb_hold", split="clkb"), "hold_b")
put(Diff("~", "~"))
put(Gate("b2", "mpb_back", "mnb_back"), "back_b")
put(Diff("VDD|VDD", "VSS|b2", space=double), "latch_b")
put(Gate("b1", "mpb", "mnb"), "forward_b")
put(Diff("b2", "~"), "b2_out")
put(Gate("RESET_B", "mpb_reset", "mnb_reset"), "reset_b")
put(Diff("VDD|m", "VSS|m", space=triple), "m_b")

# multiplexer half b
put(Gate("clkp", "mpmb_clock", "mnmb_clock", split="clkb"), "mux_b_clock")
put(Diff("~", "~"))
put(Gate("b2", "mpmb", "mnmb"), "mux_b")
put(Diff("VDD|VDD", "VSS|VSS", space=double), "b2_mux")

# Q_N, the inner inverter qi and Q
for finger in range(3):
    put(Gate("m", "mpqn", "mnqn"), f"qn{finger}")
    put(Diff("Q_N" if finger % 2 == 0 else "VDD", "Q_N" if finger % 2 == 0 else "VSS"), f"qn_sd{finger}")
columns[-1] = Diff("Q_N|VDD", "Q_N|VSS")
put(Gate("m", "mpqi", "mnqi"), "qi0")
put(Diff("qi|VDD", "qi|VSS", space=single), "qi_cut")
for finger in range(3):
    put(Gate("qi", "mpq", "mnq"), f"q{finger}")
    put(Diff("Q" if finger % 2 == 0 else "VDD", "Q" if finger % 2 == 0 else "VSS"), f"q_sd{finger}")


# CLK, its pin running through both rings
lateral("clk", clk_x)
bars += [PolyBar([gate("clk"), gate("clk2")], n_bridge), PolyBar([gate("clk"), gate("clk2")], p_bridge)]
wire("CLK", (clk_x, n_poly), (clk_x, p_poly))

# clkb on the low PMOS track
inline("inv2")
inline("inv2b")
bars.append(PolyBar([gate("inv2"), gate("inv2b")], n_bridge))
lateral("inv2", c("clkb_n"), rows="n")
wire("clkb", (c("clkb"), p_low), (c("clkb"), p_pad))
jumper("clkb", [(c("clkb"), n_via), (c("clkb"), low_via)], None)
jumper("clkb", [(c("clkb_n"), n_via), (c("clkb_n"), low_via)], None)
lateral("mux_a_clock", c("m_a"), rows="p")
wire("clkb", (c("m_a"), p_poly), (c("m_a"), p_low))
inline("hold_a")
inline("pass_b")
lateral("pass_a", c("d", -0.25), rows="n")
jumper("clkb", [(c("d", -0.25), n_via), (c("d", -0.25), low_via)], None, flat=True)
lateral("hold_b", c("b1", 0.25), rows="n")
jumper("clkb", [(c("b1", 0.25), n_via), (c("b1", 0.25), low_via)], None)
lateral("mux_b_clock", c("m_b"), rows="n")
jumper("clkb", [(c("m_b"), n_via), (c("m_b"), low_via)], None, flat=True)
wire("clkb", (c("clkb"), p_low), (c("m_b", 0.2), p_low))

# clkp on the NMOS track
wire("clkp", (c("clkp"), n_pad), (c("clkp"), n_track))
jumper("clkp", [(c("clkp"), n_via), (c("clkp"), p_via)], None)
lateral("mux_a_clock", c("m_a", -0.5), rows="n")
wire("clkp", (c("m_a", -0.5), n_poly), (c("m_a", -0.5), n_track))
lateral("hold_a", c("na1"), rows="n")
wire("clkp", (c("na1"), n_poly), (c("na1"), n_track))
lateral("pass_a", c("d", 0.25), rows="p")
lateral("pass_b", c("d", 0.25), rows="n")
wire("clkp", (c("d", 0.25), n_poly), (c("d", 0.25), n_track))
jumper("clkp", [(c("d", 0.25), n_via), (c("d", 0.25), p_via)], None, flat=True)
lateral("hold_b", c("b1", -0.25), rows="p")
jumper("clkp", [(c("b1", -0.25), track_via), (c("b1", -0.25), p_via)], None)
lateral("mux_b_clock", c("m_b", 0.5), rows="p")
jumper("clkp", [(c("m_b", 0.5), track_via), (c("m_b", 0.5), p_via)], None)
wire("clkp", (c("clkp"), n_track), (c("m_b", 0.5), n_track))

# m on poly in the channel, from both multiplexer halves to the inverters that make Q_N and qi
lateral("qn0", c("b2_mux", 0.25))
bars += [PolyBar([gate("qn0"), gate("qi0")], n_bridge), PolyBar([gate("qn0"), gate("qi0")], p_bridge)]
for x in (island("m_a", "L"), island("m_b", "R"), c("b2_mux", 0.25)):
    taps.append(PolyTap("m", (x, channel)))
    jumper("m", [(x, n_via), (x, p_via)], [(x, n_via), (x, channel), (x, p_via)], flat=True)
wires.append(Wire("m", [(island("m_a", "L"), channel), (c("b2_mux", 0.25), channel)], layer="GatPoly"))

# RESET_B on the channel's Metal1 track, which is also its pin
lateral("reset_a", c("m_a", 0.5))
lateral("reset_b", c("m_b", -0.5))
for x in (c("m_a", 0.5), c("m_b", -0.5)):
    jumper("RESET_B", [(x, n_via), (x, p_via)], [(x, n_via), (x, channel), (x, p_via)], flat=True)
wire("RESET_B", (c("m_a", 0.5), channel), (c("m_b", -0.5), channel))

# latch a: a2 over the top, a1 under the bottom, na1 across its break
lateral("mux_a", c("a2_mux"))
lateral("back_a", c("latch_a", 0.25))
jumper("a2", [(c("a2_mux"), n_via), (c("a2_mux"), top), (c("latch_a", 0.25), top), (c("latch_a", 0.25), n_via)],
       [(c("a2_mux"), n_via), (c("a2_mux"), p_via), (c("latch_a", 0.25), p_via), (c("latch_a", 0.25), n_via)], flat=True)
jumper("a2", [(c("a2_out"), p_via), (c("a2_out"), top)], [(c("a2_out"), p_via)])
jumper("a2", [(island("latch_a", "L"), n_via), (island("latch_a", "L"), top)], [(island("latch_a", "L"), n_via)])
lateral("forward_a", c("latch_a", -0.25))
jumper("a1", [(c("latch_a", -0.25), p_via), (c("latch_a", -0.25), bottom), (c("a1"), bottom), (c("a1"), p_via)],
       [(c("latch_a", -0.25), p_via), (c("latch_a", -0.25), n_via), (c("a1"), n_via), (c("a1"), p_via)])
jumper("na1", [(island("na1", "L"), n_via), (island("na1", "R"), n_via)], None)

# D, the pin's pad and a hop under the break's contacts, which leaves the Metal2 above the pin free
jumper("D", [(island("d", "L"), p_via), (island("d", "L"), bottom), (island("d", "R"), bottom), (island("d", "R"), p_via)],
       [(island("d", "L"), n_via), (island("d", "L"), p_via), (island("d", "R"), p_via), (island("d", "R"), n_via)])
wire("D", (c("d", -0.96), p_pad), (c("d", -0.155), p_pad))
# a pad on the pin that holds a router's via on the Metal2 track grid, its landing clear of the jumpers beside it
wires.append(Wire("D", [(c("d", -0.3), 2.975), (c("d", -0.3), 3.055)], width=0.29))

# latch b: b1 over the top, b2 under the bottom
lateral("forward_b", c("latch_b", 0.25))
jumper("b1", [(island("b1", "L"), n_via), (island("b1", "L"), top), (c("latch_b", 0.25), top), (c("latch_b", 0.25), n_via)],
       [(island("b1", "L"), n_via), (island("b1", "L"), p_via), (c("latch_b", 0.25), p_via), (c("latch_b", 0.25), n_via)], flat=True)
jumper("b1", [(island("b1", "R"), n_via), (island("b1", "R"), top)], [(island("b1", "R"), n_via), (island("b1", "R"), p_via)])
lateral("back_b", c("latch_b", -0.25))
lateral("mux_b", c("b2_mux", -0.25))
jumper("b2", [(c("latch_b", -0.25), p_via), (c("latch_b", -0.25), bottom), (c("b2_mux", -0.25), bottom), (c("b2_mux", -0.25), p_via)],
       [(c("latch_b", -0.25), p_via), (c("latch_b", -0.25), n_via), (c("b2_mux", -0.25), n_via), (c("b2_mux", -0.25), p_via)])
jumper("b2", [(island("latch_b", "R"), n_via), (island("latch_b", "R"), bottom)], [(island("latch_b", "R"), n_via)])
jumper("b2", [(c("b2_out"), p_via), (c("b2_out"), bottom)], [(c("b2_out"), p_via)])

# Q_N, qi and Q, each joined along both rows and through the rings at one column
lateral("q0", c("qi_cut"))
bars += [PolyBar([gate("q0"), gate("q2")], n_bridge), PolyBar([gate("q0"), gate("q2")], p_bridge)]
for y in (n_pad, p_pad):
    wire("Q_N", (c("qn_sd0"), y), (island("qn_sd2", "L"), y))
    wire("qi", (island("qi_cut", "L"), y), (c("qi_cut"), y))
    wire("Q", (c("q_sd0"), y), (c("q_sd2"), y))
wire("Q_N", (c("qn_sd0"), n_pad), (c("qn_sd0"), p_pad))
wire("qi", (island("qi_cut", "L"), n_pad), (island("qi_cut", "L"), p_pad))
wire("Q", (c("q_sd0"), n_pad), (c("q_sd0"), p_pad))

stick = Stick(columns=columns, contacts=contacts, bars=bars, wires=wires, jumpers=jumpers, taps=taps, rings=True,
              split_gap=1.75, left=clk_x + 0.24,
              pins={"D": (c("d", -0.5), p_pad), "RESET_B": (c("latch_a"), channel)})


flop = Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="D", clear="!RESET_B")

cell = Cell(
    module=ducat_det2r_1,
    stick=stick,
    function={"Q": "IQ", "Q_N": "IQN"},
    summary="dual-edge DET2 flip-flop with active-low asynchronous reset",
    storage=["a1", "a2", "b1", "b2"],
    flop=flop,
    study=True,
    added={
        "mpa_reset": "latch a forward NAND, holds a2 at 1 while RESET_B is low",
        "mna_reset": "latch a forward NAND, series device that RESET_B opens",
        "mpb_reset": "latch b forward NAND, holds b2 at 1 while RESET_B is low",
        "mnb_reset": "latch b forward NAND, series device that RESET_B opens",
        "mpqi": "inner inverter from m that drives the Q inverter, so that Q is not driven from the Q_N pin",
        "mnqi": "inner inverter from m that drives the Q inverter, so that Q is not driven from the Q_N pin",
    },
    dropped={
        "input inverter": (2, "D drives both pass gates directly, and the latches' forward NANDs take the reset"),
    },
    counterpart=KitCell("sg13g2_dfrbp_1", inputs=["CLK", "D", "RESET_B"], outputs=["Q", "Q_N"],
                        function={"Q": "IQ", "Q_N": "IQN"},
                        flop=Flop(clocked_on="CLK", next_state="D", clear="!RESET_B")),
)
