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
1.36 and 0.82 um in two fingers, which drives an output stage of 4.48 and
2.60 um in four. Its slower edge is faster than the slower edge of the kit's
buffer, which is not matched, and the project's row `clkbuf_beside_kit` of the
`clkbuf` bench holds this at every corner from a 96.6 ps input edge into the
bench's load. That load is the hit counter's clock net: the twelve DET clock
pins of the block netlist at 3.17 fF, the CLK capacitance of `ducat_det2r_1` and
`ducat_dettog_1` in the typical Liberty, the read strobe's 3.31 fF and 20 fF of
wire, 61.4 fF in all. In `signoff sim` runs of the bench on this commit its
delay mismatch was 2.2 to 3.5 % over the four corners against the 5 % of the
row `clkbuf_delay_match`.

`ducat_det2r_1` is the DET2 flip-flop of *Low Power, Testable Dual Edge
Triggered Flip-Flops* (section 2): an internal clock inverter pair, two static
latches transparent on opposite clock levels, and an output multiplexer of two
clocked inverters that read the latches' second nodes. Q and Q_N are driven by
two inverters of three fingers each. D drives both pass gates directly, and the
forward gate of each latch is a NAND with RESET_B, so a low RESET_B sets both
latches' second nodes to 1 and Q to 0 whatever the clock does. The cell has 36
transistors against the paper's 34: the four reset devices are added and the
paper's input inverter is left out, as the datasheet lists. Its storage nodes
are a1, a2, b1 and b2.

The rings cost area and speed. In the `make` run of the commit that added the
cell, `ducat_det2r_1` is 30.72 um wide (116.1 um2), 2.2 times
`sg13g2_dfrbp_1`, and its clock-to-output delays at the typical corner, from a
96.6 ps clock edge into 23.4 fF, are 400 to 570 ps, 1.7 to 2.2 times those of
`sg13g2_dfrbp_1` characterised by the same flow. Its devices are 0.28 um (NMOS)
and 0.45 um (PMOS) wide where the rings leave no more, the two clock inverters
take about 190 ps of the path, and Q follows Q_N through a second inverter. D
loads 9.5 fF, because it drives both pass gates directly. In the `make` run of
commit b2a30fd the clock pin's own energy with the data held, 29.7 fJ on the
rising and 21.0 fJ on the falling edge at the typical corner, comes to 25.4 fJ
per capture against 22.6 fJ for `sg13g2_dfrbp_1` from the same flow, so the
saving of a DET cell lies in the clock net, which switches at half the rate,
and not in the cell.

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
3.58 ns through `ducat_det2r_1`. At 23.4 fF a stage it takes 4.90 and 4.77 ns,
close to the 5 ns (finding X2 of the design review). Clock skew and the routed
wires are not in these sums; the routed block's timing, not built yet, holds
them. The CLK high and low pulses must be at least 798 and 842 ps wide from
fast edges at the typical corner, and 1,353 and 1,408 ps at slow 125 C,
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
`signoff/pending`.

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
| `benches/` | the `clkbuf` and `coldrv` benches of the specification, `kitbuf`, `det2r`, `dettog` and `dettog_rate` | hand |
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
from RESET_B low to the state that each measured edge starts from and writes
the voltage of every node. Each state then has a deck of its own, whose
transients start from it with the storage nodes and the outputs held by `.ic`
and every other node given as a `.nodeset`, as for the timing checks below,
and simulate one edge at each grid point, with the load on one output and the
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
The reference of a T trial that must keep the state only sizes its window; it
is the toggle that the other value of T makes.

