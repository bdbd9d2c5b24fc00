# DUCAT

DUCAT is a library of hardened detector read-out cells for IHP SG13G2. Its cells
sit in 3.78 um rows on the kit's `CoreSite` and abut `sg13g2_stdcell`, so a block
can mix them with kit cells. The library centres on dual-edge (DET) flip-flops,
which halve clock power in pixel hit counters that idle between events.

Every cell starts as an hdl21 module with a stick diagram. The schematic netlist
is written from the module, and the layout generator reads the same module for
device sizes and nets, so LVS compares what the generator drew with the circuit.
Each cell is extracted, characterised at four corners and signed off with the
project's sign-off command.

## Cells

| cell | function | pins | compared with |
|---|---|---|---|
| `ducat_clkbuf_4` | clock buffer with matched rise and fall | A X | `sg13g2_buf_4` |
| `ducat_coldrv_4` | tri-state column driver, active-high enable, unstacked output stage | A OE Z | `sg13g2_ebufn_4` |
| `ducat_det2r_1` | DET2 flip-flop, active-low asynchronous reset, guard-ringed | CLK D RESET_B Q Q_N | `sg13g2_dfrbp_1` |
| `ducat_dettog_1` | DET toggle counter bit with carry, active-low asynchronous reset, guard-ringed | CLK T RESET_B Q CO | `sg13g2_dfrbp_1` with `sg13g2_xor2_1` and `sg13g2_and2_1` |

The datasheets are in `doc/cells/`. Each compares its cell with the kit cell of
the same job, its kit counterpart, extracted and characterised by the project's
own flow in the same run (see Kit counterparts). The cells of the plan that are
not built yet are listed in `signoff/pending`.

The clock buffer has the area of `sg13g2_buf_4` (8 sites) and a first stage of
1.38 and 0.82 um in two fingers, which drives an output stage of 4.48 and
2.60 um in four. The `clkbuf` bench drives the hit counter's clock net as the
block netlist has it: the clock pins of eight `ducat_dettog_1`, four
`ducat_det2r_1` and the `sg13g2_dfrbp_1` that stands in for the read strobe, as
cell instances with T and D low and RESET_B high, and 20 fF of wire. The row
`clkbuf_delay_match` takes the worst delay mismatch over input edges of
18.6 ps, 60 ps, 96.6 ps and 0.33 ns (20 % to 80 %). The fall is the slower
edge from fast input edges and the rise from 0.33 ns edges, most of all at the
fast corner, and the first stage's PMOS centres the two: in the `signoff run`
of this commit the mismatch lay between 4.6 % (fall slower, 18.6 ps, typical
corner) and 4.4 % (rise slower, 0.33 ns, fast corner), against the 5 % of the
row. The slower edge is faster than the slower edge of the kit's buffer, which
is not matched, and the project's row `clkbuf_beside_kit` holds this at every
corner from a 96.6 ps input edge into the lumped load of the same pins: the
twelve DET clock pins at 3.17 fF, the CLK capacitance of `ducat_det2r_1` and
`ducat_dettog_1` in the typical Liberty, the read strobe's 3.31 fF and 20 fF of
wire, 61.4 fF in all.

`ducat_det2r_1` is the DET2 flip-flop of *Low Power, Testable Dual Edge
Triggered Flip-Flops* (section 2): an internal clock inverter pair, two static
latches transparent on opposite clock levels, and an output multiplexer of two
clocked inverters that read the latches' second nodes. Q_N is driven from the
multiplexer's node m by an inverter of three fingers. Q is driven by an
inverter of three fingers from an inner inverter qi of one finger, which m also
drives, so neither output drives the other. D drives
both pass gates directly, and the forward gate of each latch is a NAND with
RESET_B, so a low RESET_B sets both latches' second nodes to 1 and Q to 0
whatever the clock does. The cell has 38 transistors against the paper's 34:
the four reset devices and the inner inverter are added and the paper's input
inverter is left out, as the datasheet lists. Its storage nodes are a1, a2, b1
and b2.

The rings cost area and speed. In the `make` run of this commit,
`ducat_det2r_1` is 31.68 um wide (119.8 um2), 2.3 times `sg13g2_dfrbp_1`, and
its clock-to-output delays at the typical corner, from a 96.6 ps clock edge
into 23.4 fF, are 414 to 645 ps, and those of the rising edge 1.9 to 2.4 times
those of `sg13g2_dfrbp_1` characterised by the same flow. Its devices are
0.28 um (NMOS) and 0.45 um (PMOS) wide where the rings leave no more, the two
clock inverters take about 190 ps of the path, and Q follows m through two
inverters. D loads 9.5 fF, because it drives both pass gates directly. In the
same run the clock pin's own energy with the data held, 29.7 fJ on the rising
and 21.0 fJ on the falling edge at the typical corner, comes to 25.4 fJ per
capture against 22.6 fJ for `sg13g2_dfrbp_1` from the same flow, so the saving
of a DET cell lies in the clock net, which switches at half the rate, and not
in the cell.

The Liberty loads the other output with 1 fF. The `det2r_loaded` bench of
`signoff run` loads Q and Q_N alike, with 23.4 fF and with 108 fF, and its row
`det2r_loaded_arcs` holds every clock-to-output and reset arc of both outputs
within 5 % or 2 ps of the Liberty at every corner. A loaded Q_N still makes Q
slightly faster than its table, since the slower Q_N edge couples less charge
back into m, which also drives qi. With 300 fF on Q_N, the most that the
Liberty allows, and 23.4 fF on Q, CLK rising to Q rising came out 5.1 %
faster than its table at the typical corner, just outside the 5 %, in a run of
the bench with those loads. The bench does not hold that case.

| pin | direction | function |
|---|---|---|
| CLK | input | captures D on both edges |
| D | input | data |
| RESET_B | input | clears Q while low, asynchronously |
| Q, Q_N | output | the state and its complement |

`ducat_dettog_1` is the bit of the hit counter. It keeps the clock inverter
pair, the two latches with their NAND forward gates and the multiplexer of
clocked inverters of `ducat_det2r_1`. An inner inverter of two fingers makes
qn from the multiplexer's node m, and Q follows qn through an inverter of three
fingers. The latches' input x comes from two transmission gates: qn while T is
high, so that each clock edge toggles Q, and m while T is low, so that each
edge keeps it. CO is a NAND of T and m with an inverter of two fingers, so the
carry from T to CO is two gate delays. The cell has 48 transistors and is
39.36 um wide (148.8 um2). Its storage nodes are a1, a2, b1 and b2, 1.92 um
apart at the closest pair, and the toggle logic lies between the latches,
where x reaches both pass gates.

| pin | direction | function |
|---|---|---|
| CLK | input | toggles Q on both edges while T is high |
| T | input | toggle enable, the carry of the bit below |
| RESET_B | input | clears Q while low, asynchronously |
| Q | output | the state |
| CO | output | T and Q, the carry to the bit above |

