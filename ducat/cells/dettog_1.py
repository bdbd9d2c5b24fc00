import hdl21 as h

from ducat.cells import Cell, Flop, KitCell
from ducat.cells.det_parts import (Drawing, bottom, channel, clk_x, double, low_via, n_bridge, n_pad, n_poly, n_track, n_via,
                                   p_bridge, p_low, p_pad, p_poly, p_via, single, top, track_via, triple, wn, wp)
from ducat.devices import nmos, pmos
from ducat.layout.stick import Diff, Gate, PolyBar, PolyTap, Stick, Wire


@h.module
class ducat_dettog_1:
    CLK, T, RESET_B = h.Input(), h.Input(), h.Input()
    Q, CO = h.Output(), h.Output()
    VDD, VSS = h.Inout(), h.Inout()
    clkb, clkp, a1, a2, b1, b2, m, qn, x, tb, con = h.Signals(11)
    nx, na1, pa, ny, nb1, pb, pma, nma, pmb, nmb, nco = h.Signals(11)

    # clock inverter pair
    mpc0 = pmos(w=2 * wp, ng=2)(d=clkb, g=CLK, s=VDD, b=VDD)
    mnc0 = nmos(w=2 * wn, ng=2)(d=clkb, g=CLK, s=VSS, b=VSS)
    mpc1 = pmos(w=2 * wp, ng=2)(d=clkp, g=clkb, s=VDD, b=VDD)
    mnc1 = nmos(w=2 * wn, ng=2)(d=clkp, g=clkb, s=VSS, b=VSS)

    # toggle select: x is the complement of Q while T is high, and Q while T is low
    mpt = pmos(w=wp)(d=tb, g=T, s=VDD, b=VDD)
    mnt = nmos(w=wn)(d=tb, g=T, s=VSS, b=VSS)
    mpx_toggle = pmos(w=wp)(d=x, g=tb, s=qn, b=VDD)
    mnx_toggle = nmos(w=wn)(d=x, g=T, s=qn, b=VSS)
    mpx_keep = pmos(w=wp)(d=x, g=T, s=m, b=VDD)
    mnx_keep = nmos(w=wn)(d=x, g=tb, s=m, b=VSS)

    # latch a, transparent while CLK is low; its forward gate is a NAND with RESET_B
    mpa_pass = pmos(w=wp)(d=a1, g=clkp, s=x, b=VDD)
    mna_pass = nmos(w=wn)(d=a1, g=clkb, s=x, b=VSS)
    mpa = pmos(w=wp)(d=a2, g=a1, s=VDD, b=VDD)
    mna = nmos(w=wn)(d=a2, g=a1, s=nx, b=VSS)
    mpa_reset = pmos(w=wp)(d=a2, g=RESET_B, s=VDD, b=VDD)
    mna_reset = nmos(w=wn)(d=nx, g=RESET_B, s=VSS, b=VSS)
    mpa_hold = pmos(w=wp)(d=a1, g=clkb, s=pa, b=VDD)
    mpa_back = pmos(w=wp)(d=pa, g=a2, s=VDD, b=VDD)
    mna_hold = nmos(w=wn)(d=a1, g=clkp, s=na1, b=VSS)
    mna_back = nmos(w=wn)(d=na1, g=a2, s=VSS, b=VSS)

    # latch b, transparent while CLK is high
    mpb_pass = pmos(w=wp)(d=b1, g=clkb, s=x, b=VDD)
    mnb_pass = nmos(w=wn)(d=b1, g=clkp, s=x, b=VSS)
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

    # Q through an inner inverter, whose output also feeds the toggle select
    mpqn = pmos(w=2 * wp, ng=2)(d=qn, g=m, s=VDD, b=VDD)
    mnqn = nmos(w=2 * wn, ng=2)(d=qn, g=m, s=VSS, b=VSS)
    mpq = pmos(w=3 * wp, ng=3)(d=Q, g=qn, s=VDD, b=VDD)
    mnq = nmos(w=3 * wn, ng=3)(d=Q, g=qn, s=VSS, b=VSS)

    # carry, T and Q
    mpco_t = pmos(w=wp)(d=con, g=T, s=VDD, b=VDD)
    mpco_q = pmos(w=wp)(d=con, g=m, s=VDD, b=VDD)
    mnco_t = nmos(w=wn)(d=con, g=T, s=nco, b=VSS)
    mnco_q = nmos(w=wn)(d=nco, g=m, s=VSS, b=VSS)
    mpco = pmos(w=2 * wp, ng=2)(d=CO, g=con, s=VDD, b=VDD)
    mnco = nmos(w=2 * wn, ng=2)(d=CO, g=con, s=VSS, b=VSS)