The early-data clock-to-Q is simulated at each grid point from the same stored
state, with the data edge (or the release of RESET_B) 2 ns before the clock
edge, and for a hold with D keeping its value. One transient walks to each
stored state and writes the voltage of every node of the cell. Each trial
starts from it, with the storage nodes and the outputs held by `.ic` lines and
every other node given as a `.nodeset`, and simulates one capturing edge in a
window that ends three early-data delays after the last input edge. A node
that no device drives in that state, such as the node between the two series
devices of a clocked inverter that is off, so starts from its leakage level as
after a long idle, and not from the level that the walk happened to leave on
it. Taken from the walk, such nodes moved a setup of `ducat_det2r_1` by up to
3 ps. Each table is one ngspice deck
whose control script runs the whole search to 1 ps. The first grid point is
bracketed around zero, or the ramp for a pulse. Each later point is bracketed
within 15 ps of the value that three searched neighbours predict
(v(i, j') + v(i', j) - v(i', j')), or else around its neighbour's value, and a
bracket that misses is doubled. Each trial also gives a margin, the voltage by
which the deciding output lies past 50 % (or past its end band), signed by the
trial's verdict. The bracket is narrowed by regula falsi on these margins, with
the Illinois step, each trial set 0.4 ps past the estimate towards the end of
the bracket that did not move, and plain halving after eight such steps. Far
from the threshold the margins sit at the rails and the step is a halving;
within about 15 ps of it the step closes the bracket in two or three trials.
On `ducat_det2r_1` at the typical corner this took 11 % fewer constraint
trials than halving alone, and every table came out within 0.8 ps of it. The kit counterpart `sg13g2_dfrbp_1` gets the
same tables for its rising edge.

At the typical corner the search also finds, for the cells of the Philips
study, the capture-only offset of each setup and hold entry along the first
row of the tables (the fastest edge of
D), the method of *Low Power, Testable Dual Edge Triggered Flip-Flops*
(section 3.2), at which Q merely ends at the new value.
`reports/constraints_typ_1p20V_27C.csv` holds it beside the Liberty value for
the Philips study. In the `make` run of this commit the two differ by 3 to
131 ps for `ducat_det2r_1`, 8 ps at the median, which is the margin that
finding S2 of the design review asks for. The other two rows are left out of
the report to save about 90 s of CI time on two cores.