In the `make` run of this commit, from a 96.6 ps clock edge into 23.4 fF at the
typical corner, CLK to Q takes 653 and 754 ps (Q rising and falling) on the
rising edge and 835 and 609 ps on the falling edge, CLK to CO 726 to 904 ps and
T to CO 264 and 211 ps. The extraction adds about 17 fF of wiring to each of
the inner clock nets and 10 fF to m, which makes the cell about 2.3 times
slower than its schematic (finding G5 of the design review). In the hit
counter a count must ripple within half of the 10 ns clock period, from a clock
edge through CLK to CO of the first bit, or through CLK to Q of a synchroniser
stage and T to CO of the first bit, then through T to CO of six more bits to
the setup of T of the last bit. Read from the slow 125 C Liberty of the `make`
run of this commit, with the slower clock edge, output edge and setup at each
step, a 96.6 ps clock edge, each stage driven at the output slew of the stage
before and loaded by the next bit's T pin (5.4 fF) and 2 fF of wire, the path
takes 3.80 ns from CLK to CO (1.36 + 6 x 0.31 ns and a setup of 0.57 ns) and
3.70 ns through `ducat_det2r_1`. At 23.4 fF a stage it takes 4.89 ns either
way, close to the 5 ns (finding X2 of the design review). Clock skew and the
routed wires are not in these sums; the routed block's timing (see Block)
holds them. The CLK high and low pulses must be at least 798 and 842 ps wide
from fast edges at the typical corner, and 1,353 and 1,408 ps at slow 125 C,
because the second edge of a pulse toggles Q back and must find the first
toggle through the select. The `dettog_rate` bench of `signoff run` finds the
highest clock at which Q toggles on every edge with T held high, in two bits
whose first toggles come on a rising and on a falling edge. In the `signoff
run` of this commit it is 539.1 MHz at the typical corner, 332.9 MHz at slow
125 C, 337.4 MHz at slow 150 C and 851.1 MHz at the fast corner, against the
project's row `dettog_toggle_rate`, which asks for the block's 100 MHz.

## Using it

Two commands set up and run everything on a fresh machine:

    make         # every view of every cell, copied to the committed folders, and the datasheets
    make test    # every view and kit counterpart rebuilt, the block testbench, unit tests, cross-checks, the routed block, then one whole signoff run

`make setup` (run by both) creates `.venv` from `pyproject.toml` with hdl21,
ihp-hdl21, klayout and numpy, all taken from PyPI. `.ci/run` installs the system
packages it needs, runs `make setup` and `make test`, and prints
`signoff/pending`. The unit tests run a process for each test module, as many
at once as make has jobs (`JOBS`, by default the core count), the longest
first.