# Between the latches m runs on Metal2 above the rows and RESET_B on the channel's poly. Where the two change
# places, RESET_B passes under the Metal2 of m on a hop at this level, over the NMOS ring.
duck = 1.29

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
put(Diff("x|VDD", "x|VSS", space=2.50), "x_a")

# carry: output inverter and NAND
put(Gate("con", "mpco", "mnco"), "co0")
put(Diff("CO", "CO"), "co")
put(Gate("con", "mpco", "mnco"), "co1")
put(Diff("VDD|VDD", "VSS|VSS", space=single), "nand_cut")
put(Gate("m", "mpco_q", "mnco_q"), "nand_m")
put(Diff("con", "~"), "con")
put(Gate("T", "mpco_t", "mnco_t"), "nand_t")
put(Diff("VDD|m", "con|qn", space=2.40), "t_cut")

# toggle select, with the inverter that makes tb between its two gates
put(Gate("T", "mpx_keep", "mnx_toggle"), "keep")
put(Diff("x|VDD", "x|VSS"), "x_keep")
put(Gate("T", "mpt", "mnt"), "tb_inv")
put(Diff("tb|x", "tb|x", space=single), "tb")
put(Gate("tb", "mpx_toggle", "mnx_keep"), "toggle")
put(Diff("qn|qn", "m|qn", space=1.40), "m_cut")

# inner inverter qn and output inverter Q
put(Gate("m", "mpqn", "mnqn"), "qn0")
put(Diff("VDD", "VSS"))
put(Gate("m", "mpqn", "mnqn"), "qn1")
put(Diff("qn|VDD", "qn|VSS", space=single), "qn_cut")
for finger in range(3):
    put(Gate("qn", "mpq", "mnq"), f"q{finger}")
    put(Diff("Q" if finger % 2 == 0 else "VDD", "Q" if finger % 2 == 0 else "VSS"), f"q_sd{finger}")
columns[-1] = Diff("Q|x", "Q|x", space=single)
at["x_b"] = at.pop("q_sd2")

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

# multiplexer half b, whose poly contacts stand past the last diffusion
put(Gate("clkp", "mpmb_clock", "mnmb_clock", split="clkb"), "mux_b_clock")
put(Diff("~", "~"))
put(Gate("b2", "mpmb", "mnmb"), "mux_b")
put(Diff("VDD", "VSS", space=0.80), "end")


def drop(net, x, low, high_end, vias):
    # every via on the NMOS pads of the toggle logic lies flat, because x runs under them on Metal2
    jumper(net, [(x, low), (x, high_end)], vias, flat=True)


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
lateral("pass_a", c("x_a", -0.56), rows="n")
drop("clkb", c("x_a", -0.56), n_via, low_via, None)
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
lateral("pass_a", c("x_a", -0.06), rows="p")
jumper("clkp", [(c("x_a", -0.06), track_via), (c("x_a", -0.06), p_via)], None)
lateral("pass_b", c("x_b"), rows="n")
wire("clkp", (c("x_b"), n_poly), (c("x_b"), n_track))
lateral("hold_b", c("b1", -0.25), rows="p")
jumper("clkp", [(c("b1", -0.25), track_via), (c("b1", -0.25), p_via)], None)
lateral("mux_b_clock", c("m_b", 0.5), rows="p")
jumper("clkp", [(c("m_b", 0.5), track_via), (c("m_b", 0.5), p_via)], None)
wire("clkp", (c("clkp"), n_track), (c("m_b", 0.5), n_track))

# RESET_B on the channel's Metal1 track through both latches, which is also its pin, and on poly between them
lateral("reset_a", c("m_a", 0.5))
lateral("reset_b", c("m_b", -0.5))
for x in (c("m_a", 0.5), c("m_b", -0.5)):
    jumper("RESET_B", [(x, n_via), (x, p_via)], [(x, n_via), (x, channel), (x, p_via)], flat=True)
reset_down, reset_up = c("latch_a", 0.67), c("na1", 0.15)
reset_back, reset_on = c("qn_cut", -0.62), c("qn_cut", 0.55)
wire("RESET_B", (c("m_a", 0.5), channel), (reset_down, channel))
wire("RESET_B", (reset_on, channel), (c("m_b", -0.5), channel))
for left, right in ((reset_down, reset_up), (reset_back, reset_on)):
    jumper("RESET_B", [(left, channel), (left, duck), (right, duck), (right, channel)], [(left, channel), (right, channel)])