The `constraints` bench tests every check of `ducat_det2r_1` at one grid point
at its Liberty value plus and minus 5 ps, in a deck written by hand (see
Checks of the project's own), and the setup and hold of T of `ducat_dettog_1`
on both clock edges, from both stored values of Q, in a second deck. The
recovery, removal and pulse widths of `ducat_dettog_1` are not cross-checked
yet, which the pending row `check:constraints_dettog_reset` holds. With every setup, hold, recovery and removal
value of that point moved by 4 ps either way, the bench of commit e44f273
still found no miss at typ, slow 125 C and slow 150 C, so the deck's pass
boundary lies within 1 ps of the characterised values there. Pulse widths
were not moved.

### Characterisation cost

The cost of sequential characterisation was measured on `ducat_det2r_1` at
slow_1p08V_125C on two cores (`taskset -c 0,1 python -m ducat.char --corner
slow_1p08V_125C --jobs 2 ducat_det2r_1`, on its extracted netlist), first with
the method as planned and then with the changes described below. Input edges
count every edge of every input source that a transient simulates, which is
what sets ngspice's time.

| table kind | transients | input edges | ngspice s, first | transients | input edges | ngspice s, as changed |
|---|---|---|---|---|---|---|
| delay and slew, both edges | 91 | 2,184 | 314.7 | 91 | 2,184 | 270.6 |
| clock energy | 7 | 49 | 4.5 | 7 | 49 | 4.5 |
| stored states (one deck) | 10 | 27 | 2.8 | 10 | 27 | 2.7 |
| leakage (12 operating points) | 0 | 0 | 3.9 | 0 | 0 | 3.9 |
| setup, 4 tables | 478 | 956 | 112.4 | 403 | 806 | 83.2 |
| hold, 4 tables | 467 | 898 | 94.9 | 416 | 796 | 73.2 |
| recovery, 2 tables | 239 | 478 | 48.3 | 201 | 402 | 45.2 |
| removal, 2 tables | 239 | 478 | 48.1 | 199 | 398 | 48.1 |
| pulse width, 3 tables from 6 cases | 114 | 228 | 25.1 | 114 | 228 | 24.2 |
| total | 1,645 | 5,298 | 654.5 | 1,441 | 4,890 | 555.6 |
| wall time on 2 cores | | | 329.6 s | | | 281.5 s |

Two things changed after the first run. A grid point whose three searched
neighbours predict its value is bracketed within 15 ps of the prediction
rather than around its neighbour's value, which saves about 13 % of the
constraint trials. The edges of a delay run that only lead from one measured
state to the next take the fastest slew of the grid rather than the grid
point's slew, which saves about 14 % of the delay runs' time and moved no
delay or slew by more than 1 ps. A looser truncation tolerance for the search
(trtol=1 against 0.15) halved the time of a trial at the typical corner but
moved a hold at the slow corner by up to 7 ps, more than the 5 ps of the
cross-check, so it was not taken. The delay runs' ngspice time varies by about
10 % between runs on a loaded machine, so part of their difference is noise.

Over the four corners, `make characterisation JOBS=2` under `taskset -c 2,3`
took 1,266 s of wall time and 2,505 s of ngspice time for the three cells
(365, 303, 317 and 281 s of wall time at typ, slow 125 C, fast and slow 150 C),
of which `ducat_det2r_1` took about 2,430 s, among them about 150 s for the
capture-only searches of every setup and hold entry at the typical corner.
That run still held every node of a stored state by `.ic` (see finding C1 of
the design review). In the 2-core CI run of commit e44f273 the same step took
1,598 s (469, 390, 356 and 379 s), beside other runs on the machine's other
cores. The capture-only searches now cover the first row of each table only. A constraint trial took 0.20 s at
the slow corner and a grid point 11.3 trials with its reference, where the plan
assumed 0.1 s and 6 trials, and the delay tables of one flip-flop took about
19 CPU minutes over the four corners, where the plan assumed 10 for every
cell. Scaled to the plan's 52 constraint tables and six sequential cells, each
with delay tables as long as those of `ducat_det2r_1`, the four corners would
take about 12,000 s of ngspice time, about 100 minutes on two cores, against the
16 minutes that the plan budgets for characterisation. The projection does not
fit, and the changes above are not enough.

Since then the delay tables are taken from stored states, one edge a transient
for each grid point, and the walk through every state runs once, at the first
grid point, to check them and to measure the input charges; a constraint
search narrows its bracket by regula falsi. In the `make` run of this commit
(`make JOBS=6` on the machine's 8 cores) the four corners took 5,559 s of
ngspice time for the four cells in 980 s of wall time: 1,719 s for
`ducat_det2r_1` and 3,748 s for `ducat_dettog_1`, whose constraint searches
each check both stored values of Q. At the typical corner the stored-state
delay runs of `ducat_det2r_1` took 142.5 s of ngspice time (728 transients),
against about 250 s for the 91 walks before. Six sequential cells as costly
as the mean of these two, about 690 s a corner, would take about 16,600 s over
the four corners, about 140 minutes on two cores against the 16 budgeted, so
`check:characterisation_cost` stays on the pending list with these figures.

The clock buffer's rise and fall delays are matched from fast input edges up
to 0.33 ns (20 % to 80 %). The `clkbuf` bench holds both, the latter in the
project's own row `clkbuf_delay_match_slow_input`.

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
of the design review). `ducat.blockcheck` then finds every instance of the
structural netlist in the routed one with the same net on each pin, and fails
on any cell that the flow added but fill, decap, antenna and tap cells.
`block/slack.tcl` times the routed
block in OpenSTA with its extracted parasitics at slow 1.08 V 125 C, for every
pair of launching and capturing clock edge, and fails on negative slack.
`block/constraint.sdc` sets the 10 ns clock, 2 ns of input delay on READ and
RESET_B, 2 ns of output delay, 500 fF on each DOUT line, and no timing from
HIT, which is asynchronous. `signoff run` judges the routed GDS with the kit's
DRC and LVS (`[routed]` in `signoff/ducat.toml`). Routed results stay in
`build/block` and are never committed.

In the run of `make block` on this commit (`JOBS=4`, 82 s of wall time), the
die was 141.12 by 147.42 um with a core of 100.8 by 102.06 um at 19 %
utilisation, the detailed router left no violation, all 28 instances were kept
and none were added but fill cells. The worst slacks at slow 1.08 V 125 C were:

| check | CLK rise to rise | rise to fall | fall to rise | fall to fall |
|---|---|---|---|---|
| setup | 5.850 ns | 1.414 ns | 0.666 ns | 6.292 ns |
| hold | 0.526 ns | 5.676 ns | 5.620 ns | 0.477 ns |

The worst setup is from `bit2` on a falling edge to DOUT[2] against the output
delay. Between cells it is the count's ripple from the synchroniser's third
stage on a rising edge, through T0 and the eight T-to-CO stages, to the
overflow flag on the falling edge: it arrives 3.49 ns after the clock root's
edge, with 0.29 to 0.31 ns a stage, as the hand sum under Cells takes from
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
| `constraints` bench (`ducat.constraint_deck`, `tests/cases/constraints.sp` and `tests/cases/constraints_dettog.sp`) | every setup, hold, recovery, removal and pulse width of `ducat_det2r_1`, and the setup and hold of T of `ducat_dettog_1` on both edges from both stored values, at one grid point (18.6 ps on the constrained pin, 0.516 ns on the clock) passes at its Liberty value plus 5 ps and fails at minus 5 ps, judged by the characteriser's criterion in a deck written by hand, at every corner | `signoff run` (row `constraint_crosscheck`), unit tests |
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

CI must end within 60 minutes on 2 cores. The table gives the wall time of each
step of `.ci/run` on clean clones with an empty HOME on this machine's 8 cores:
two clones of commit 980b297 run at the same time, one limited to cores 0 to 5
by `taskset -c 0-5` and one to cores 6 and 7 by `taskset -c 6,7`, and a clone
of commit 5566bd0 on cores 0 to 5 while another run used cores 6 and 7. During
part of the 6-core run of 980b297 a flow of another task also used cores 0 to
5. Commit 5566bd0 adds the block testbench and `make block`.

| step | 6 cores (5566bd0) | 6 cores (980b297) | 2 cores (980b297) |
|---|---|---|---|
| `make setup` (venv and packages) | 19 s | 20 s | 20 s |
| layouts (netlists, GDS, LEF, row rules) | 15 s | 14 s | 16 s |
| pin access routed by OpenROAD | 74 s | 70 s | 69 s |
| extraction | 3 s | 3 s | 4 s |
| characterisation, 4 corners | 1,025 s | 1,062 s | 2,939 s |
| kit counterparts, 2 corners | 86 s | 94 s | 216 s |
| Verilog models | 0 s | 0 s | 0 s |
| block testbench | 1 s | | |
| datasheets for the rebuilt check | 2 s | 3 s | 3 s |
| unit tests | 253 s | 277 s | 337 s |
| cross-checks | 58 s | 66 s | 62 s |
| hit counter placed and routed (`make block`) | 61 s | | |
| `signoff run` | 577 s | 558 s | 1,668 s |
| total of `make test` | 2,155 s | 2,147 s | 5,314 s |
| whole `.ci/run` | 36.2 min | 36.1 min | 88.9 min |

CI on 2 cores took 88.9 minutes for commit 980b297, far over the 60 minutes,
and the pending row `check:ci_time` holds it. Two steps take most of it.
Characterisation spends about 5,600 s of ngspice time over the four corners,
two thirds of it on `ducat_dettog_1`, whose constraint searches each check
both stored values of Q (see Characterisation cost). In `signoff run` the arcs
check simulates all 316 timing arcs of the four cells at every corner, 1,564 s
on 2 cores against 505 s on 6, and the `spec` benches took 832 s against
364 s. Each further sequential cell adds to both, so the library cannot take
another one within the 60 minutes until these costs come down.
