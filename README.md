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
| `benches/` | the `clkbuf` and `coldrv` benches of the specification, and `kitbuf` | hand |
| `rules/row.drc` | the row rules as a KLayout DRC deck | hand |

The row rules are stated once in `ducat/tech.py`, and the layout generator, the
LEF writer and `rules/row.drc` read them from there. The NWell edge at the cell
sides is at y = 1.75 um as in the kit's cells; 1.74 um is only an inner jog of
`sg13g2_dfrbp_1`.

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
| `ducat.crosscheck` | each Liberty figure that `signoff run` does not simulate, against a bench figure from `signoff sim` at the typical corner, as listed in `signoff/crosscheck.toml`: the Z capacitance of `ducat_coldrv_4` within 10 % of `off_capacitance_ff`, its disable times and OE energy within 5 %, the clock buffer's energy of each edge within 5 %, and both delays of the kit counterpart `sg13g2_buf_4` at two points against the `kitbuf` bench within 5 % | `make test` (crosscheck), unit tests |
| `ducat.kit` | an unknown or absent kit cell stops the counterpart step | `make test` (kit), unit tests |
| `ducat.energy` | the clock buffer's internal energy of each edge within 35 % of a hand calculation from the extracted capacitance and the kit's zero-bias model constants | `make test` (crosscheck), unit tests |
| `ducat.char` | a missing netlist, an ngspice error or an unread measurement stops the characteriser with a non-zero exit | unit tests |

The hand calculation leaves out short-circuit current and counts gate charge
only above an assumed 0.4 V threshold. In the crosscheck step of `make test` at
the typical corner it came out 18 % (fall) and 34 % (rise) above the
characterised energy of the re-sized clock buffer, which catches a factor of 2.
The bench comparisons at 5 % check each edge. The hand calculation cannot catch
an error of 1.3 times, which stays a listed miss (`tests.test_energy`, case
`test_energy_times_1p3`).

## CI time

CI must end within 60 minutes on 2 cores. The table gives the wall time of each
step of `.ci/run` on a clean clone of commit fa08120 with an empty HOME, on this
machine with 8 cores, and of `make test` in the same clone limited to 2 cores
with `taskset -c 0,1` after the build folder was removed (setup was not repeated
there). A review of the same commit ran in another clone during both runs, with
at most two make jobs, so both runs shared the machine with it.

| step | 8 cores | 2 cores |
|---|---|---|
| `make setup` (venv and packages) | 27 s | not run |
| layouts (netlists, GDS, LEF, row rules) | 10 s | 11 s |
| extraction | 2 s | 3 s |
| characterisation, 4 corners | 22 s | 57 s |
| kit counterparts, 2 corners | 14 s | 29 s |
| Verilog models | 0 s | 1 s |
| datasheets for the rebuilt check | 3 s | 2 s |
| unit tests | 20 s | 33 s |
| cross-checks | 26 s | 36 s |
| `signoff run` | 26 s | 89 s |
| total | 150 s | 261 s and setup |

Characterisation of the two combinational cells costs 155 transients and 6
operating points a corner, and so does that of their two kit counterparts. The
plan expects the sequential cells to take most of this budget.