taps += [PolyTap("RESET_B", (reset_up, channel)), PolyTap("RESET_B", (reset_back, channel))]
wires.append(Wire("RESET_B", [(reset_up, channel), (reset_back, channel)], layer="GatPoly"))

# m on poly in the channel through both latches, and on Metal2 above the rows between them
m_up, m_down = c("na1", -0.47), c("qn_cut")
for x in (island("m_a", "L"), island("m_b", "R")):
    taps.append(PolyTap("m", (x, channel)))
    jumper("m", [(x, n_via), (x, p_via)], [(x, n_via), (x, channel), (x, p_via)], flat=True)
taps += [PolyTap("m", (m_up, channel)), PolyTap("m", (m_down, channel))]
wires.append(Wire("m", [(island("m_a", "L"), channel), (m_up, channel)], layer="GatPoly"))
wires.append(Wire("m", [(m_down, channel), (island("m_b", "R"), channel)], layer="GatPoly"))
jumper("m", [(m_up, channel), (m_up, top), (m_down, top), (m_down, channel)], [(m_up, channel), (m_down, channel)])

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

# x under the rows from the pass gate of latch a to that of latch b, down from each island of x
x_islands = [island("x_a", "L"), island("x_keep", "L"), island("tb", "R"), island("x_b", "R")]
jumper("x", [(x_islands[0], p_via), (x_islands[0], bottom), (x_islands[-1], bottom), (x_islands[-1], p_via)],
       [(x_islands[0], n_via), (x_islands[0], p_via), (x_islands[-1], p_via), (x_islands[-1], n_via)])
for x in x_islands[1:-1]:
    jumper("x", [(x, p_via), (x, bottom)], [(x, n_via), (x, p_via)])

# con from the NAND to the carry inverter, along the channel
lateral("co0", c("x_a", 0.44))
bars += [PolyBar([gate("co0"), gate("co1")], n_bridge), PolyBar([gate("co0"), gate("co1")], p_bridge)]
drop("con", c("x_a", 0.44), n_via, p_via, [(c("x_a", 0.44), n_via), (c("x_a", 0.44), channel), (c("x_a", 0.44), p_via)])
drop("con", c("con"), channel, p_via, [(c("con"), channel), (c("con"), p_via)])
drop("con", island("t_cut", "L"), n_via, channel, [(island("t_cut", "L"), n_via), (island("t_cut", "L"), channel)])
wire("con", (c("x_a", 0.44), channel), (island("t_cut", "L"), channel))

# CO, its pin on the PMOS pad
drop("CO", c("co", 0.45), n_via, p_via, None)
wire("CO", (c("co"), n_pad), (c("co", 0.45), n_pad))
wire("CO", (c("co", -0.70), p_pad), (c("co", 0.45), p_pad))

# m down from its Metal2 to the NAND, the toggle select and the inner inverter
lateral("nand_m", c("nand_cut"))
drop("m", c("nand_cut"), n_via, top, [(c("nand_cut"), n_via), (c("nand_cut"), p_via)])
drop("m", island("t_cut", "R"), p_via, top, [(island("t_cut", "R"), p_via)])
lateral("qn0", c("m_cut"))
bars += [PolyBar([gate("qn0"), gate("qn1")], n_bridge), PolyBar([gate("qn0"), gate("qn1")], p_bridge)]
drop("m", c("m_cut"), n_via, top, [(c("m_cut"), n_via), (c("m_cut"), p_via)])
wire("m", (island("m_cut", "L"), n_pad), (c("m_cut"), n_pad))

# T: one pair of contacts and poly bars to all three of its gates, and its pin on the channel
t_x = c("t_cut", -0.45)
lateral("nand_t", t_x)
bars += [PolyBar([gate("nand_t"), gate("tb_inv")], n_bridge), PolyBar([gate("nand_t"), gate("tb_inv")], p_bridge)]
drop("T", t_x, n_via, p_via, [(t_x, n_via), (t_x, channel), (t_x, p_via)])
wire("T", (t_x, channel), (c("t_cut", 0.55), channel))

# tb from its inverter to the gate beside it
lateral("toggle", c("tb", 0.05))
drop("tb", island("tb", "L"), n_via, p_via, None)
for y in (n_pad, p_pad):
    wire("tb", (island("tb", "L"), y), (c("tb", 0.05), y))

