Design review: what covers each finding
=======================================

The design was reviewed before any work was filed, after the first cell landed, after
the latch landed, and after the block and the template deck landed. Each finding is a case in which the design as then written would
have failed. The table gives the case in short, how bad it is, what the design now does
about it, and the test or run that covers it today. Most parts are not built yet, so most rows name the part that
will cover them and the row of signoff/pending that keeps the item open. We update a
row in the same change that lands its part.

Severity is *high* when a cell that is not hardened, or a design that is wrong, would
pass sign-off; *medium* when a check could not run or a budget would be blown; *low*
when only the bookkeeping suffers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered now by
   * - R1
     - Timing-driven placement deletes ep_tfilt_1 (its function is X = A), and
       repair_design may swap it for a kit buffer or ep_maj3_1 for ep_maj3_2, so a row
       cell is missing from the block.
     - high
     - dont_touch on the ep_* instances in a PRE_GLOBAL_PLACE hook, and a test that every
       row cell is in 6_final.odb.
     - block/ep_cfgreg8/hooks/dont_touch.tcl marks the 112 ep_* instances of ep_cfgreg8
       (the flow log of ``make block`` prints the count), the 32 ep_tfilt_1 among them;
       the 8 ep_tmr_dfrbp_1 lose the mark for CTS alone, which must connect their clock
       pins (hooks/cts_clock_pins.tcl), and get it back after (hooks/clock_bands.tcl).
       signoff's routed check (items uses/ep_maj3_1, uses/ep_dice_lat_1, uses/ep_tfilt_1
       and uses/ep_tmr_dfrbp_1) finds the four built row cells, as drawn, in the routed
       block in every CI run. tests/test_block.py holds that each copy of each bit keeps its
       ep_tfilt_1 in the routed netlist.
   * - R2
     - The pair minimum was set with equal charge on both nodes, and one minimum served
       the TMR copies too, so both came out too small.
     - high
     - Two minima in rules/sg13g2_hardening.toml, the pair one with node 2 bisected under
       a full strike on node 1, the copy one from a copy's weakest node at ss.
     - In part. The pair critical charges of ep_dice_lat_1 are bisected with equal and
       unequal charges at tt and ss (doc/seu_study.rst, "Critical charge"), and signoff's
       row dice_lat_pair holds. The pair minimum (1.075 um) comes from tracks at nine
       positions, each node taking the model's current for its own distance, so a track
       on node 1 gives it the most charge and node 2 what reaches it (seu/minimum.py,
       tests/test_seu_minimum.py). The copy minimum waits for ep_tmr_dfrbp_1
       (``epiguard_decks:spacing:minimum``).
   * - R3
     - The smallest kit voter is sg13g2_nand2_1 plus sg13g2_a22oi_1 (18.14 um\ :sup:`2`),
       so the bar is exactly 97 sites and a 97-site triple flop does not beat it.
     - high
     - The triple flop must fit in 96 sites. The locked goal is max 175.99 um\ :sup:`2`,
       with areas from LEF and the boundary.
     - The locked goal ``ep_tmr_dfrbp_1.area_um2`` in signoff/epiguard.limits.toml.
       tests/test_area.py (test_references_from_kit_lef) takes the bar, 175.9968
       um\ :sup:`2`, from the kit's LEF, and the area report now finds the voter by a
       search over one and two kit cells on all eight input vectors (epiguard/voter.py):
       18.144 um\ :sup:`2`, reached by nand2_1 + a22oi_1, two a21oi_1 and two o21ai_1
       alike; tests/test_voter.py holds it against the LEF by hand and the printed bar.
       ep_tmr_dfrbp_1 is 96 sites, 174.18 um\ :sup:`2` by its LEF, and signoff's goals
       check passes the locked goal on it in every CI run.
   * - R4
     - The template table held fixed NWell and pSD edges that 16 kit cells do not meet,
       so the template deck would fail on the kit's own cells.
     - medium
     - Each edge is stored as its range over all kit cells, with a test one grid step
       outside each end.
     - rules/sg13g2_template.toml, written by ``python -m epiguard.measure_template``,
       holds each edge as its range over the 84 kit cells. tests/test_template.py runs the
       template deck on every kit cell, each passing, and on drawn cells one grid step
       outside each end of each range, which fail, and at each end, which pass.
   * - R5
     - tied_clocks planted in the layout only stops the cross-reference with an error,
       which signoff counts as no catch.
     - high
     - Tie the clocks in layout and schematic, and accept an ambiguity that only swaps
       whole copies.
     - Not built yet (``epiguard_decks:fault:tied_clocks``).
   * - R6
     - nSD drawn over NMOS makes the kit's LVS drop every NMOS.
     - high
     - nSD is never drawn. The decks derive devices as the kit's LVS does.
     - tests/test_layout.py (test_no_nsd_one_flat_cell) finds no nSD shape in any
       GDS the PCells write. tests/test_cdl.py runs the kit's KLayout LVS on
       ep_maj3_1 and ep_dice_lat_1 against the CDL that epiguard.cdl writes. The decks
       derive devices as the kit's LVS does (epiguard/netlist.py) and cross-reference
       every kit flip-flop and latch of the kit run. No drawn case yet holds nSD over an
       NMOS, so the decks' dropping of such a device is not tested.
   * - R7
     - With one ff group on CLK_A, clock-tree synthesis builds no tree on CLK_B and
       CLK_C and OpenSTA never times D against them.
     - medium
     - Three ff groups in the triple flop's Liberty, one per clock.
     - ep_tmr_dfrbp_1's Liberty has three ff groups (IQA on CLK_A, IQB on CLK_B, IQC on
       CLK_C), each clock pin ``clock : true`` with the same arcs and constraints;
       tests/test_characterize_flop.py reads them back. In ep_cfgreg8 the trees of clk_a,
       clk_b and clk_c each reach the 8 triple flops, and the slack report times qt
       against every clock (``make block``).
   * - R8
     - Characterising the triple flop point by point takes about 30 min on 2 cores.
     - medium
     - One transient per input slew drives seven copies on the seven loads, and the
       constraint tables are 2 x 2.
     - The characteriser runs one transient per input slew (doc/results.rst,
       "Characterisation time"). The latch's constraint tables are 4 x 4, not 2 x 2 (H1),
       and their search cost is R27's. ep_tmr_dfrbp_1's tables are 2 x 2, and each of its
       measured copies starts at the DC point of its state rather than after a walk, which
       halved the time steps of a transient; its time per corner on two cores is in
       doc/results.rst, "ep_tmr_dfrbp_1: characterisation time".
   * - R9
     - About 80 bisections (nodes x states x corners) of about ten runs each at a 1 ps
       step cost far more than the plan's budget on 2 cores.
     - medium
     - A 10 ps step once convergence holds, and each bisection starts from the bracket
       another corner or state found.
     - seu/qcrit.py runs at a 10 ps maximum step, and each ss search starts from the
       bracket its tt search found; the 96 searches of ep_dice_lat_1 and sg13g2_dlhq_1
       took 916 runs and 161 s on 2 cores (doc/seu_study.rst, "Critical charge").
   * - R10
     - A step chosen by the source integral alone can move the critical charge by more
       than the 0.1 fC resolution, though the integral agrees within 1%.
     - medium
     - The step is chosen by convergence of the critical charge itself. The integral
       stays as an assertion in every run.
     - ``make seu`` bisects each cell's weakest search at each corner again at half the
       step and fails when the two differ by more than 0.1 fC (seu/results/qcrit_step.txt:
       10 ps and 5 ps agree within 0.1 fC on all four). seu/bench.py asserts every strike's
       integral within 1% of its charge.
   * - R11
     - 96 sites hold the triple flop only while the copy spacing stays under about
       5 um, and nothing tied the two.
     - high
     - The area report gives width against copy spacing and the spacing at which the
       cell stops fitting.
     - ``make table`` prints ep_tmr_dfrbp_1's 96 sites at its least copy spacing, 9.430 um
       from the spacing deck, the 2 sites that each 0.48 um more between neighbouring
       copies costs, and the spacing up to which it fits 96 sites (epiguard/area.py,
       tests/test_area.py). No copy minimum exists yet to judge it against
       (``epiguard_decks:spacing:minimum``).
   * - R12
     - A fault built with ``make`` cascades through extraction, characterisation and the
       block, about 45 min a fault.
     - medium
     - Each fault rebuilds only its own cell's GDS and runs one deck.
     - Not built yet. Waits for the decks and the faults.
   * - R13
     - Master nodes struck while the master is transparent, and a TMR copy read at the
       voted Q, never upset, so they give no critical charge.
     - high
     - Master nodes struck with CLK high, slave nodes with CLK low, and each copy read at
       its own latch output.
     - In part. The latches are struck while closed and holding and read at Q, which
       follows the struck storage nodes (seu/bench.py). ep_tmr_dfrbp_1 is drawn, but its
       bench, which strikes master nodes with CLK high and slave nodes with CLK low
       (seu_tmr_dfrbp), is not written yet (``epiguard:spec:tmr_dfrbp_single_node``).
   * - R14
     - A fixed pair_inside patch goes stale when the minimum moves, can round away on the
       grid, or can short the moved node.
     - medium
     - A script damages the built GDS to 1 dbu inside the committed minimum and asserts
       that the cross-reference still completes.
     - Not built. GN1 pairs with Q1 at 1.15 um over free field, so growing GN1's NMOS drain
       0.076 um would be such a damage, but its script is not written
       (``epiguard_decks:fault:pair_inside``). tests/test_seu_minimum.py reads the minimum
       from the committed rules file, so it cannot go stale, and holds a drawn pair 1 dbu
       inside it failing the deck and one at it and 1 dbu outside passing.
   * - R15
     - One exit code for findings and crashes hides a crash behind expected findings, and
       sg13g2_sdfbbp_1 labels D on Metal2.
     - medium
     - Exit 2 could not run, 1 a finding, 3 something measured with no minimum to judge
       it, 0 everything judged and clean, the first that applies (R31). Labels are read
       on every metal's text layer.
     - epiguard/__main__.py. tests/test_decks.py holds a pair 1 dbu inside its minimum to
       exit 1, ten inputs that cannot be run and a garbled rules file to exit 2, and
       unjudged runs to exit 3. The kit run (epiguard/kitrun.py) fails on an exit 2 and
       accepts 0, 1 and 3 (tests/test_kit_run.py).
       Extraction reads labels on every metal's text layer, and
       test_sdfbbp_1_cross_references_fully_with_d_on_metal2 pairs every net of
       sg13g2_sdfbbp_1, D included. epiguard/lef.py reads the same layers
       (tests/test_lef.py).
   * - R16
     - KLayout's SPICE reader upper-cases names and drops an instance's X, so group-file
       names match nothing and an empty copy lets tied clocks pass.
     - high
     - Names are mapped as the reader maps them, and a name that matches nothing is an
       error.
     - epiguard/groups.py maps names as KLayout's SPICE reader spells them
       (test_names_map_as_the_spice_reader_maps_them, and
       test_hierarchical_schematic_flattens_with_reader_names on a three-copy schematic).
       A node the schematic lacks exits 2, and a copy prefix that matches no device,
       copies of unequal size and an undeclared input are errors
       (test_copies_that_cannot_resolve). These copy cases run on a stand-in cross-reference;
       no cell with copies is drawn yet.
   * - R17
     - A single wildcard row covers nothing in signoff's pending list.
     - low
     - One row for each check of each unbuilt item.
     - signoff/pending, and tests/test_library.py (test_pending_rows_for_unbuilt_cells_only)
       holds a row for every check of every unbuilt cell and none for a built one.
   * - R18
     - A strike midway between two nodes puts the charge of distance s/2 on each, more
       than either minimum assumed, so one ion can flip both.
     - high
     - Both minima come from a sweep of the strike position between and beyond the two
       nodes, each node getting the current for its own distance.
     - In part. The pair minimum comes from tracks between the two drains (a quarter,
       midway, three quarters), on each, 0.5 um beyond each and 0.5 um off the line, each
       node taking the charge-collection model's current for its own distance, both in one
       transient (seu/minimum.py, doc/seu_study.rst, "Spacing minimum"). The copy minimum
       waits for ep_tmr_dfrbp_1 (``epiguard_decks:study:strike_position``).
   * - R19
     - CLK_A and CLK_B joined inside a triple flop, with CLK_C apart, reach two copies
       only, and a deck that fails only nets reaching all three passes it.
     - high
     - Any net that reaches two or more copies fails unless it is a supply or a declared
       input. A planted fault ties two of the three clocks.
     - Not built yet (``epiguard_decks:fault:two_clocks``).
   * - R20
     - A DICE holding 0101 struck on n1 and n2 together settles at 1010, and only the
       same-value pairs were listed, so adjacent nodes could sit at minimum spacing.
     - high
     - All six node pairs are bisected in both stored states, and every pair that upsets
       is a [[pair]] spaced by the pair minimum.
     - The case holds on a generic DICE core at tt (doc/results.rst, "Adjacent node
       pairs of a DICE core") and on ep_dice_lat_1's schematic at tt and ss, where every
       pair upsets at 100 fC a node in some state. All six are [[pair]] entries of its
       group file, and tests/test_seu_bench.py fails when the bench and the file disagree.
       The critical-charge study bisects all six pairs at 1:1, 1:0.5 and 0.5:1 in both
       states at tt and ss on the extracted netlist; tests/test_seu_qcrit.py
       (test_group_file_agrees_with_the_study) fails when the group file and its csv
       disagree. rules/sg13g2_hardening.toml's pair minimum takes every pair in every
       state in which it upsets, adjacent ones included, and the spacing deck judges all
       six pairs of ep_dice_lat_1 by it in ``make decks``.
   * - R21
     - The clock devices of two abutting copies are struck together, both slaves load,
       and Q changes with no clock edge, while the copy check measured storage nodes
       only.
     - high
     - A copy's sensitive nodes include its local clock and reset nodes, in the copy
       check and in the study that sets the copy minimum.
     - In part. ep_tmr_dfrbp_1's group file names each copy's clock nodes CKN and CKP
       beside its storage nodes A, B, C and F (a copy has no reset node: RESET_B gates
       its NAND gates directly), and the spacing deck prints all 108 spacings between
       copies. The study that sets the copy minimum is not written yet
       (``epiguard_decks:spacing:copy_sensitive_nodes``).
   * - R22
     - The floorplan still put each copy's clock devices at its edges, which R21 rules
       out.
     - high
     - Clock and reset devices stay inside each copy. Only input and output drivers sit at
       the edges.
     - ep_tmr_dfrbp_1 puts each copy's clock inverters between its master and slave
       (cells/ep_tmr_dfrbp_1/README.md); in the spacing deck's table the least spacing
       from a clock node to a node of another copy is 12.210 um (CKN of copy A to F of copy
       B), against 9.430 um between storage nodes.
   * - R23
     - A pair that upsets only with unequal charges leaves pair_qcrit_fc undefined, and a
       sweep in one stored state sees one carrier type only.
     - medium
     - Pairs are marked interlocked (only they enter pair_qcrit_fc), every pair is
       spaced, and a pair records the states in which it upsets.
     - The group file of ep_dice_lat_1 marks Q1+Q3 and Q2+Q4 interlocked and records
       the states of every pair, which the quick bench found (each adjacent pair upsets in
       one stored state only); tests/test_seu_bench.py checks both against the bench, and
       tests/test_seu_qcrit.py against the study, which finds the same states on the
       extracted netlist. seu/spec.py gives signoff pair_qcrit_fc over the interlocked pairs
       only, in the state where each upsets least: 49.9 fC at tt, 35.1 fC at ss. The sweep
       of the strike position runs each pair in each state in which it upsets
       (seu/minimum.py), electrons at the NMOS drains of nodes at 1 and holes at the PMOS
       drains of nodes at 0.
   * - R24
     - A filter that rejects 400 ps pulses of one polarity and 280 ps of the other
       passes the 300 ps row if only the larger is printed.
     - high
     - reject_ps is printed for each polarity and resting level, so the narrowest binds.
     - characterize/benches/tfilt.sp, signoff's [[bench]] tfilt, prints reject_ps once for
       the copy that rests low (high pulse) and once for the copy that rests high (low
       pulse), and signoff judges each value. tests/test_tfilt.py runs the same deck on a
       behavioural filter with windows of 400 and 280 ps in both orders, and 295 and 305
       ps, and finds the narrower one printed and below the row each time.
   * - R25
     - The study grew to about 270 bisections, which would take CI to 75 to 82 minutes.
     - medium
     - The full study runs outside CI with a committed csv, and CI reruns a fixed subset.
     - ``make seu`` (161 s on 2 cores) is outside ``make check``; seu/results/ holds its csv.
       tests/test_seu_qcrit.py (test_subset_against_the_committed_study) reruns three
       searches at ss in every CI run and fails on a difference above 0.2 fC; signoff's
       spec benches of ep_dice_lat_1 took 19 s a corner on 2 cores (doc/seu_study.rst).
   * - R26
     - No work item produced the copy minimum, the two clock faults or the triple flop's
       SEU row.
     - medium
     - A work item after the triple flop owns them.
     - No test. ep_tmr_dfrbp_1 is drawn; the copy minimum, the two clock faults and the
       seu_tmr_dfrbp bench are on the project's issue list and in signoff/pending.
   * - R27
     - At the old cost of a constraint search (about 12 runs of the latch, 0.245 s
       each), 4 x 4 tables and the triple flop's 108 searches, recovery and removal
       included, would take about 24 minutes a corner on 2 cores, and CI about 100
       minutes.
     - medium
     - Each search keeps one ngspice process in pipe mode, starts from the bracket its
       neighbouring entries predict, and bisects before it tries the bracket's ends. A
       search of the latch went from 2.90 to 0.70 s of ngspice CPU, 4.1 times cheaper,
       and the triple flop's searches are priced at about 5.7 minutes a corner.
       Several offsets as copies in one transient were measured and cost more, so each
       trial is one copy. No search set is shared between drives, because no cell has a
       second drive yet.
     - doc/results.rst, "Constraint search of ep_dice_lat_1", with the before and after
       stage times and the triple flop priced from them. tests/test_characterize_latch.py
       (test_guess_that_misses_widens_and_still_finds_the_limit,
       test_unjudged_end_is_tried_after_a_streak, test_session_trial_equals_a_batch_run,
       and the 72 searches counted in test_latch_library_reads).
   * - R28
     - signoff's routed check judges every listed cell, so unbuilt cells fail it, and a
       single routed row cannot be dropped when the block lands.
     - medium
     - One routed row for each unbuilt cell. The change that draws a cell adds it to the
       block and drops its row.
     - signoff/pending holds ``epiguard:routed:CELL`` for each of the six unbuilt cells;
       the change that drew ep_tfilt_1 put one in each copy of each bit and dropped its row.
       signoff names that item after the cell alone while the cell has no layout, and
       uses/CELL once it has one, so the row takes the name signoff prints today.
       tests/test_library.py holds a routed row for every unbuilt cell and none for a
       built one.
   * - R29
     - In the block, one voter per bit fed all three copies' muxes and selects, so either
       17 nets a bit reach three copies and the common-mode deck fails the block, or one
       strike on the shared feedback voter at a clock edge is stored by all three copies.
     - high
     - Each copy holds its own mux, load voter, feedback voter and filter, and the
       copies' Q nets are declared voter inputs in the block's group file.
     - block/ep_cfgreg8/ep_cfgreg8.v gives each copy its own load voter, feedback voter,
       mux, filter (ep_tfilt_1 between rst_n and the flop's RESET_B) and flop. tests/test_block.py holds that only din, load_a, load_b, load_c,
       rst_n and the copies' Q nets reach more than one copy, and runs a testbench in
       which an upset copy is outvoted and written back, on the netlist as written and as
       routed. The block's group file and the common-mode deck on the routed GDS wait for
       the deck (``epiguard_decks:fault:tied_clocks`` and its neighbours).
   * - R30
     - The pair minimum lands before the copy minimum, so a cell with [copies] meets a
       rules file without copy_min_um and the deck stops with exit 2, as it did for
       ``--unjudged`` beside ``--rules``, and ``make decks`` cannot run.
     - medium
     - The deck judges the minima that the rules file holds and reports the rest as
       unjudged.
     - tests/test_decks.py (test_copies_without_their_minimum_exit_3,
       test_rules_without_the_pair_minimum_leave_the_pair_unjudged,
       test_unjudged_with_rules_that_hold_every_minimum).
   * - R31
     - An unjudged run that exits 3 would hide a finding on the same cell, because
       ``make decks`` accepts 3.
     - high
     - Exit status ranked 2, 1, 3, 0. ``make decks`` accepts 0 and 3 for our cells, and
       the kit run accepts 0, 1 and 3 and fails on 2.
     - tests/test_decks.py (test_a_finding_outranks_unjudged_copies) and
       tests/test_kit_run.py (test_the_run_fails_on_a_cell_that_could_not_run,
       test_kit_cells_exit_3_for_their_unjudged_storage_spacings).
   * - R32
     - Global placement pulled a bit's three copies together, because their feedback
       voters read the same Q nets: two copies' flops abutted on a shared rail, so one
       ion could upset two copies and outvote the third.
     - high
     - Each copy and the buffers of its clock tree sit in a band of whole rows of their
       own, with strips between the bands for the cells that every copy shares. The least
       gaps between copies are reported, and judged on the routed GDS once the copy
       minimum exists.
     - block/ep_cfgreg8/hooks/bands.tcl and clock_bands.tcl. tests/test_block.py
       (test_each_copy_and_its_clock_tree_sit_in_their_own_band) reads the routed DEF in
       every CI run, and ``make block`` prints the least gaps and fails on a misplaced cell.
       doc/results.rst gives them before and after: between cells of two copies of one
       bit, 0 and 7.56 um; between their flops' untied drains, 0.800 and 16.330 um. The
       copy minimum and its check on the routed GDS wait for the common-mode deck
       (``epiguard_decks:block:strip_width``).
   * - R33
     - The template deck took each edge as the extent of all of a layer's pieces: 15
       layouts with an NWell notch at the seam passed it while the kit's DRC failed every
       one (review 4, layouts changed at random with seed 7302), and a PMOS left in the
       substrate was not seen.
     - high
     - Edges are judged along each side, stretch by stretch (R36), and wells and
       substrate are tied the way the kit ties them: every NWell piece holds an n-tap on
       VDD, the substrate a p-tap on VSS, and a gate outside its well is a finding by
       position (R38).
     - epiguard/template.py (side_checks, wells.nwell, wells.substrate, gates.*).
       tests/test_template.py: test_nwell_notch_at_the_seam (a notch 10 nm deep fails
       with nwell.right.0), test_pmos_gate_out_of_nwell, test_nwell_piece_with_a_pmos_and_no_tap,
       and test_every_kit_cell_passes on all 84 kit cells.
   * - R34
     - OpenROAD's regions are exclusive, so bands that tile the core leave the shared
       cells no legal site (DPL-0036). CTS makes its buffers outside every region, and the
       detailed placer after it moved a tree's buffers out of their band.
     - high
     - Two strips between the bands hold the shared cells. A post-CTS hook puts each
       tree's buffers into their copy's band and places them again. Global placement is
       wirelength-driven, and the flow says why.
     - hooks/bands.tcl fences the strips for global placement only, and
       hooks/strips_release.tcl lifts that fence, because the shared cells at top level
       made global placement diverge (GPL-0305) and a fence kept for good leaves CTS's
       buffers no site. hooks/clock_bands.tcl moves the buffers. tests/test_block.py holds
       every buffer of each tree inside its band, and a copy of the routed DEF with
       clkbuf_0_clk_b moved into a strip must fail. config.mk sets ``GPL_TIMING_DRIVEN =
       0`` with its reason.
   * - R35
     - Bands that share an edge let two copies' flops abut across it, their diffusions
       about 0.69 um apart, and both still inside their bands.
     - high
     - The strips have a stated width, and a test holds the least gap between copies of
       one bit at least that width, with a case that moves a flop into a strip.
     - ``EPIGUARD_STRIP_UM = 7.56`` in block/ep_cfgreg8/config.mk (two rows).
       tests/test_block.py holds the least gap between cells of two copies of one bit at
       least the strip width on the routed DEF, and copies of it with bit3_a_ff moved into
       band b and into a strip must fail. tests/test_placement.py moves a flop one grid
       step into a strip of a drawn case, where the gap is 5 nm short, and it fails.
   * - R36
     - One reach range for both of pSD's pieces at a side let a tap piece of ours stop
       0.1 um short of the side, 0.03 um from a neighbour's pSD, while the PMOS piece
       reached past it; and "pSD covers the seam from its bottom to its top" would fail
       every kit cell, whose two pSD pieces leave a gap between them.
     - high
     - rules/sg13g2_template.toml holds each layer's stretches along each side with
       their own bottom, top and reach ranges, measured from the 84 kit cells by
       ``python -m epiguard.measure_template``: NWell one, pSD two (the tap piece's reach
       0.03 to 0.30 um on the right, sg13g2_and2_2 the least), Metal1 the two rails
       (sg13g2_nor3_2's VSS rail 5 nm past its right side). A gap inside a stretch, a
       missing stretch, a reach or end out of range, and the layer along a side outside
       its stretches are findings.
     - tests/test_template.py: test_tap_psd_short_of_the_side (psd.right.0), the range
       ends of every stretch figure one grid step either side, test_reach_cut_short_along_a_stretch
       (a cut near the stretch's bottom and near its top), test_rail_short_of_the_side,
       test_metal1_along_the_side_outside_the_rails. tests/test_measure_template.py reads
       the kit's stretches again with gdstk and compares every range of the table.
   * - R37
     - A rule of one NWell piece a cell would fail an NWell split in two with each half
       tapped, which breaks no kit rule and which DICE pairs in separate wells need.
     - medium
     - Two NWell pieces, each with an n-tap on VDD, are legal; a slot between them
       narrower than NW.b is the kit's DRC's to find.
     - tests/test_template.py (test_two_tapped_nwell_pieces_pass).
   * - R38
     - The extraction makes a PMOS only of a gate in NWell under pSD, so a PMOS gate
       moved out of its well is no device: a rule over devices passes it, and with a
       schematic the cross-reference stops at exit 2 and the finding was lost.
     - high
     - A gate under pSD outside NWell, or in NWell outside pSD, is a finding by its
       position. When the spacing deck then cannot run, the report files keep the
       template findings, the reason and "exit status 2".
     - tests/test_template.py: test_pmos_gate_out_of_nwell (exit 1 alone; with the
       schematic tests/cases/tcell_pmos.spice, exit 2 with gates.psd_outside_nwell in
       CELL.json and CELL.txt) and test_gate_in_nwell_outside_psd.
   * - H1
     - The latch's 2 x 2 constraint tables stopped at a slew of 0.52 ns, and a tool
       extrapolated past it. An independent simulation at a D slew of 2.5 ns put the
       hold about 0.42 ns above the extrapolated value, the unsafe direction.
     - high
     - Setup, hold and the GATE pulse width are 4 x 4 tables on the kit's
       CONSTRAINT_4x4 slews (0.0186 to 2.5074 ns), so no constraint is extrapolated.
     - tests/test_characterize_latch.py (test_against_hand_deck) runs the hand-written
       deck tests/cases/char_lat_point.sp at a D slew of 2.5074 ns and a GATE slew of
       0.0186 ns, where Q must keep its value one bisection step above the table's hold
       and lose it two steps below. test_latch_library_reads checks the 4 x 4 shape.
   * - H2
     - doc/results.rst said that every worst hold path crossed from one clock tree to
       another, but clk_c's worst hold (0.448 ns at tt) ran inside its own tree, so the
       margin for skew between the clock ports was read from the wrong path.
     - low
     - timing.tcl reports the worst path of each launching and capturing clock, and the
       results give the least hold between two trees as that margin.
     - block/ep_cfgreg8/timing.tcl and epiguard/slack.py (tests/test_slack.py), which
       ``make block`` prints; doc/results.rst, "Timing", gives the table before and after
       the bands.
   * - H3
     - A deck run that exited 2 left the CELL.json, CELL.lyrdb and CELL.txt of an earlier
       run in its folder, so a file on disk read "exit status 0" after a failed run.
     - medium
     - A run removes the three reports of an earlier run on the same cell before it
       starts.
     - tests/test_decks.py (test_failed_run_leaves_no_earlier_report): a clean run, then
       a run with a missing GDS into the same folder, which must leave it empty.
   * - H4
     - A schematic without ``.ends`` was read without a word, and a binary file stopped
       the deck with KLayout's own "... in Netlist.read"; an unreadable GDS ended in
       "in Layout.read".
     - low
     - The schematic is checked as text first: a NUL byte or bytes that are not UTF-8, a
       ``.subckt`` without its ``.ends`` and an ``.ends`` without a ``.subckt`` exit 2 with
       the cause and the line. KLayout's method name is cut from every message it gives.
     - tests/test_decks.py (test_cannot_run_exits_2 with tests/cases/pair_noends.spice
       and tests/cases/binary.spice, and test_unreadable_gds_is_named_without_klayout_internals).
   * - H5
     - One hit on GN, the inverted clock of both written nodes, upset ep_dice_lat_1.
     - high
     - GN1 and GN3, one inverter each.
     - seu/spec.py strikes every inner net (row dice_lat_other_nodes).