The project needs the tools that the machine provides: ngspice, KLayout, Magic,
Netgen, OpenSTA, Yosys, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`
(by default `/opt/orfs/flow`), the IHP SG13G2 kit in `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff run signoff/ducat.toml`
judges the library; only a last line of SIGNOFF PASS is signed off. A last line
of SIGNOFF OPEN means that everything that failed is on the pending list.

## Views

| folder | view | written by |
|---|---|---|
| `ducat/cells/` | hdl21 modules and stick diagrams | hand |
| `netlists/` | schematic netlists | `ducat.build netlist` |
| `build/gds/` | layouts (not committed) | `ducat.build gds` |
| `lef/` | LEF abstracts | `ducat.lef` |
| `build/extracted/` | extracted netlists (not committed) | `signoff extract` |
| `lib/` | Liberty, one file per corner | `ducat.char` |
| `verilog/` | Verilog models with specify blocks and timing checks, from the typical Liberty | `ducat.verilog` |
| `reports/constraints_typ_1p20V_27C.csv` | the first row of each setup and hold table at the typical corner beside its capture-only offset, for the Philips study | `ducat.char` |
| `build/kit/` | Liberty of the kit counterparts at two corners (not committed) | `ducat.kit` |
| `doc/cells/` | datasheets | `ducat.datasheet` |
| `benches/` | the `clkbuf` and `coldrv` benches of the specification, `kitbuf`, `det2r`, `det2r_loaded`, `dettog` and `dettog_rate` | hand |
| `tests/cases/constraints.sp`, `tests/cases/constraints_dettog.sp` | the decks of the `constraints` bench for `ducat_det2r_1` and for T of `ducat_dettog_1`, run by `ducat.constraint_deck` | hand |
| `rules/row.drc` | the row rules as a KLayout DRC deck | hand |
| `block/` | the hit counter's structural netlist, its testbench, and the flow configuration, constraints and step scripts of `make block` | hand |
| `build/block/` | the routed hit counter (not committed) | `make block` |

The row rules are stated once in `ducat/tech.py`, and the layout generator, the
LEF writer and `rules/row.drc` read them from there. The NWell edge at the cell
sides is at y = 1.75 um as in the kit's cells; 1.74 um is only an inner jog of
`sg13g2_dfrbp_1`.

## Guard rings

The storage cells are drawn inside two closed guard rings, a p+ ring on VSS
around the NMOS and an n+ ring on VDD around the PMOS, each of Activ 0.36 um
wide. The outer segments are the tie diffusions under the rails, the inner ones
run along the NWell edge at NW.f and NW.e from it, and the vertical segments
lie inside the outline, so kit cells abut on either side. The stick template
draws them when a stick diagram sets `rings`, and the numbers are in
`ducat/tech.py` (`ring`, `ring_band`, `ring_levels`).

| item | value |
|---|---|
| NMOS finger | at most 0.28 um, gate from y = 0.54 um (pSD.j from the ring) |
| PMOS finger | at most 0.45 um, gate up to y = 3.24 um (pSD.i) |
| ring contacts | gaps of at most 0.50 um, 0.75 um where one Metal1 wire crosses |
| storage spacing | diffusions of two storage nodes at least 1.0 um apart |

Inside the rings poly cannot reach from one row to the other, so every gate has
a poly contact in each row. NMOS contacts stand in breaks of the diffusion,
reached by poly bridges over the source and drain columns. PMOS gates of the
low track's net are contacted below the gate, the others in the same breaks.
Sources on VDD and VSS run their diffusion into the ring as butted ties and need
no Metal1. Four Metal1 tracks run along the cell: above the NMOS contacts, in
the channel between the rings, and below and beside the PMOS contacts. The
NMOS and PMOS halves of a net join through Metal2 jumpers, and where the two
nodes of a latch cross each other they do so on short Metal2 hops over the
rails. Every Metal2 shape is a jumper that the stick diagram lists, and the LEF
covers each with an obstruction. The pins are Metal1, and the pin of D has a
pad for a via whose Metal2 landing keeps clear of the jumpers beside it, so the
router reaches it. CLK crosses the rings on Metal1 through a widened contact
gap.

The generator refuses a ring whose contact gaps break the rule, and
`tests/test_storage.py` checks that the rings are closed and that no poly
crosses them, the gap rule just inside and just past both limits, that each
storage node named in the module is a labelled Metal1 net that reaches
diffusion (through Activ, Cont, Metal1, Via1 and Metal2), and the storage
spacing. The hardening deck and bench of the plan are not built yet and stand
in `signoff/pending`.

## Characterisation

`ducat.char` characterises every cell from its extracted netlist at the four
corners of the specification and writes `lib/ducat_CORNER.lib`. Delays are
taken at 50 % and slews from 20 % to 80 %, on the kit's 7 by 7 grid of input
slews (18.6 ps to 2.51 ns) and loads. As in the kit, the loads scale with the
drive strength that ends the cell name, so a drive-4 cell is characterised from
1 fF to 1.2 pF. Each kind of run is one ngspice deck, with all of its points in
one process and one thread, in its own folder under `build/char/`.

| figure | method |
|---|---|
| delay and slew | transient at each grid point, one edge each way |
| three-state enable | from the opposite rail, the output released just before the edge |
| three-state disable | OE at 50 % to the output current falling to 10 % of its enabled value, into a stiff source at mid-rail |
| input capacitance | charge over swing |
| three-state output capacitance | driver off, the larger of rising and falling charge over swing |
| internal energy | supply charge less standing current and the load's C V^2 |
| leakage by state | DC operating point |

Flip-flops are characterised from stored states. The measured edges are every
capturing clock edge that moves an output (both edges for a DET cell), every
clearing edge of RESET_B from each side state, and every edge of another input
that moves an output at once (T to CO of the toggle bit). One transient walks
from RESET_B low to the state that each measured edge starts from, and every
walk ends with the clock leaving its level and coming back while the other
inputs hold the stored state (see Stored states below). The walk writes the
voltage of every node, and each state then has a deck of its own, whose
transients start from it with every node of the cell held by `.ic` and
simulate one edge at each grid point, with the load on one output and the
lightest load on the others. Each table takes the slowest edge at each point.
One further transient walks through every measured edge at the fastest slew
and the lightest load. It gives each input pin's charge, and each of its delays
and slews must agree with the same edge started from its stored state within
2 ps or 5 %, the tolerance of sign-off's arcs check, or characterisation stops.
The two differ because a node that no device drives keeps, in the walk, the
level that the edge before left on it: the clear of `ducat_dettog_1` with CLK
high and T low came 2.7 % later from its stored state at the typical corner,
and an edge of a test flip-flop 1.3 ps earlier. The clock pin's
energy is measured with D equal to the stored state, for each edge, and the
output energy per output edge is the whole event less the load's C V^2, as in
the kit's Liberty. Leakage is measured for every input vector and stored state,
each state set by a transient and held at the operating point. Two faults of
the specification for `ducat_det2r_1`, CLK and its complement swapped at the
output multiplexer and one clocked inverter's output cut, are patches in
`tests/faults/` that change the module and the stick diagram alike, so that LVS
still matches and `signoff run` finds them in its logic check.

### Timing checks

Setup and hold of each data input (D, or T of the toggle bit) on each
capturing clock edge, recovery and removal of RESET_B on each edge, and the
minimum pulse widths of CLK high, CLK low and RESET_B low are searched at every
corner. Setup, hold, recovery and removal are
3 by 3 tables over the slews of the constrained pin (rows) and of the clock
(columns) at 18.6 ps, 0.516 ns and 2.51 ns, the kit's first, second and last
constraint slews. Pulse widths are tables of three points over the pin's own
slew, as in the kit, and a pulse is never narrower than its own ramp, so it
always reaches the rail.

| check | the stored state before the edge | a trial passes where |
|---|---|---|
| setup, recovery | the value that D (or the release of RESET_B) changes | Q is past 50 % towards the new value 1.1 times the early-data clock-to-Q after the clock edge, stays past 50 % and ends within 10 % of the rail |
| hold | the value other than the one D holds at the edge | the same, for the value of D at the edge |
| removal | cleared, with D = 1 | Q stays below 50 % and ends within 10 % of 0 |
| CLK pulse | the value other than D, which is held | Q takes the captured value in the same time and keeps it after the second edge |
| RESET_B pulse | 1, with CLK low and with CLK high | Q falls in 1.1 times the clear delay of a long pulse and stays low |
| setup of T rising, hold of T falling | 0 and 1 | Q toggles as for a setup of D |
| setup of T falling, hold of T rising | 0 and 1 | Q never crosses 50 % and ends within 10 % of the stored level, since the new T of 0 keeps the state |
| CLK pulse of the toggle bit | 0 and 1, T high | Q crosses 50 % towards the toggled level and, after the second edge toggles it back, ends within 10 % of the stored level |

Where more than one stored state lets the edge decide, as both states do for
T, each state is searched and the table takes the worse value at each point.
The states of one table are searched one after the other: a later state first
tries the worst value found so far at each point, and where it passes there the
point is done, since the table cannot take its own smaller value. The
reference of a T trial that must keep the state only sizes its window; it is
the toggle that the other value of T makes.

#### Stored states

Each trial starts from a state that the cell reached through clock edges, as
the architecture asks. The walk to a state takes the fewest input edges from
RESET_B low that end with the clock leaving its level and coming back while
the other inputs hold the stored state (D equal to it, T low, or RESET_B low
for a cleared state), and then moves those inputs to their levels with the
clock still. Where a shortest walk allows it, the other inputs reach their
held levels before the clock moves. Each clock phase lasts 1 ns with 31 ps
edges, the other inputs move 1 ns after the last clock edge, and every state is
taken 3 ns after that edge. The voltage of every node of the cell, the floating
nodes inside the clocked stacks among them, is then set by `.ic` at the start
of each trial. The delay runs from stored states start from the same states.

An operating point puts those floating nodes at their leakage levels (`pa` of
`ducat_det2r_1` near 1.04 V), where clock edges leave them at other levels
(near 0.61 V), and the setup and recovery of `ducat_det2r_1` came out up to
12 ps optimistic at slow 1.08 V 125 C from operating points (see Checks of the
project's own). The levels also depend on how long the clock phases before the
trial last: after a clock phase of 0.5, 1 and 2 ns, `pa` of `ducat_dettog_1`
sat at 0.67, 0.61 and 0.57 V at slow 125 C. The tables are characterised after
1 ns phases only. After 5 ns phases, as the hit counter's 10 ns clock gives,
the hold of T rising of `ducat_dettog_1` fails at its table value at every
corner on the rising clock edge, and at the slow corners on the falling edge.
Those tables are therefore optimistic at the block's clock, which the pending
row `check:clock_phase_history` holds. The hit counter itself is not affected,
because its T changes a CLK-to-CO delay after each edge.

The tables of commit b238b6d against those of fe7eaa1, each entry's change over
the four corners (later is positive, and a later setup, hold, recovery,
removal or pulse width is the pessimistic direction):

| cell | pin | check | table | moved, ps |
|---|---|---|---|---|
| `ducat_det2r_1` | CLK | min_pulse_width | fall | -0.2 to +1.3 |
| `ducat_det2r_1` | CLK | min_pulse_width | rise | +0.0 to +2.4 |
| `ducat_det2r_1` | D | hold_falling | fall | -0.9 to +13.3 |
| `ducat_det2r_1` | D | hold_falling | rise | -0.7 to +1.4 |
| `ducat_det2r_1` | D | hold_rising | fall | -7.2 to +0.2 |
| `ducat_det2r_1` | D | hold_rising | rise | -0.8 to +28.9 |
| `ducat_det2r_1` | D | setup_falling | fall | +1.3 to +12.5 |
| `ducat_det2r_1` | D | setup_falling | rise | +0.4 to +6.9 |
| `ducat_det2r_1` | D | setup_rising | fall | -18.9 to -0.1 |
| `ducat_det2r_1` | D | setup_rising | rise | +2.6 to +29.8 |
| `ducat_det2r_1` | RESET_B | recovery_falling | rise | +0.4 to +9.5 |
| `ducat_det2r_1` | RESET_B | recovery_rising | rise | +2.2 to +16.2 |
| `ducat_det2r_1` | RESET_B | removal_falling | rise | -12.2 to -0.6 |
| `ducat_det2r_1` | RESET_B | removal_rising | rise | -17.1 to +2.6 |
| `ducat_det2r_1` | RESET_B | min_pulse_width | fall | -1.7 to +0.0 |
| `ducat_dettog_1` | CLK | min_pulse_width | fall | -0.9 to +0.2 |
| `ducat_dettog_1` | CLK | min_pulse_width | rise | +0.0 to +1.2 |
| `ducat_dettog_1` | RESET_B | recovery_falling | rise | -0.7 to +11.1 |
| `ducat_dettog_1` | RESET_B | recovery_rising | rise | +2.1 to +14.9 |
| `ducat_dettog_1` | RESET_B | removal_falling | rise | -11.2 to -0.0 |
| `ducat_dettog_1` | RESET_B | removal_rising | rise | -24.2 to +1.2 |
| `ducat_dettog_1` | RESET_B | min_pulse_width | fall | -3.9 to +0.0 |
| `ducat_dettog_1` | T | hold_falling | fall | -0.0 to +5.6 |
| `ducat_dettog_1` | T | hold_falling | rise | -5.5 to -0.5 |
| `ducat_dettog_1` | T | hold_rising | fall | -0.9 to +16.9 |
| `ducat_dettog_1` | T | hold_rising | rise | -26.5 to -4.7 |
| `ducat_dettog_1` | T | setup_falling | fall | -1.8 to -0.2 |
| `ducat_dettog_1` | T | setup_falling | rise | +0.2 to +4.2 |
| `ducat_dettog_1` | T | setup_rising | fall | -14.6 to +2.2 |
| `ducat_dettog_1` | T | setup_rising | rise | -4.7 to +10.5 |

The largest moves lie in the last row (the slowest edge of the constrained
pin), where the early-data reference, with the data now at the fastest slew,
no longer overlaps the clock edge, and in the tables that the operating point
had made optimistic (setups, recoveries and a hold of T moved later by up to 13 ps in the
first row). Others moved earlier: the operating point had been pessimistic
there. The delay and slew tables from stored states moved by at most 5.0 ps,
or 0.66 %, either way at any corner (a comparison of the two commits' Liberty
files), within the 2 ps or 5 % that the walk check allows.

#### Search

The early-data clock-to-Q depends on the clock's slew and not on the data's, so
it is simulated once for each clock slew of a table (each pulse slew of a pulse
table), from the stored state, with the data edge (or the release of RESET_B)
at the fastest slew 2 ns before the clock edge, and for a hold with D keeping
its value. Each trial simulates one capturing edge in a window that ends three
early-data delays after the last input edge. Each table is one ngspice deck
whose control script runs the whole search.

A trial that is judged by its push-out also gives h, the logarithm of its
excess push-out (its clock-to-Q less the early-data delay) over the allowed
excess of 10 %. The push-out is flat where the data come early, and near the
bound its logarithm is close to straight, so the search steps by the secant
on h: the first step of a point follows the slope of h at the point before,
and each trial is set 0.125 ps past the estimate towards passing. It stops at
a passing trial within 0.25 ps of the estimate that its own h gives, or
0.125 ps past the estimate of a failing one within 0.25 ps below it, or at a
bracket of 0.5 ps. A trial that must keep its output (removal, T falling before
or rising after the edge) has no push-out, and its output either stays or
moves all the way, so its search halves a bracket to 1 ps, as before; such a
trial stops as soon as its output crosses 50 %, since it has failed then. Where
h is not known (the output never crossed, or crossed no later than with early
data) or an estimate leaves the bracket, the search halves the bracket or
doubles its step away from the last trial. A point starts from the value that
three searched neighbours predict (v(i, j') + v(i', j) - v(i', j')), or from
its neighbour's value moved by the change of the early-data delay along a row
(earlier for a setup or a recovery, later for a hold or a removal, scaled by
what the move before along the row showed) and by a quarter of the change of
the constrained pin's ramp down a column (half as much for the second move
down). The first point starts from zero, or from the ramp for a pulse.

Against a bisection to 0.01 ps on the same stored states, the eight setup and
hold tables and the two recovery tables of `ducat_det2r_1` at slow 125 C came
out 0.00 to 0.25 ps later (never earlier), and the two removal tables 0.03 to
0.83 ps later; the search that this replaced, which stopped at a bracket of
1 ps, came out up to 1 ps later. The kit counterpart `sg13g2_dfrbp_1` gets the
same tables for its rising edge.

At the typical corner the search also finds, for the cells of the Philips
study, the capture-only offset of each setup and hold entry along the first
row of the tables (the fastest edge of
D), the method of *Low Power, Testable Dual Edge Triggered Flip-Flops*
(section 3.2), at which Q merely ends at the new value.
`reports/constraints_typ_1p20V_27C.csv` holds it beside the Liberty value for
the Philips study. In the `make` run of this commit the two differ by 2 to
119 ps for `ducat_det2r_1`, 7 ps at the median, which is the margin that
finding S2 of the design review asks for. The other two rows are left out of
the report to save about 90 s of CI time on two cores.

The `constraints` bench tests every check of `ducat_det2r_1`, and the setup and
hold of T of `ducat_dettog_1` on both clock edges from both stored values of Q,
in two decks written by hand (see Checks of the project's own), at two grid
points that are each other's transpose: 18.6 ps on the constrained pin with
0.516 ns on the clock, and 0.516 ns on the constrained pin with 18.6 ps on the
clock, pulse widths at 18.6 ps at both. Each value must pass at its Liberty
value plus 2 ps and fail at minus 5 ps, so that a table 3 ps optimistic is a
miss. The decks reach their states through clock edges too, timed as in the
characteriser's walk, and share no code with it. The recovery, removal and
pulse widths of `ducat_dettog_1` are not cross-checked yet, which the pending
row `check:constraints_dettog_reset` holds.

### Characterisation cost

Input edges count every edge of every input source that a transient
simulates, which is what sets ngspice's time; transients and input edges do
not depend on the machine, ngspice seconds do. The tables below compare two
`make characterisation JOBS=4` runs of the four cells at the four corners on
this machine, each limited to cores 4 to 7 by `taskset`: the run before is
commit fe7eaa1, while a search of this work's drafts used cores 0 to 3, and the
run after is the commit that brought the clocked states and the secant
search, while the characterisation of fe7eaa1 ran again on cores 0 to 3. The
delay runs (probe), which did not change, took 0.90 to 1.22 times as long in
the second run, which is the noise of the seconds between the two.

`ducat_det2r_1`, transients / input edges / ngspice s, before and after:

| table kind | typ, before | typ, after | slow 125 C, before | slow 125 C, after | fast, before | fast, after | slow 150 C, before | slow 150 C, after |
|---|---|---|---|---|---|---|---|---|
| setup | 474 / 948 / 101.6 | 298 / 596 / 87.5 | 323 / 646 / 65.4 | 169 / 338 / 41.1 | 332 / 664 / 77.3 | 186 / 372 / 42.4 | 320 / 640 / 65.6 | 163 / 326 / 33.0 |
| hold | 496 / 956 / 92.6 | 301 / 590 / 83.3 | 366 / 696 / 62.2 | 166 / 320 / 33.2 | 366 / 696 / 72.9 | 208 / 404 / 36.7 | 359 / 682 / 61.9 | 171 / 330 / 29.5 |
| recovery | 159 / 318 / 35.1 | 75 / 150 / 31.0 | 149 / 298 / 31.2 | 68 / 136 / 16.7 | 155 / 310 / 37.6 | 76 / 152 / 18.9 | 146 / 292 / 30.9 | 71 / 142 / 15.3 |
| removal | 203 / 406 / 43.5 | 147 / 294 / 48.0 | 205 / 410 / 42.4 | 149 / 298 / 43.7 | 204 / 408 / 48.2 | 147 / 294 / 30.3 | 216 / 432 / 44.9 | 150 / 300 / 28.8 |
| pulse | 102 / 204 / 24.0 | 60 / 120 / 18.6 | 99 / 198 / 21.0 | 59 / 118 / 24.2 | 104 / 208 / 25.5 | 58 / 116 / 21.9 | 101 / 202 / 21.9 | 58 / 116 / 13.7 |
| probe | 728 / 728 / 139.4 | 728 / 728 / 169.9 | 728 / 728 / 130.3 | 728 / 728 / 147.1 | 728 / 728 / 145.6 | 728 / 728 / 132.9 | 728 / 728 / 124.6 | 728 / 728 / 123.4 |
| walk | 1 / 24 / 2.7 | 1 / 24 / 5.0 | 1 / 24 / 2.8 | 1 / 24 / 2.7 | 1 / 24 / 2.7 | 1 / 24 / 2.9 | 1 / 24 / 2.6 | 1 / 24 / 2.8 |
| state | 10 / 27 / 2.8 | 10 / 47 / 4.5 | 10 / 27 / 2.6 | 10 / 47 / 5.0 | 10 / 27 / 2.7 | 10 / 47 / 4.8 | 10 / 27 / 2.5 | 10 / 47 / 4.4 |
| clock | 7 / 49 / 4.8 | 7 / 49 / 8.1 | 7 / 49 / 6.6 | 7 / 49 / 4.5 | 7 / 49 / 4.7 | 7 / 49 / 4.7 | 7 / 49 / 4.6 | 7 / 49 / 4.5 |
| leakage | 0 / 0 / 4.1 | 0 / 0 / 4.5 | 0 / 0 / 4.1 | 0 / 0 / 4.0 | 0 / 0 / 3.8 | 0 / 0 / 4.0 | 0 / 0 / 3.9 | 0 / 0 / 4.1 |
| all | 2,180 / 3,660 / 450.6 | 1,627 / 2,598 / 460.4 | 1,888 / 3,076 / 368.6 | 1,357 / 2,058 / 322.2 | 1,907 / 3,114 / 421.0 | 1,421 / 2,186 / 299.5 | 1,888 / 3,076 / 363.4 | 1,359 / 2,062 / 259.5 |

`ducat_dettog_1`, transients / input edges / ngspice s, before and after:

| table kind | typ, before | typ, after | slow 125 C, before | slow 125 C, after | fast, before | fast, after | slow 150 C, before | slow 150 C, after |
|---|---|---|---|---|---|---|---|---|
| setup | 762 / 1,488 / 240.6 | 421 / 830 / 144.4 | 765 / 1,494 / 237.5 | 422 / 832 / 148.3 | 770 / 1,504 / 251.3 | 440 / 868 / 129.2 | 746 / 1,456 / 224.0 | 419 / 826 / 111.4 |
| hold | 769 / 1,502 / 240.2 | 368 / 724 / 135.1 | 744 / 1,452 / 232.0 | 364 / 716 / 140.0 | 765 / 1,494 / 246.3 | 367 / 722 / 108.7 | 731 / 1,426 / 221.5 | 364 / 716 / 103.4 |
| recovery | 159 / 318 / 51.6 | 78 / 156 / 43.8 | 151 / 302 / 49.1 | 71 / 142 / 31.9 | 160 / 320 / 54.8 | 87 / 174 / 31.6 | 150 / 300 / 48.4 | 68 / 136 / 22.8 |
| removal | 209 / 418 / 62.6 | 147 / 294 / 53.5 | 207 / 414 / 62.8 | 154 / 308 / 63.0 | 203 / 406 / 65.4 | 143 / 286 / 37.7 | 216 / 432 / 64.4 | 152 / 304 / 38.5 |
| pulse | 146 / 292 / 58.6 | 101 / 202 / 45.6 | 169 / 338 / 83.5 | 117 / 234 / 63.8 | 122 / 244 / 51.3 | 80 / 160 / 31.1 | 170 / 340 / 69.2 | 116 / 232 / 42.9 |
| probe | 840 / 840 / 212.8 | 840 / 840 / 246.3 | 840 / 840 / 201.8 | 840 / 840 / 248.5 | 840 / 840 / 218.2 | 840 / 840 / 210.4 | 840 / 840 / 195.5 | 840 / 840 / 197.8 |
| walk | 1 / 28 / 4.8 | 1 / 28 / 5.7 | 1 / 28 / 5.3 | 1 / 28 / 5.0 | 1 / 28 / 5.0 | 1 / 28 / 5.1 | 1 / 28 / 5.0 | 1 / 28 / 5.0 |
| state | 10 / 27 / 3.8 | 10 / 51 / 7.4 | 10 / 27 / 3.5 | 10 / 51 / 11.0 | 10 / 27 / 4.2 | 10 / 51 / 8.1 | 10 / 27 / 3.6 | 10 / 51 / 6.2 |
| clock | 7 / 56 / 7.5 | 7 / 56 / 10.6 | 7 / 56 / 8.9 | 7 / 56 / 7.4 | 7 / 56 / 7.6 | 7 / 56 / 9.0 | 7 / 56 / 7.2 | 7 / 56 / 7.2 |
| leakage | 0 / 0 / 5.5 | 0 / 0 / 7.2 | 0 / 0 / 5.7 | 0 / 0 / 5.1 | 0 / 0 / 5.3 | 0 / 0 / 5.6 | 0 / 0 / 5.1 | 0 / 0 / 5.3 |
| all | 2,903 / 4,969 / 888.0 | 1,973 / 3,181 / 699.6 | 2,894 / 4,951 / 890.1 | 1,986 / 3,207 / 724.0 | 2,878 / 4,919 / 909.4 | 1,975 / 3,185 / 576.5 | 2,871 / 4,905 / 843.9 | 1,977 / 3,189 / 540.5 |

Over the four corners the constraint searches of both cells took 12,993
transients, 25,554 input edges and 3,621 ngspice s before, and 7,259
transients, 14,374 input edges and 2,225 s after (0.56, 0.56 and 0.61), and all
of the characteriser's ngspice time fell from 5,209 s to 3,963 s (0.76) in
these runs. Five changes did it,
each at equal or better accuracy:

- one early-data reference for each clock slew of a table, with the data at
  the fastest slew, where each grid point had its own;
- the secant on the logarithm of the excess push-out (see Search), where the
  bracket was narrowed on the voltage margin;
- starting points moved along a row by the change of the reference delay and
  down a column by a share of the change of the ramp;
- a later stored state of a table tries the worst value so far first, which
  halved the cost of the toggle bit's second state;
- a trial that must keep its output stops once the output crosses 50 %.

A looser truncation tolerance for the search (trtol=1 against 0.15) halved
the time of a trial at the typical corner but moved a hold at the slow corner
by up to 7 ps, and a longest time step of a tenth of the window against a
twentieth saved nothing, so neither was taken. The plan's target, at most
0.6 times the 5,581 s of ngspice time that the 2-core CI run of fe7eaa1 spent,
is judged on the 2-core CI run under CI time below, and the pending row
`check:characterisation_cost` holds it while it is not met.

The clock buffer's rise and fall delays are matched from 18.6 ps to 0.33 ns
input edges (20 % to 80 %) into the hit counter's clock pins. The `clkbuf`
bench holds the match, the 0.33 ns edge also in the project's own row
`clkbuf_delay_match_slow_input`.

## Kit counterparts

`make kit` (a step of `make test`) takes each kit cell that a DUCAT cell names as
its counterpart, or as a part of it, extracts it from the kit's layout and schematic with
`signoff extract signoff/ducat.toml CELL`, and characterises it with
`ducat.char` at the typical corner and at slow 125 C, on the load grid of the
DUCAT cell that names it. The Liberty files go to `build/kit/kit_CORNER.lib`,
which no view of the library reads. A counterpart's function, pins and enable
are described once, in the module of the DUCAT cell, with the kit's names for
pins that differ (`TE_B` of `sg13g2_ebufn_4` for `OE`). `python -m ducat.kit
extract NAME` stops with a message for a name that no DUCAT cell gives as its
counterpart, and for a counterpart that the kit does not hold.

The counterpart of `ducat_dettog_1` is the single-edge bit that a user would
build from kit cells: `sg13g2_dfrbp_1` with `sg13g2_xor2_1` making D from T and
Q, and `sg13g2_and2_1` making CO. Its datasheet adds the three cells' areas
and input capacitances, takes CLK to Q from the flip-flop with the two gates'
inputs added to its load, and CLK to CO as that delay plus the AND gate's, at
the flip-flop's output slew. The clock energy is the flip-flop's, measured
with T low, and energy per counting edge divides a cycle's energy by the one
edge a cycle at which the kit bit can count and the two of the DET bit.

The datasheets put each cell beside its counterpart from this run at both
corners, at an input slew of 96.6 ps and the second load of the drive's grid.
The kit's shipped Liberty, made with another extraction and another
characteriser, is a further column for reference. The `kitbuf` bench simulates
`sg13g2_buf_4` on its own into 93.6 fF from 96.6 ps and from 329.4 ps input
edges, the second point off the tables' diagonal, and `ducat.crosscheck`
compares both of its delays at each point with the counterpart Liberty within
5 %.

## Block

`block/ducat_hitcounter.v` is the structural netlist of the 8-bit DET hit
counter with its tri-state read-out. Cells that are not built yet have
stand-ins, each a row of `signoff/pending`.

| part | cells |
|---|---|
| clock root | `ducat_clkbuf_4` |
| hit input | `sg13g2_inv_1`, standing in for `ducat_invguard_1` |
| hit latch | two cross-coupled `sg13g2_nand2_1` and an `sg13g2_nor2b_1` for the clear, standing in for `ducat_hitlatch_1` |
| synchroniser | three `ducat_det2r_1`, the second standing in for `ducat_det2r_2`, and `sg13g2_and2_1` making T0 |
| counter | 8 `ducat_dettog_1`, T chained through CO |
| overflow flag | `ducat_det2r_1` with `sg13g2_or2_1`, standing in for `ducat_det1_1` |
| read strobe | `sg13g2_dfrbp_1`, standing in for `ducat_set2_1` |
| read-out | 8 `ducat_coldrv_4` on DOUT[7:0] |

| port | direction | function |
|---|---|---|
| CLK | input | clock, 10 ns period, counting on both edges |
| RESET_B | input | clears the count, the flag and the synchroniser while low, and the hit latch while low with HIT low |
| HIT | input | a hit while high, of any width |
| READ | input | taken by the read strobe on each rising clock edge |
| DOUT[7:0] | output | the count while the read strobe holds READ high, else high impedance |
| OVF | output | set when the count wraps, held until reset |

A hit sets the hit latch at once. The first synchroniser stage takes the latch
on the next clock edge and the second stage one edge later. T0 is the second
stage's output AND NOT the third's, so it is high for exactly one edge interval
on each rising synchronised hit, and the counter counts once. The second
stage's output resets the latch. The latch is set dominant, so a hit that is
still high keeps it set, and it re-arms only after the hit has gone low and the
second stage has seen the latch low. RESET_B low also resets it, so a block
reset after a hit has ended leaves no hit behind (findings R4 and S1 of the
design review). A hit that is still high when RESET_B rises sets the latch
again and is counted after the reset, which the stand-in latch cannot avoid
and the pending row `testbench:reset_during_a_50_ns_hit` holds.

READ is synchronous. The read strobe takes it on each rising clock edge, so
DOUT drives the count from a clock-to-output after the first rising edge with
READ high and floats from a clock-to-output after the first rising edge with
READ low, and a READ pulse that spans no rising edge is not seen.

`block/ducat_hitcounter_tb.v` is the block's testbench. `ducat.blocksim` runs
it in Icarus Verilog on the DUCAT cells' Verilog models with their specify
delays and on the kit's models of the stand-ins, whose specify blocks it
leaves out, since Icarus cannot read them and all their delays are zero.
`make testbench` runs it in `make test`, and `tests/test_block.py` in the unit
tests. Each case raises READ between two rising edges, reads DOUT 1 ns after
the next rising edge, lowers READ, and checks that DOUT floats 1 ns after the
rising edge after that. A case that fails is a listed miss only where the
pending list holds it in a row keyed `testbench:` and its name.

| case | expected count |
|---|---|
| after reset | 0 |
| a hit of 2 ns, shorter than one edge interval | 1 |
| a hit of 5 ns, one edge interval | 2 |
| a hit of 50 ns, ten edge intervals | 3 |
| 100 pairs of 1 ns hits 19 ns apart, started 0.05 to 9.95 ns after a rising edge in steps of 0.1 ns | 203 |
| a 1 ns reset as a 1 ns hit ends 2 ns after a falling edge, with the first stage still low | 0 |
| a 1 ns reset after the first stage has taken a hit and before the second has | 0 |
| a hit after those resets | 1 |
| a 1 ns reset 30 ns into a 50 ns hit that has been counted | 0 |

In the run of `make testbench` on this commit every case passed but the last,
which counted 1, the listed miss. The latch re-arms only after the second
stage has seen it low, so the shortest spacing of 1 ns hits is 19 ns: with the
pairs 18.9 ns apart, the same sweep loses hits at some phases. The unit tests
plant two faults in copies of the netlist: a reset-dominant latch counts the
50 ns hit more than once, and a latch cleared by the synchronised copy alone
reads 1 after each reset with the latch set.

`make block` places and routes the block with OpenROAD-flow-scripts on the
`ihp-sg13g2` platform (`block/config.mk`). Synthesis is skipped for the
structural netlist, and DUCAT's LEF, GDS and Liberty are added to the
platform's. Before floorplan repair, `block/keep.tcl` joins the supplies and
sets `dont_touch` on every instance and on the clock net, since OpenROAD's
global connection skips instances marked so. Clock tree synthesis skips the
clock net (`block/clock.tcl`), so `ducat_clkbuf_4` drives all 13 clock pins
itself. `block/pdn.tcl` feeds the rails from a core ring alone, because the
platform's stripes short the DET cells' Metal2 beside their rails (finding B1
of the design review). The rows are filled with the kit's fill cells alone,
since the platform's list also holds decap cells and `sg13g2_decap_4` beside
`sg13g2_and2_1` breaks the kit's M1.b. `ducat.blockcheck` then finds every
instance of the structural netlist in the routed one with the same net on each pin, and fails
on any cell that the flow added but fill, decap, antenna and tap cells.
`block/slack.tcl` times the routed
block in OpenSTA with its extracted parasitics at slow 1.08 V 125 C, for every
pair of launching and capturing clock edge, and fails on negative slack.
`block/constraint.sdc` sets the 10 ns clock, 2 ns of input delay on READ and
RESET_B, 2 ns of output delay, 500 fF on each DOUT line, and no timing from
HIT, which is asynchronous. `signoff run` judges the routed GDS with the kit's
DRC and LVS (`[routed]` in `signoff/ducat.toml`). Routed results stay in
`build/block` and are never committed.

In the run of `make block` on this commit (`JOBS=8`, 133 s of wall time), the
die was 141.12 by 147.42 um with a core of 100.8 by 102.06 um at 19 %
utilisation, the detailed router left no violation, all 28 instances were kept
and none were added but fill cells. The worst slacks at slow 1.08 V 125 C were:

| check | CLK rise to rise | rise to fall | fall to rise | fall to fall |
|---|---|---|---|---|
| setup | 5.861 ns | 1.396 ns | 0.678 ns | 6.197 ns |
| hold | 0.658 ns | 5.813 ns | 5.736 ns | 0.591 ns |

The worst setup is from `bit2` on a falling edge to DOUT[2] against the output
delay. Between cells it is the count's ripple from the synchroniser's second
stage on a rising edge, through T0 and the eight T-to-CO stages, to the
overflow flag on the falling edge: it arrives 3.52 ns after the clock root's
edge, with 0.28 to 0.31 ns a stage, as the hand sum under Cells takes from
the Liberty tables (0.31 ns). The kit ships
no Liberty of its cells at 150 C, so the hot corner is not timed
(`check:block_hot_corner`). The platform has no tap cells and `ducat_tap_1` is
not built, so the block has no taps yet (`check:tap_policy`).

## Liberty reading

The Liberty reader in `ducat.liberty` is the project's own. The package
liberty-parser 0.0.29 from PyPI was tried in its place after
`.venv/bin/python -m pip install liberty-parser`, with its `parse_liberty`
called on each Liberty file that the project reads. It reads all six Liberty
files of the kit, but it turns the wire load names 0_1k and 0_5k of their
`wire_load_from_area` attributes into the numbers 1.0k and 5.0k and keeps the
backslash and the newline inside continued `statetable` strings. Its groups
carry no line numbers, and on `tests/cases/garbled_string.lib` it stops with an
error on line 10 at the end of the file, where the own reader names line 7, on
which the string opens. It also took about 0.7 s for each of the kit's files
against 0.3 s for the own reader. The own reader therefore stays, and the
package was removed from the environment again.

## Checks of the project's own

| check | what it holds | run by |
|---|---|---|
| `ducat.rowcheck` | site, rails, rail pins across the full width, pin access, NWell and pSD edges, ties | `make test` (layouts) |
| netlist sizes | every width and length between 0.13 um and 20 um | `ducat.build netlist`, unit tests |
| `ducat.crosscheck` | each Liberty figure that `signoff run` does not simulate, against a bench figure from `signoff sim` at the typical corner, as listed in `signoff/crosscheck.toml`: the Z capacitance of `ducat_coldrv_4` within 10 % of `off_capacitance_ff`, its disable times and OE energy within 5 %, the clock buffer's energy of each edge within 5 %, both delays of the kit counterpart `sg13g2_buf_4` at two points against the `kitbuf` bench within 5 %, and three clock-to-output delays of `ducat_det2r_1` against the `det2r` bench within 5 %, among them the two falling-edge arcs that `signoff run` reports it cannot reach with an input sequence | `make test` (crosscheck), unit tests |
| `ducat.kit` | an unknown or absent kit cell stops the counterpart step | `make test` (kit), unit tests |
| `ducat.energy` | the clock buffer's internal energy of each edge within 35 % of a hand calculation from the extracted capacitance and the kit's zero-bias model constants | `make test` (crosscheck), unit tests |
| `ducat.char` | a missing netlist, an ngspice error or an unread measurement stops the characteriser with a non-zero exit; a flip-flop whose output does not follow its flop description stops it too, and so does a delay or slew from a stored state more than 2 ps or 2 % faster, or 2 ps or 5 % slower, than the same edge in the walk | unit tests, every corner of `make characterisation` |
| `ducat.liberty.check_every_edge` | every DET cell of the typical Liberty has arcs from both clock edges to every output that shows its state, and every flip-flop has the setup and hold of each data pin and the recovery and removal of its clear on each capturing edge | unit tests |
| `constraints` bench (`ducat.constraint_deck`, `tests/cases/constraints.sp` and `tests/cases/constraints_dettog.sp`) | every setup, hold, recovery, removal and pulse width of `ducat_det2r_1`, and the setup and hold of T of `ducat_dettog_1` on both edges from both stored values, at two grid points (18.6 ps on the constrained pin with 0.516 ns on the clock, and the transpose) passes at its Liberty value plus 2 ps and fails at minus 5 ps, judged by the characteriser's criterion from states reached through clock edges, in decks written by hand, at every corner; a copy of the characteriser with the operating-point start put back (`tests/cases/char_operating_point_start.patch`) searches the bench's points of `ducat_det2r_1` at slow 125 C on the current netlist and the bench must report misses on them, while an unchanged copy must give none | `signoff run` (row `constraint_crosscheck`), unit tests (`tests.test_constraint_deck`, `tests.test_operating_point_start`) |
| `ducat.loaded_arcs` (`det2r_loaded` bench) | every clock-to-output and reset arc of both outputs of `ducat_det2r_1` from 96.6 ps edges, with 23.4 fF and with 108 fF on both Q and Q_N, lies within 5 % or 2 ps of the Liberty at its grid point, the clear taken at the slower of its two clock levels; a missing, repeated or garbled figure, a missing Liberty or table, or a bench load off the grid stops it | `signoff run` (row `det2r_loaded_arcs`), unit tests |
| `ducat.layout.labels` | each storage node named in a module is a labelled net that reaches diffusion, and storage diffusions keep 1.0 um | unit tests |
| `ducat.access` | every signal pin of every cell is routed by OpenROAD's detailed router on the `ihp-sg13g2` platform of OpenROAD-flow-scripts, Metal2 to Metal5, in a design of its own with the cell at seven offsets of the Metal2 track grid in both row orientations, with no pin left without an access point and no violation | `make test` (access), unit tests |
| `ducat.blocksim` | the block testbench compiles and runs, every line it prints is read, its summary agrees with its cases, and every case passes but those that the pending list holds, which must fail | `make test` (testbench), unit tests |
| `ducat.blockcheck` | every instance of the structural netlist is in the routed netlist with the same cell and the same net on each pin, and the flow added no cell but fill, decap, antenna and tap cells | `make test` (block), unit tests |
| ring contact gaps | at most 0.50 um, or 0.75 um where exactly one Metal1 wire crosses, on both inner ring segments | the layout generator, unit tests |

The hand calculation leaves out short-circuit current and counts gate charge
only above an assumed 0.4 V threshold. In the crosscheck step of `make test` at
the typical corner it came out 18 % (fall) and 34 % (rise) above the
characterised energy of the re-sized clock buffer, which catches a factor of 2.
The bench comparisons at 5 % check each edge. The hand calculation cannot catch
an error of 1.3 times, which stays a listed miss (`tests.test_energy`, case
`test_energy_times_1p3`).

## CI time

CI must end within 60 minutes on the machine that runs it, and its time on 2
cores is stated beside that. The table gives the wall time of each
step of `.ci/run` on clean clones with an empty HOME on this machine's 8 cores:
two clones of commit 980b297 run at the same time, one limited to cores 0 to 5
by `taskset -c 0-5` and one to cores 6 and 7 by `taskset -c 6,7`, and a clone
of commit 5566bd0 on cores 0 to 5 while another run used cores 6 and 7. During
part of the 6-core run of 980b297 a flow of another task also used cores 0 to
5. Commit 5566bd0 adds the block testbench and `make block`. A clone of commit
7c1095b ran alone on all 8 cores; it adds the `det2r_loaded` bench and drives
the `clkbuf` bench into the real clock pins from four input edges, which takes
about 110 s a corner and runs again in the cross-checks.

| step | 8 cores (7c1095b) | 6 cores (5566bd0) | 6 cores (980b297) | 2 cores (980b297) |
|---|---|---|---|---|
| `make setup` (venv and packages) | 32 s | 19 s | 20 s | 20 s |
| layouts (netlists, GDS, LEF, row rules) | 22 s | 15 s | 14 s | 16 s |
| pin access routed by OpenROAD | 139 s | 74 s | 70 s | 69 s |
| extraction | 7 s | 3 s | 3 s | 4 s |
| characterisation, 4 corners | 1,104 s | 1,025 s | 1,062 s | 2,939 s |
| kit counterparts, 2 corners | 113 s | 86 s | 94 s | 216 s |
| Verilog models | 1 s | 0 s | 0 s | 0 s |
| block testbench | 0 s | 1 s | | |
| datasheets for the rebuilt check | 5 s | 2 s | 3 s | 3 s |
| unit tests | 419 s | 253 s | 277 s | 337 s |
| cross-checks | 178 s | 58 s | 66 s | 62 s |
| hit counter placed and routed (`make block`) | 102 s | 61 s | | |
| `signoff run` | 1,151 s | 577 s | 558 s | 1,668 s |
| total of `make test` | 3,241 s | 2,155 s | 2,147 s | 5,314 s |
| whole `.ci/run` | 54.6 min | 36.2 min | 36.1 min | 88.9 min |

The 8-core run of commit 7c1095b took 54.6 minutes, within the 60 but close
to them, and CI on 2 cores took 88.9 minutes for commit 980b297, far over 60
minutes. Two steps take most of it.
Characterisation spends about 5,600 s of ngspice time over the four corners,
two thirds of it on `ducat_dettog_1`, whose constraint searches each check
both stored values of Q (see Characterisation cost). In `signoff run` the arcs
check simulates all 316 timing arcs of the four cells at every corner, 1,564 s
on 2 cores against 505 s on 6, and the `spec` benches took 832 s against
364 s. Each further sequential cell adds to both, so the library cannot take
another one within the 60 minutes until these costs come down.