# qn along the channel under the toggle select, and along both rows to the gates of Q
drop("qn", island("t_cut", "R"), n_via, channel, [(island("t_cut", "R"), n_via), (island("t_cut", "R"), channel)])
drop("qn", island("m_cut", "L"), channel, p_via, [(island("m_cut", "L"), channel), (island("m_cut", "L"), p_via)])
drop("qn", island("m_cut", "R"), n_via, p_via, [(island("m_cut", "R"), n_via), (island("m_cut", "R"), channel), (island("m_cut", "R"), p_via)])
wire("qn", (island("t_cut", "R"), channel), (island("m_cut", "R"), channel))
lateral("q0", c("qn_cut", -0.05))
bars += [PolyBar([gate("q0"), gate("q2")], n_bridge), PolyBar([gate("q0"), gate("q2")], p_bridge)]
for y in (n_pad, p_pad):
    wire("qn", (island("m_cut", "R"), y), (c("qn_cut", -0.05), y))

# Q, joined along both rows, with its pin on the PMOS pad
drop("Q", island("x_b", "L"), n_via, p_via, None)
for y in (n_pad, p_pad):
    wire("Q", (c("q_sd0"), y), (island("x_b", "L"), y))

# latch b: b1 over the top, b2 under the bottom
lateral("forward_b", c("latch_b", 0.25))
jumper("b1", [(island("b1", "L"), n_via), (island("b1", "L"), top), (c("latch_b", 0.25), top), (c("latch_b", 0.25), n_via)],
       [(island("b1", "L"), n_via), (island("b1", "L"), p_via), (c("latch_b", 0.25), p_via), (c("latch_b", 0.25), n_via)], flat=True)
jumper("b1", [(island("b1", "R"), n_via), (island("b1", "R"), top)], [(island("b1", "R"), n_via), (island("b1", "R"), p_via)])
lateral("back_b", c("latch_b", -0.25))
b2_x = c("end", 0.40)
lateral("mux_b", b2_x)
jumper("b2", [(c("latch_b", -0.25), p_via), (c("latch_b", -0.25), bottom), (b2_x, bottom), (b2_x, p_via)],
       [(c("latch_b", -0.25), p_via), (c("latch_b", -0.25), n_via), (b2_x, n_via), (b2_x, p_via)])
jumper("b2", [(island("latch_b", "R"), n_via), (island("latch_b", "R"), bottom)], [(island("latch_b", "R"), n_via)])
jumper("b2", [(c("b2_out"), p_via), (c("b2_out"), bottom)], [(c("b2_out"), p_via)])

stick = Stick(columns=columns, contacts=contacts, bars=bars, wires=wires, jumpers=jumpers, taps=taps, rings=True,
              split_gap=1.75, left=clk_x + 0.24,
              pins={"RESET_B": (c("latch_a"), channel), "T": (c("t_cut", 0.3), channel),
                    "CO": (c("co"), p_pad), "Q": (c("q_sd1"), p_pad)})

flop = Flop(clocked_on="CLK", clocked_on_also="!CLK", next_state="T^IQ", clear="!RESET_B")

cell = Cell(
    module=ducat_dettog_1,
    stick=stick,
    function={"Q": "IQ", "CO": "T&IQ"},
    summary="dual-edge toggle counter bit with carry and active-low asynchronous reset",
    storage=["a1", "a2", "b1", "b2"],
    flop=flop,
    checks_note="The checks are characterised after clock phases of 1 ns, and after phases of 5 ns, as the hit counter's "
                "10 ns clock gives, the hold of T rising fails at its table value at every corner on the rising edge of CLK "
                "and at the slow corners on the falling edge.",
    counterpart=KitCell("sg13g2_dfrbp_1", inputs=["CLK", "D", "RESET_B"], outputs=["Q", "Q_N"],
                        function={"Q": "IQ", "Q_N": "IQN"},
                        flop=Flop(clocked_on="CLK", next_state="D", clear="!RESET_B")),
    # the single-edge bit from kit cells: the XOR makes D = T ^ Q and the AND makes CO = T & Q
    companions=[
        KitCell("sg13g2_xor2_1", inputs=["A", "B"], outputs=["X"], function={"X": "(A^B)"}, pins={"Q": "A", "T": "B", "D": "X"}),
        KitCell("sg13g2_and2_1", inputs=["A", "B"], outputs=["X"], function={"X": "(A*B)"}, pins={"Q": "A", "T": "B", "CO": "X"}),
    ],
)
