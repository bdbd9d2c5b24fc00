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

The datasheets are in `doc/cells/`. Each compares its cell with the kit cell of
the same job, its kit counterpart, extracted and characterised by the project's
own flow in the same run (see Kit counterparts). The cells of the plan that are
not built yet are listed in `signoff/pending`.

The clock buffer has the area of `sg13g2_buf_4` (8 sites) and a first stage of
1.36 and 0.82 um in two fingers, which drives an output stage of 4.48 and
2.60 um in four. Its slower edge is faster than the slower edge of the kit's
buffer, which is not matched, and the project's row `clkbuf_beside_kit` of the
`clkbuf` bench holds this at every corner from a 96.6 ps input edge into the
bench's load.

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
loads 9.5 fF, because it drives both pass gates directly.

| pin | direction | function |
|---|---|---|
| CLK | input | captures D on both edges |
| D | input | data |
| RESET_B | input | clears Q while low, asynchronously |
| Q, Q_N | output | the state and its complement |

## Using it

Two commands set up and run everything on a fresh machine:

    make         # every view of every cell, copied to the committed folders, and the datasheets
    make test    # every view and kit counterpart rebuilt, unit tests, cross-checks, then one whole signoff run

`make setup` (run by both) creates `.venv` from `pyproject.toml` with hdl21,
ihp-hdl21, klayout and numpy, all taken from PyPI. `.ci/run` installs the system
packages it needs, runs `make setup` and `make test`, and prints
`signoff/pending`.

The project needs the tools that the machine provides: ngspice, KLayout, Magic,
Netgen, OpenSTA, Yosys, Icarus Verilog, the IHP SG13G2 kit in `$PDK_ROOT`, and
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
| `verilog/` | Verilog models with specify blocks, from the typical Liberty | `ducat.verilog` |
| `build/kit/` | Liberty of the kit counterparts at two corners (not committed) | `ducat.kit` |
| `doc/cells/` | datasheets | `ducat.datasheet` |
| `benches/` | the `clkbuf` and `coldrv` benches of the specification, `kitbuf` and `det2r` | hand |
| `rules/row.drc` | the row rules as a KLayout DRC deck | hand |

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

Flip-flops are characterised from a stored state reached by a planned sequence
of input edges, with RESET_B low at the start. One transient at each grid point
holds every capturing clock edge that moves the output (both edges for a DET
cell) and every clearing edge of RESET_B from each side state. Each table
takes the slowest event at each point. The clock pin's energy is measured with
D equal to the stored state, for each edge, and the output energy per output
edge is the whole event less the load's C V^2, as in the kit's Liberty.
Leakage is measured for every input vector and stored state, each state set by
a transient and held at the operating point. Constraint tables (setup, hold,
recovery, removal and pulse width) are not characterised yet and stand in
`signoff/pending`.

The delay tables of `ducat_det2r_1` at slow_1p08V_125C took 91 transients and
12 operating points, 91.5 s of wall time and 181 s of ngspice time on two
cores (`taskset -c 0,1 python -m ducat.char --corner slow_1p08V_125C --jobs 2`,
run on the cell's schematic netlist while its layout was drawn). Its two
faults of the specification, CLK and its complement swapped at the output
multiplexer and one clocked inverter's output cut, are patches in
`tests/faults/` that change the module and the stick diagram alike, so that
LVS still matches and `signoff run` finds them in its logic check.

The clock buffer's rise and fall delays are matched from fast input edges up
to 0.33 ns (20 % to 80 %). The `clkbuf` bench holds both, the latter in the
project's own row `clkbuf_delay_match_slow_input`.

## Kit counterparts

`make kit` (a step of `make test`) takes each kit cell that a DUCAT cell names as
its counterpart, extracts it from the kit's layout and schematic with
`signoff extract signoff/ducat.toml CELL`, and characterises it with
`ducat.char` at the typical corner and at slow 125 C, on the load grid of the
DUCAT cell that names it. The Liberty files go to `build/kit/kit_CORNER.lib`,
which no view of the library reads. A counterpart's function, pins and enable
are described once, in the module of the DUCAT cell, with the kit's names for
pins that differ (`TE_B` of `sg13g2_ebufn_4` for `OE`). `python -m ducat.kit
extract NAME` stops with a message for a name that no DUCAT cell gives as its
counterpart, and for a counterpart that the kit does not hold.

The datasheets put each cell beside its counterpart from this run at both
corners, at an input slew of 96.6 ps and the second load of the drive's grid.
The kit's shipped Liberty, made with another extraction and another
characteriser, is a further column for reference. The `kitbuf` bench simulates
`sg13g2_buf_4` on its own into 93.6 fF from 96.6 ps and from 329.4 ps input
edges, the second point off the tables' diagonal, and `ducat.crosscheck`
compares both of its delays at each point with the counterpart Liberty within
5 %.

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
| `ducat.char` | a missing netlist, an ngspice error or an unread measurement stops the characteriser with a non-zero exit; a flip-flop whose output does not follow its flop description stops it too | unit tests |
| `ducat.liberty.check_every_edge` | every DET cell of the typical Liberty has arcs from both clock edges to every output that shows its state | unit tests |
| `ducat.layout.labels` | each storage node named in a module is a labelled net that reaches diffusion, and storage diffusions keep 1.0 um | unit tests |
| `ducat.access` | every signal pin of every cell is routed by OpenROAD's detailed router on the `ihp-sg13g2` platform of OpenROAD-flow-scripts, Metal2 to Metal5, with each cell at seven offsets of the Metal2 track grid in both row orientations, with no pin left without an access point and no violation | `make test` (access), unit tests |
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
step of `.ci/run` on clean clones with an empty HOME, on this machine: on its 8
cores at commit 2c36eea, and limited to 2 cores by `taskset -c 0,1` at commit
1b0f210, which lacks the access step and the later D pin pad. A review of
1b0f210 ran beside the 2-core run on two other cores. The access step alone
took 64 s on the same two cores (`taskset -c 0,1 python -m ducat.access` on the
three cells of 2c36eea), because the detailed router runs on one core.

| step | 8 cores (2c36eea) | 2 cores (1b0f210) |
|---|---|---|
| `make setup` (venv and packages) | 23 s | 22 s |
| layouts (netlists, GDS, LEF, row rules) | 11 s | 13 s |
| pin access routed by OpenROAD | 61 s | not in that commit |
| extraction | 3 s | 3 s |
| characterisation, 4 corners | 182 s | 608 s |
| kit counterparts, 2 corners | 73 s | 231 s |
| Verilog models | 0 s | 0 s |
| datasheets for the rebuilt check | 3 s | 2 s |
| unit tests | 45 s | 41 s |
| cross-checks | 36 s | 36 s |
| `signoff run` | 199 s | 587 s |
| total of `make test` | 613 s | 1522 s |

The flip-flop now takes most of the time. Its delay tables cost 91 transients
a corner, and `sg13g2_dfrbp_1` as its counterpart about as many. Of
`signoff run` at 2c36eea on 8 cores, the arcs check took 177 s and the two
planted faults 21 s. The constraint tables of the flip-flop are not
characterised yet and are not in these figures.
