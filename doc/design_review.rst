Design review
=============

Every finding of the plan's reviews is kept here with the case that shows it,
its severity, the fix taken and the test or run that covers it. Findings R1 to
R9 come from the first review of the plan (*Design review of the DUCAT plan*).
Findings S1 and S2 come from the second review of the plan, whose cases were
found by reading and had not been simulated. Findings F1 to F7 come from the
review of the flow built on the clock buffer and the column driver, each shown
by a run or a constructed case. Findings K1 and K2 come from measuring the first
two cells beside the kit's on the same extraction, and M1 from a random draw of
row-rule mutations of the two built layouts. Findings V1 to V4 come from the
review of the kit-counterpart flow and the re-sized clock buffer at commit
fa08120, each shown by a run of that commit. Findings D1 and D2 come from
drawing the first ringed cell, ``ducat_det2r_1``, each shown by the kit's DRC
deck on the generated layout. Findings W1 to W3 come from the review of that
cell at commit 1b0f210, each shown by a run of that commit. Finding C1 comes
from the first runs of the independent constraints deck against the first
constraint tables of ``ducat_det2r_1``. Findings T1 to T5 come from the
review of the constraint tables before commit b2a30fd, each shown by a run of
the reviewer's own deck, which walks each state from reset without ``.ic`` and
bisects to 0.25 ps, or by reading the committed files. Findings G1 to G5 come
from characterising the toggle bit ``ducat_dettog_1``, each shown by a run of
the characteriser or of a bench on its extracted netlist. Findings X1 to X10 come
from the review of that work before it was committed, each shown by a run of
the reviewer's or by reading the files. Findings B1 to B3 come from
placing and routing the hit counter, each shown by a run of ``make block`` or
of ``signoff run`` on its result. Findings P1 to P6 come from the
review of the routed hit counter at commit 688dd76, each shown by a run of the
reviewer's on a copy of that commit. Findings M1, V1, V3 and V4 of the third
review of the plan (*Design review of the DUCAT plan*, Findings of the third
review) are kept under their ids with "(plan)" added, since this table already
used M1 and V1 to V4 for other findings. Finding H1 comes from running the
constraints bench on the tables from clocked states.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - 52 constraint tables at 4 by 4 points with 10 bisection steps need
       about 78 minutes of characterisation on 2 cores, against 16 budgeted.
     - high
     - Each constraint trial starts from a stored state set by ``.ic`` and
       simulates one capturing edge, bisection is seeded from the
       neighbouring point, and constraint tables are 3 by 3. The cost is
       counted in simulated events. Measured on ``ducat_det2r_1`` at slow
       125 C on 2 cores, the first method took 1,537 constraint transients
       and 331 s of ngspice time, and the delay tables 315 s. Brackets
       predicted from three searched neighbours and fast slews on the edges
       between measured states of the delay runs cut this to 1,333
       transients and 274 s, and 271 s. The projection for the six
       sequential cells of the plan at four corners is still about five
       times the 16 minutes budgeted, so the finding is not closed.
     - The budget runs stated in the README (Characterisation cost), and
       the pending row ``check:characterisation_cost``.
   * - R2
     - The kit's stacked tri-state buffers keep off capacitance times enable
       time near 28 fF ns into 500 fF at ss and 125 C, so the first column
       driver rows could not all hold.
     - high
     - The column driver rows were re-derived from one sizing, and
       ``ducat_coldrv_4`` gates its pre-driver with OE, so Z sees one device
       to each rail and no stack.
     - The ``coldrv`` bench at all four corners in ``signoff run``.
   * - R3
     - Closed guard rings with contact gaps of at most 0.50 um leave no room
       for a Metal1 crossing, and poly over ring Activ forms a gate.
     - medium
     - Gaps up to 0.75 um where exactly one Metal1 wire crosses, Metal2
       jumper columns covered in the LEF, rings only on the storage cells and
       the guard-ringed inverter, and a deck that traces storage nets through
       every metal.
     - ``ducat_det2r_1`` is drawn with both rings, gaps checked by its
       generator, and ``tests/test_storage.py`` holds the gap rule at 0.50
       and 0.51 um and at 0.75 and 0.76 um, closed rings, no poly over a
       ring and every storage node traced through every metal to its
       diffusion. ``rules/hardening.drc`` is still on the pending list.
   * - R4
     - A reset-dominant hit latch reset by the count acknowledge counts one
       20 ns hit about five times.
     - high
     - The hit latch is set dominant and reset by the synchronised copy, and
       a third synchroniser stage makes T0 a pulse of one clock edge.
     - The block testbench (``make testbench``, and ``tests/test_block.py``
       in the unit tests), with the stand-in latch of kit gates until
       ``ducat_hitlatch_1`` is built: hits of 2 ns, 5 ns and 50 ns and 100
       pairs of hits 19 ns apart each count once. A reset-dominant latch planted in a
       copy of the netlist counts the 50 ns hit more than once.
   * - R5
     - With the short on a latch storage node, DET1's input stage sinks about
       0.1 mA, a hundred times its I_DDQ row.
     - high
     - The short goes on the output multiplexer's node in both flip-flops.
     - Not covered yet. The ``iddq`` rows are on the pending list.
   * - R6
     - The flow removes ``ducat_clkbuf_4`` during global placement and
       rebuilds the clock tree from kit buffers.
     - high
     - ``dont_touch`` on every instance before floorplan repair, and nothing
       added below the clock buffer.
     - ``make block``: ``block/keep.tcl`` sets ``dont_touch`` on all 28
       instances and on the clock net before floorplan repair,
       ``block/clock.tcl`` makes clock tree synthesis skip the clock net, and
       ``ducat.blockcheck`` finds every instance of the structural netlist in
       the routed one with the same nets on its pins, and no cell added but
       fill cells (finding P1). ``signoff run`` (routed) passes the
       kit's DRC and LVS on the routed block.
   * - R7
     - ``signoff run`` does not compare a three-state output's capacitance, so
       a Z capacitance taken with the driver on, or over the rising half
       only, would pass.
     - medium
     - The Liberty Z capacitance of ``ducat_coldrv_4`` at the typical corner
       is compared with the ``coldrv`` bench's ``off_capacitance_ff``, within
       10 %.
     - ``make test`` (the ``crosscheck`` step) and its unit test, in which a
       halved value fails.
   * - R8
     - A DET counter path takes about 1.8 ns at ss and 125 C against the
       1.0 ns half period of a 500 MHz clock.
     - medium
     - The block's clock period is 10 ns, both edges are timed at the slow
       corners and the flow fails on negative slack.
     - ``make block``, whose ``block/slack.tcl`` times every pair of launching
       and capturing edge on the routed block at slow 1.08 V 125 C and fails
       on negative slack. The kit has no Liberty of its cells at 150 C, which
       the pending row ``check:block_hot_corner`` holds.
   * - R9
     - The critical-charge table would be re-simulated three times in CI.
     - medium
     - It is re-simulated only inside ``signoff run``, and the planted fault
       stops at its first disagreement.
     - Not covered yet. The qcrit bench is on the pending list.
   * - S1
     - A short hit sets the hit latch, and RESET_B pulses low before the
       second synchroniser stage rises. The latch keeps Q = 1 through the
       reset and the counter reads 1 after it, with no hit since reset. The
       same happens when the latch powers up set.
     - high
     - The hit latch's reset is to be driven by the synchronised copy OR NOT
       RESET_B, and the block testbench is to reset the block with the latch
       set and expect a count of 0.
     - The block testbench, with the stand-in latch, whose clear is low
       while the synchronised copy is high or RESET_B is low: a reset before
       the first synchroniser stage has seen the hit, and one after it, each
       leave a count of 0. A latch cleared by the synchronised copy alone,
       planted in a copy of the netlist, reads 1 after both. A hit still high
       when RESET_B rises is counted again (finding P2). The rule stays
       in ``case:hitlatch_block_reset`` for ``ducat_hitlatch_1``, which is not
       built yet.
   * - S2
     - Setup found by bisection on capture alone sits near the latch's
       metastable point, where clock-to-Q is far longer than the Liberty
       delay measured with early data, so a path that meets that setup can
       fail in silicon. A separate deck that judges capture at plus and minus
       5 ps shares the criterion and cannot see it.
     - medium
     - A setup, hold or recovery trial of ``ducat.char`` passes only where Q
       is past 50 % towards the new value 1.1 times the early-data
       clock-to-Q after the clock edge, stays there and ends within 10 % of
       the rail. The independent deck ``tests/cases/constraints.sp`` judges
       the same. Capture-only figures are kept in
       ``reports/constraints_typ_1p20V_27C.csv`` for the Philips study.
     - The ``constraints`` bench in ``signoff run`` at every corner
       (``constraints.crosscheck_misses`` = 0), and its unit tests, in which
       a halved setup, setup and hold swapped between the clock edges and
       capture-only values each give misses.
   * - F1
     - The drive-4 cells were characterised on the kit's drive-1 load grid
       with ``max_capacitance`` 0.3 pF, so OpenSTA flagged the column
       driver's 500 fF column line as a violation and extrapolated its
       delay.
     - medium
     - The load grid scales with the drive as the kit's does (1 fF to 1.2 pF
       at drive 4), and ``max_capacitance`` is the grid's last point.
     - ``signoff run`` (arcs and liberty on the new grid) and the unit tests
       of ``ducat.char.loads``, whose drive-4 grid equals that of
       ``sg13g2_buf_4``.
   * - F2
     - The clock buffer matched rise and fall only for fast input edges. From
       a 0.33 ns input edge (20 % to 80 %) the delay mismatch was 6.0 % at
       the fast corner.
     - low
     - The first stage NMOS went from 0.40 um to 0.45 um and the output
       NMOS from 2.52 um to 2.88 um, which centres the mismatch over input
       slews. The ``clkbuf`` bench also drives a copy from a 0.33 ns edge,
       bound by the project's row ``clkbuf_delay_match_slow_input`` (at most
       5 %).
     - The ``clkbuf`` rows at all four corners in ``signoff run``.
   * - F3
     - ``rules/row.drc`` held the NWell edge only outside the outline. A jog
       of the NWell down to y = 1.45 um at a cell side passed, and an abutted
       ``sg13g2_buf_4`` then broke NW.d.
     - low
     - Rule ROW.p holds the NWell bottom at y = 1.75 um within NW.d
       (0.31 um) of each side.
     - The ``tests.test_row_drc`` cases ``nwell_side_jog_down``,
       ``nwell_side_jog_just_inside``, ``nwell_side_jog_just_clear`` and
       ``nwell_right_side_jog``.
   * - F4
     - The hand calculation of the clock buffer's energy allows 35 %, so a
       library with every energy table times 1.3 passes it, closer to the
       hand figure than the true library.
     - low
     - None. The hand model leaves out short-circuit current and takes gate
       charge from an assumed threshold, so it is set to catch a factor of 2.
       The 5 % bench comparisons check each edge, and ``signoff run``
       compares each pin's rise plus fall energy within a factor of 1.35.
       A 1.3 times error stays a listed miss.
     - ``tests.test_energy`` (the case ``energy_times_1p3`` is a listed
       miss).
   * - F5
     - The README did not yet state the measured CI times at the commit that
       was reviewed.
     - low
     - The times and the core count are in the README with the run that
       made them.
     - ``.ci/run`` on a clean clone.
   * - F6
     - The plan names ``make hot`` for the 150 C Liberty file, which the
       Makefile lacked, and the pending list had no row for the unit test of
       the DET cells' two edges.
     - low
     - ``make hot`` builds and installs the 150 C file, and the pending row
       ``check:det_both_edges`` stands until the first DET cell.
     - ``make hot``, and ``signoff/pending``.
   * - F7
     - ``ducat.crosscheck`` called ``signoff sim`` without ``--out``.
     - low
     - Each bench simulates in ``build/crosscheck/BENCH``.
     - ``make test`` (the crosscheck step).
   * - K1
     - The datasheet of ``ducat_clkbuf_4`` put 134.6 and 139.3 ps beside
       131.1 and 115.6 ps for ``sg13g2_buf_4`` from the kit's shipped
       Liberty, so the cells looked alike. Extracted by ``signoff extract``
       and simulated in one deck at 96.6 ps and 23.4 fF, the kit cell takes
       115.6 and 104.1 ps and the clock buffer took 141.5 and 147.1 ps.
     - medium
     - ``make kit`` extracts each kit counterpart with ``signoff extract`` and
       characterises it with ``ducat.char`` at the typical corner and at slow
       125 C on the DUCAT cell's grid, into ``build/kit/``. The datasheets
       compare with these, and the shipped Liberty is a further column for
       reference. The ``kitbuf`` bench simulates ``sg13g2_buf_4`` alone at
       96.6 ps and 93.6 fF, and both of its characterised delays there are
       compared with the bench within 5 %.
     - ``make test`` (the kit, sheets and crosscheck steps), the rebuilt
       check of ``doc/cells`` in ``signoff run``, ``tests.test_kit``,
       ``tests.test_datasheet``, and ``tests.test_crosscheck`` (class
       ``KitCounterpart``, in which swapped edges fail).
   * - K2
     - On the same extraction ``ducat_clkbuf_4`` was 1.25 times the area of
       ``sg13g2_buf_4`` (10 sites against 8) and 1.2 to 1.4 times its delay
       from 10 to 56 fF at tt and at ss 125 C. Its first stage (0.75 and
       0.45 um) was a third of the kit's (1.68 and 0.74 um).
     - medium
     - The clock buffer was re-sized and re-drawn in 8 sites: a first stage
       of 1.36 and 0.82 um in two fingers and an output stage of 4.48 and
       2.60 um in four. A first stage as strong as the kit's held no sizing
       of the output stage inside every ``clkbuf`` row at all four corners
       in the sweep of extracted candidate layouts made while re-sizing,
       which the repository does not keep, so the first stage is smaller
       than the kit's. The ``clkbuf`` bench gained the row
       ``clkbuf_beside_kit``, which holds the slower edge of the clock
       buffer to at most that of ``sg13g2_buf_4`` from a 96.6 ps edge into
       the bench's load.
     - The ``clkbuf`` rows at all four corners in ``signoff run``, and the
       comparison tables of the datasheet. The run named under CI time in
       the README gave a delay mismatch of at most 3.6 %, a slew mismatch of
       at most 8.2 % (at the typical corner), a duty error of at most 0.3 %,
       a mismatch from slow input edges of at most 3.6 %, and a ratio of the
       slower edge to the kit buffer's of 0.94 to 0.96.
   * - M1
     - A copy of a built layout with the VSS rail's ``Metal1.pin`` shrunk to
       a 0.16 um square in the middle of the rail passed ``rules/row.drc``,
       while the kit's cells pin each rail across the full width.
     - low
     - Rule ROW.q holds each rail's pin, carrying the rail's own name, across
       the full width and height of the rail.
     - The ``tests.test_row_drc`` cases ``vss_pin_small``,
       ``vdd_pin_small``, ``rail_pins_exactly_rails``,
       ``vss_pin_short_of_width``, ``vdd_pin_low`` and
       ``vss_rail_named_vdd``.
   * - V1
     - A copy of the typical counterpart Liberty saved as the slow one, and a
       counterpart Liberty without the A to X arc, each gave a datasheet and
       exit 0. The first showed the typical figures of ``sg13g2_buf_4`` in
       its slow column (166.1 ps against 240.5 ps), the second blank kit
       entries.
     - medium
     - The datasheet now refuses a counterpart Liberty whose library name is
       not that of its corner, whose voltage or temperature differs from
       the DUCAT cell's file of the same corner, that lacks an arc of the
       DUCAT cell, or whose delay tables lie on another grid. A missing arc
       in the kit's shipped Liberty still leaves its column blank.
     - ``tests.test_datasheet`` cases ``test_counterpart_of_another_corner``,
       ``test_counterpart_at_another_temperature``,
       ``test_counterpart_without_the_arc``,
       ``test_counterpart_on_another_grid`` and
       ``test_shipped_liberty_without_the_arc``.
   * - V2
     - The ``kitbuf`` bench checked the kit buffer's delays only at 96.6 ps and
       93.6 fF, on the diagonal of the 7 by 7 tables, so a counterpart
       Liberty with slews and loads swapped passed ``ducat.crosscheck``.
     - medium
     - The bench also drives a second copy from a 329.4 ps edge into
       93.6 fF, off the diagonal, and both of its delays are cross-checked
       within 5 %.
     - ``make test`` (the crosscheck step), and the ``tests.test_crosscheck``
       case ``test_transposed_tables_fail``.
   * - V3
     - At fa08120 the README's CI times still named commit 224a6fe, which
       has neither the kit and datasheet steps nor the row
       ``clkbuf_beside_kit``, and row K2 cited that run for its figures.
     - low
     - The CI times were measured again on a clean clone of fa08120, with a
       row for each new step, and K2 names that run. The figures of K2 were
       those of fa08120 already.
     - The README, section CI time.
   * - V4
     - The datasheet's rows at 56 fF are interpolated between the grid's
       first two loads and read 1.9 to 2.7 % below the ``clkbuf`` bench's
       simulation of both cells at that load, and their rise and fall
       mismatch (1.7 % at the typical corner, from a 96.6 ps edge) is easily
       taken for the row ``clkbuf_delay_match`` (3.5 %, from the bench's own
       edge).
     - low
     - The datasheet says that these rows are interpolated at the table's
       input slew and can differ by a few per cent from a simulation at that
       load. The binding comparison is the bench row ``clkbuf_beside_kit``,
       which simulates both cells at that load.
     - The ``clkbuf`` rows in ``signoff run``.
   * - D1
     - The plan's estimate of 0.50 um of NMOS and 0.80 um of PMOS finger
       inside the rings leaves out pSD.j and pSD.i, which keep gates 0.30 um
       from the ring's implant, and the 0.44 um that a poly contact needs
       between gate and ring. With the rings at NW.f and NW.e from the NWell
       edge the kit's deck allows 0.28 um of NMOS and 0.45 um of PMOS, and no
       NMOS poly contact above or below its gate.
     - medium
     - Fingers of 0.28 and 0.45 um, several where a device needs more, NMOS
       poly contacts in breaks of the diffusion reached by poly bridges, and
       narrow NMOS contacts on a widened pad of diffusion that keeps Cnt.c at
       its corners. The cell is 30.24 um wide (63 sites), 2.2 times
       ``sg13g2_dfrbp_1``.
     - The kit's DRC in ``signoff run`` (drc) on ``ducat_det2r_1``, and its
       datasheet's area.
   * - D2
     - Without poly across the channel and with every gate contacted in each
       row, the two nodes of each latch (a1 and a2, b1 and b2) cross each
       other in both rows, and the four Metal1 tracks inside the rings carry
       clkb, clkp, RESET_B and the multiplexer's gate contacts. A high PMOS
       track beside the VDD rail breaks M1.e (0.22 um beside a rail wider than
       0.30 um over more than 1 um).
     - medium
     - m runs on poly in the channel below the RESET_B track, and the latch
       nodes cross on short Metal2 hops above and below the rows, listed as
       jumpers in the stick diagram and covered by obstructions in the LEF.
     - ``signoff run`` (lef, lvs, drc, abutment) on ``ducat_det2r_1``.
   * - W1
     - One ``ducat_det2r_1`` placed with OpenROAD on the ``ihp-sg13g2``
       platform of OpenROAD-flow-scripts and routed on Metal2 to Metal5 stops
       with DRT-0073, no access point for D. The pin is 0.16 um tall except
       at the landing of its own jumper, which a Metal2 obstruction covers,
       and the hop of D over the break lies 0.21 um above it. The row rules
       passed it, since they count track crossings only.
     - high
     - The hop of D runs below the rows, and the pin carries a 0.29 um pad
       whose via landing keeps Metal2 spacing from the jumpers beside it.
       ``ducat.access`` routes every signal pin of every cell at seven
       offsets of the Metal2 grid in both row orientations and fails on a
       pin without an access point or on a violation.
     - ``make test`` (access), and ``tests.test_access``, in which the LEF
       of commit 1b0f210 fails on D.
   * - W2
     - The unit test that every DET cell carries both edges' arcs read only
       the typical Liberty, so a slow-corner file without the falling-edge
       arc of Q_N passed, and ``signoff run`` does not check missing arcs of
       a cell whose Liberty function reads its state.
     - medium
     - The test reads the committed and the built Liberty of every corner.
     - ``tests.test_det_edges``, case
       ``test_slow_corner_missing_a_falling_edge_fails``.
   * - W3
     - The README's CI times still named commit fa08120, from before the
       flip-flop.
     - low
     - The CI times were measured on clean clones of 1b0f210 on 8 and on 2
       cores.
     - The README, section CI time.
   * - C1
     - The first constraints deck found the setup of D falling before the
       falling edge of CLK in ``ducat_det2r_1``, at 18.6 ps on D and
       0.516 ns on CLK, 4 to 8 ps smaller than it passes, at every corner
       (-144.3 ps in the Liberty of slow 125 C, where the deck passed only
       from -136.3 ps), so the bench failed at the value plus 5 ps at both
       slow corners.
     - medium
     - The two started differently. The characteriser held every node of a
       stored state by ``.ic``, so a node that no device drives kept the
       level that the walk to the state left on it, while the deck started
       such nodes from their leakage level, and the deck's setup and
       recovery references had the data at its new value from the start,
       where the characteriser's change it 2 ns before the clock edge. The
       characteriser now holds only the storage nodes and the outputs by
       ``.ic`` and gives every other node as a ``.nodeset``, and the deck's
       setup and recovery references change the data 2 ns before the edge.
     - The ``constraints`` bench at all four corners in ``signoff run``.
       With every setup, hold, recovery and removal value of the grid point
       moved by 4 ps either way, the bench of e44f273 still found no miss
       at typ, slow 125 C and slow 150 C, so the deck's pass boundary lies
       within 1 ps of each of those values there.
   * - T1
     - A stored state depended on the walk that reached it. Taken from the
       walk by ``.ic``, nodes that no device drives kept its levels
       (``xdut.pb`` 0.63 V where the operating point gives 1.08 V at slow
       150 C), so the recovery of RESET_B before the falling edge at 2.51 ns
       on both pins came out -129.6 ps, against -139.5 ps from the operating
       point, and a setup at slow 150 C moved by 21 ps between two walks to
       the same state.
     - medium
     - The fix of C1: only the storage nodes and the outputs are held by
       ``.ic``, and every other node starts from the operating point. The
       tables of b2a30fd give -139.0 ps for that recovery, and the
       reviewer's four other cases are within 1 ps of the operating point.
     - The ``constraints`` bench at all four corners. A slow-slew point of
       the bench was suggested and is not added, since the bench tests one
       grid point.
   * - T2
     - The README's CI times still gave 608 s of characterisation on 2
       cores, from before the constraint tables.
     - medium
     - ``make test`` was timed again on clean clones on 8 and on 2 cores.
     - The README, section CI time.
   * - T3
     - The README gave the capture-only margin as 40 to 230 ps, where the
       report holds 3.4 to 243.0 ps.
     - low
     - The range is restated from the report of the ``make`` run, which now
       holds the first row of each setup and hold table (3.4 to 130.9 ps).
     - The README, section Timing checks.
   * - T4
     - The pending rows ``ducat:spec:constraint_crosscheck`` and
       ``case:setup_hold_delay`` still said that the flip-flop had no
       constraint tables, and the S2 row claimed a bench run that no run
       showed yet.
     - low
     - Both rows are removed now that the bench passes at all four corners
       in ``signoff run``.
     - ``.ci/run`` on a clean clone of b2a30fd.
   * - T5
     - The projected characterisation time for the six sequential cells is
       about 100 minutes on 2 cores against the 16 that the plan budgets, so
       the method has not been changed far enough.
     - medium
     - None yet. The delay runs take half of the time and a grid point of
       the search 11.3 trials against the plan's 6. The pending row
       ``check:characterisation_cost`` stands with the measured figures.
     - The budget runs in the README, section Characterisation cost.
   * - G1
     - ``sg13g2_xor2_1``, a part of the kit bit beside ``ducat_dettog_1``,
       stopped the characteriser at the typical corner: A to X with B low at
       18.6 ps and 300 fF was still at 1.133 V at the end of its window,
       4.62 ns after the edge. The window allowed 1 ns plus 12 kOhm times the
       load, and the kit's own tables give this gate a 2.45 ns rise slew at
       300 fF.
     - high
     - The settling allowance is 2 ns plus 25 kOhm times the load for every
       cell, which changes no delay or slew, since those are taken within the
       window.
     - ``make kit`` in ``make test``, which characterises the gate at two
       corners.
   * - G2
     - At slow 125 C the walk to the stored state ``!CLK&RESET_B&!T`` storing
       1 of ``ducat_dettog_1`` found Q at -0.009 V at the end of the window
       of a falling clock edge, 1 ns after it, because the cell's
       clock-to-output at the lightest load is longer than that.
     - high
     - The same allowance of 2 ns (finding G1).
     - ``make characterisation`` at slow 125 C and slow 150 C.
   * - G3
     - The first tolerance between a walked edge and the same edge started
       from its stored state, 2 ps or 2 %, stopped the typical corner: the
       clear of ``ducat_dettog_1`` with CLK high and T low took 582.8 ps from
       its stored state and 567.3 ps in the walk (2.7 %). The walk left the
       node between the NMOS pair of the enabled multiplexer half at 0.83 V
       and others below ground, where the stored state takes their idle
       levels.
     - medium
     - Where the stored state is slower than the walk, the tolerance is the
       2 ps or 5 % that sign-off's arcs check allows any table entry, which a
       stored state at a wrong level still exceeds by far or fails on an
       output's end level. The stored state stands for a bit that has idled,
       as in finding C1. Where it is faster, so that the table would be
       optimistic, the tolerance stays at 2 ps or 2 % (finding X5).
     - ``tests/test_char.py`` (``Agreement``), and every corner of ``make
       characterisation``.
   * - G4
     - The search of the CLK high pulse of ``ducat_dettog_1`` never
       bracketed (no offset up to 212.5 ns passed), because the pulse's
       second edge toggles Q back, which the criterion of a D flip-flop's
       pulse reads as a lost capture.
     - high
     - A clock pulse of a cell whose second edge captures again passes where
       Q crosses 50 % towards the first capture's level and ends within
       10 % of the level after both captures.
     - ``tests/test_constraints.py`` (``test_toggle_input``), and the pulse
       tables of every corner.
   * - G5
     - The extracted ``ducat_dettog_1`` is about 2.3 times slower than its
       schematic: the falling-edge CLK to Q rise into 23.4 fF from a 96.6 ps
       edge is 834.6 ps against 355.8 ps at the typical corner (the
       ``dettog`` bench), and the highest toggle clock of the bench's first
       version, one bit (finding X1), drops from 1,250.8 to 672.2 MHz. The
       extraction puts about 17 fF of wiring on each of clkp and clkb and
       10 fF on m, against 11.7 and 5.9 fF in ``ducat_det2r_1``.
     - medium
     - None in this work. The cell meets its function and the block's 5 ns
       half period at the slow corner by the figures in the README, but the
       clock pair and the multiplexer need more drive, or the layout shorter
       clock and m wires, which is a new stick diagram.
     - The ``dettog`` and ``dettog_rate`` benches in ``signoff run``.
   * - X1
     - The ``dettog_rate`` bench ran one bit, whose first toggle came on a
       rising clock edge. A bit whose first toggle comes on a falling edge
       fails at a lower clock: with both, the bench finds 539.1 MHz at the
       typical corner and 332.9 MHz at slow 125 C, where the one bit gave
       about 672 and 409 MHz.
     - high
     - The bench runs two bits, one started on each edge, and a clock passes
       only where both toggle on every edge.
     - The ``dettog_rate`` bench in ``signoff run`` (row
       ``dettog_toggle_rate``) and ``tests/test_dettog_rate.py``
       (``test_slower_arcs_of_the_bit_whose_first_edge_falls``), where only
       the bit started on a falling edge has the slower arcs.
   * - X2
     - The README added the slow 125 C tables at 23.4 fF to 4.6 ns for the
       counter's ripple path, each at a fixed slew. Taken at the output slew
       that each stage gives the next, the same load gives 4.77 to 4.90 ns,
       close to the 5 ns half period; the reviewer's run, with other clock
       slews, gave 4.87 to 5.01 ns.
     - medium
     - The README gives the path with each stage's slew and the load of the
       next bit's T pin plus 2 fF of wire, 3.8 ns at slow 125 C, and the
       23.4 fF figure beside it, 4.9 ns. The routed block's static timing
       will hold the path with its real wires.
     - The README, section Cells, read from the Liberty of this commit; the
       pending row ``ducat:routed``.
   * - X3
     - The README's CI times were those of commits b2a30fd and e44f273,
       without ``ducat_dettog_1``; it said the search's step is a fiftieth of
       its window, where it is a twentieth; and the pending row
       ``check:characterisation_cost`` gave the figures of three cells.
     - low
     - The README gives the CI times of clean-clone runs of commit 980b297
       on 6 and 2 cores and no longer states the step, and the pending row
       gives the cost of four cells.
     - ``.ci/run`` on a clean clone.
   * - X4
     - The ``constraints`` bench checks T of ``ducat_dettog_1`` only; its
       recovery, removal and pulse-width tables have no independent check,
       which no file said.
     - medium
     - None in this work, which the issue asks for T's constraints only.
       The pending row ``check:constraints_dettog_reset`` holds the rest.
     - ``signoff/pending``.
   * - X5
     - The tolerance between a walked edge and its stored-state run was
       widened from 2 ps or 2 % to 2 ps or 5 % after it fired (finding G3),
       which eases a check on the side where the table is optimistic too.
     - medium
     - The tolerance is 2 ps or 2 % again where the stored state is faster
       than the walk. The 5 % of sign-off's arcs check stays where the stored
       state is slower, the side on which the table errs safe, for the
       reason of finding G3.
     - ``tests/test_char.py`` (``Agreement``), and every corner of ``make
       characterisation``.
   * - X6
     - The agreement check passed a delay or slew that was not a number,
       since a comparison with NaN is false.
     - medium
     - A value that is missing or not finite fails.
     - ``tests/test_char.py`` (``Agreement.test_not_a_number``).
   * - X7
     - The README gave the CLK pulse widths of ``ducat_dettog_1`` without
       their corner.
     - low
     - The README names the typical and the slow 125 C values.
     - The README, section Cells.
   * - X8
     - The datasheet row "clock energy per count, data held" is measured
       with T low, at which the bit makes no count.
     - low
     - The row is the energy per counting edge, and the text says that T is
       low.
     - ``tests/test_datasheet.py``.
   * - X9
     - The header of ``tests/cases/constraints_dettog_typ.lib`` called it
       provisional until the characteriser writes the cell, which it now
       does.
     - low
     - The header says that the file is a test case of the deck's unit tests
       and how its values were found.
     - ``tests/test_constraint_deck.py``.
   * - X10
     - The Verilog model of ``ducat_dettog_1`` declares IQN, which no output
       uses.
     - low
     - None. The model carries both variables of the Liberty ``ff`` group,
       as for every flip-flop, and the unused one changes no output.
     - ``tests/test_verilog.py``.
   * - B1
     - Routed with the platform's own power grid, whose TopMetal1 stripes
       drop via stacks onto the rails inside the core, the hit counter fails
       the kit's DRC (M2.b in five places) and LVS: the stacks' Metal2 lands
       on the Metal2 that ``ducat_det2r_1`` and ``ducat_dettog_1`` draw beside
       their rails, and joins a2 and b2 of counter bits to VSS. The detailed
       router reports no violation.
     - high
     - None in the cells yet. ``block/pdn.tcl`` feeds the rails from the
       core ring alone, which serves a block of this size. The cells must
       leave the Metal2 beside their rails free before a larger block can
       have stripes.
     - ``signoff/pending`` (``check:block_power_stripes``); ``signoff run``
       (routed) on the block as ``make block`` routes it.
   * - B2
     - OpenROAD's global connection skips instances marked ``dont_touch``, so
       with ``dont_touch`` set first the routed block had no supply
       connection on its cells, and LVS found every cell's VDD and VSS open.
     - high
     - ``block/keep.tcl`` joins the supplies before it sets ``dont_touch``.
     - ``signoff run`` (routed).
   * - B3
     - The structural netlist named the clock buffer's output ``clk`` beside
       the port ``CLK``. SPICE and the sign-off's LVS read net names without
       case, so the two became one net across the clock buffer and LVS found
       the 13 clock pins on the port.
     - medium
     - The net is ``clk_root``. No two nets of the block differ in case
       alone.
     - ``signoff run`` (routed).
   * - P1
     - ``ducat.blockcheck`` passed a routed netlist with an
       ``sg13g2_buf_16`` put between ``clk_root`` and the eight counter
       bits' clock pins and with T of ``bit3`` and ``bit4`` swapped, since it
       compared instance names and cells only. The routed LVS compares the
       layout with the routed netlist, so it cannot see either.
     - high
     - The check compares every pin's net with the structural netlist and
       fails on any added cell but fill, decap, antenna and tap cells.
     - ``tests/test_blockcheck.py`` (``test_buffer_below_the_clock_root_fails``,
       ``test_swapped_inputs_fail``, ``test_added_buffer_fails``), and ``make
       block``.
   * - P2
     - A 50 ns hit with RESET_B low for 1 ns 30 ns into it is counted before
       the reset and again after it, because the set-dominant latch is set
       again by the hit once RESET_B rises, where the plan's latch holds no
       hit across a block reset.
     - high
     - None in the stand-in latch. The case is in the testbench as a listed
       miss, and ``ducat_hitlatch_1`` must re-arm only after the hit has gone
       low.
     - The block testbench (case ``reset during a 50 ns hit``) and the
       pending row ``testbench:reset_during_a_50_ns_hit``.
   * - P3
     - The case of a reset before the first synchroniser stage had seen the
       hit started the hit exactly on a falling clock edge, so the first
       stage had taken it when RESET_B fell, and the case tested the same
       condition as the next one.
     - medium
     - The hit starts 1 ns after a falling edge, and the case fails unless
       the first stage is still low when RESET_B falls; the next case
       requires the first stage high and the second low.
     - The block testbench.
   * - P4
     - 22 ns was given as the shortest spacing of hits. A sweep of 1000
       phases found every pair of 1 ns hits 19.0 ns apart counted and 20
       phases miscounted at 18.9 ns, so the case had about 3 ns of margin.
     - medium
     - The case is 100 pairs of 1 ns hits 19 ns apart at phases 0.1 ns
       apart. The same case with the pairs 18.9 ns apart loses two hits.
     - The block testbench.
   * - P5
     - The README's CI times were not updated for the testbench and ``make
       block``.
     - low
     - The README gives the CI times of clean-clone runs with the step of
       each.
     - ``.ci/run`` on a clean clone.
   * - P6
     - A READ pulse between two rising edges left DOUT floating, and DOUT
       drove for a clock period after READ fell, where the bench read DOUT
       only four edge intervals after each READ edge.
     - low
     - READ is synchronous, as the read strobe makes it, and the README says
       so. The bench reads DOUT 1 ns after the first rising edge with READ
       high and checks that it floats 1 ns after the first one with READ
       low.
     - The block testbench.
   * - M1 (plan)
     - Constraint trials started from operating points put the floating
       nodes of the clocked stacks at their leakage levels. A deck that
       brought ``ducat_det2r_1`` to its state through clock edges needed
       ``setup_rising`` and ``hold_falling`` 3 to 8 ps later than the Liberty
       at slow 1.08 V 125 C, and setup 5 ps later at the typical corner.
     - high
     - Every stored state, for the constraint trials and the delay runs
       alike, is reached by a walk that ends with the clock leaving its level
       and coming back while the other inputs hold the state, and every node
       of the cell starts from the walk's voltage by ``.ic``. A copy of the
       characteriser with the operating-point start put back searched the
       bench's points of ``ducat_det2r_1`` at slow 125 C up to 12 ps earlier
       than the unchanged copy, and the bench reported misses on them.
     - The ``constraints`` bench at every corner, and
       ``tests.test_operating_point_start``.
   * - V1 (plan)
     - With a band of 5 ps either side, a setup 3 ps optimistic passes at its
       value plus 5 ps and fails at minus 5 ps, as a correct one does.
     - high
     - Each value must pass at plus 2 ps and fail at minus 5 ps, at two grid
       points that are each other's transpose.
     - The ``constraints`` bench, and ``tests.test_operating_point_start``.
   * - V3 (plan)
     - A 60-minute bar on 2 cores could never be met, since ``signoff run``
       alone takes most of it there.
     - medium
     - The 60 minutes hold on the machine that runs CI, and the README states
       the 2-core time beside them, each with its commit. The pending row
       ``check:ci_time`` was removed, since the 8-core run meets it.
     - The README, section CI time.
   * - V4 (plan)
     - A committed Liberty made with the operating-point start describes the
       old cell, so after a re-drawing the bench would report misses on it
       whatever the characteriser does.
     - medium
     - The test applies ``tests/cases/char_operating_point_start.patch`` to a
       copy of ``ducat/char`` and characterises only the bench's points on
       the current netlist; an unchanged copy must give no miss on the same
       points.
     - ``tests.test_operating_point_start``.
   * - H1
     - With a clock phase of 0.5 ns before each trial, the bench failed the
       hold of T rising of ``ducat_dettog_1`` (stored 0) at slow 125 C at its
       value plus 2 ps, where the characteriser's walk holds each phase 1 ns.
       The floating node ``pa`` sat at 0.67 V against 0.61 V, and the bound
       moved by about 2 ps. At the slowest clock slew the removal and a setup
       of ``ducat_det2r_1`` moved by 2 to 4 ps with the order of the edges
       that led to the state.
     - medium
     - The decks time their clock phases, data moves and rest as the walk
       does, and the bench's second point takes the clock at 18.6 ps rather
       than 2.51 ns. The dependence on the phase length is not characterised.
     - The ``constraints`` bench, and the pending row
       ``check:clock_phase_history``.
   * - Q1
     - With 23.4 fF on Q_N, CLK rising to Q rising took 553 ps against the
       Liberty's 437 ps, because Q was driven from Q_N.
     - high
     - Q is driven from m through an inner inverter.
     - The ``det2r_loaded`` bench, row ``det2r_loaded_arcs``.
   * - E1
     - From 18.6 ps input edges into the hit counter's clock pins, the clock
       buffer's mismatch was 5.26 % at the typical corner.
     - low
     - The bench drives the real pins from four input edges, and the
       first-stage PMOS is 1.38 um.
     - The ``clkbuf`` bench.
   * - H2
     - After clock phases of 5 ns, the hit counter's, the hold of T rising
       of ``ducat_dettog_1`` fails at its table value at every corner.
     - medium
     - The README, the datasheet and the pending row state it; the tables
       stay characterised after 1 ns phases.
     - The pending row ``check:clock_phase_history``.
