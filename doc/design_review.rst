Design review: what covers each finding
=======================================

This table lists the findings R1 to R17 of the design review of the architecture and
names the test, run or file of this repository that covers each one now. At this stage
the library skeleton and ep_maj3_1 are built, so most rows are not built yet; such a
row names the part it waits for. The table is updated as each part lands, in the
same change that lands it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 70

   * - id
     - finding
     - covered now by
   * - R1
     - ep_tfilt_1 and other row cells removed or swapped by the flow
     - Not built yet. Waits for the block (dont_touch on ep_* instances in a
       PRE_GLOBAL_PLACE hook, and a test that every row cell is in 6_final.odb) and for
       ep_tfilt_1.
   * - R2
     - Two spacing minima: interlocked pair and TMR copy
     - Not built yet. Waits for the study (pair minimum with node 2 bisected under a full
       strike on node 1; copy minimum from the weakest copy node at ss) and for
       rules/sg13g2_hardening.toml.
   * - R3
     - Area bar of ep_tmr_dfrbp_1
     - The locked goal ``ep_tmr_dfrbp_1.area_um2`` max 175.99 um\ :sup:`2` in
       signoff/epiguard.limits.toml. ``python -m epiguard.area`` takes the reference of
       ep_tmr_dfrbp_1 from the kit's LEF as 3 x sg13g2_dfrbp_1 + sg13g2_nand2_1 +
       sg13g2_a22oi_1, 175.9968 um\ :sup:`2` (tests/test_area.py). ep_tmr_dfrbp_1 itself,
       which must fit in 96 sites, is not built yet.
   * - R4
     - NWell and pSD edges past the cell's sides
     - Our PCells use the commonest kit values: NWell 0.24 um past each side, starting at
       y = 1.75 um; pSD 0.07 um past each side. Not built yet: the template deck that
       stores each edge's range over all kit cells and its tests one grid step outside
       each end. Waits for the decks.
   * - R5
     - Tied clocks in layout and schematic
     - Not built yet. Waits for the faults and the common-mode deck, and for
       ep_tmr_dfrbp_1.
   * - R6
     - nSD never drawn
     - tests/test_layout.py (test_no_nsd_and_row_template) asserts that no GDS the PCells write has a shape on nSD (7/0). The decks'
       device derivation as the kit's LVS does it is not built yet; it waits for the decks.
   * - R7
     - One ff group per clock in the Liberty of ep_tmr_dfrbp_1
     - Not built yet. Waits for ep_tmr_dfrbp_1 and its characterisation.
   * - R8
     - Characterisation time budget
     - In part. The characteriser (characterize/) runs one transient per input slew;
       each holds a copy of the cell for every input edge and side state on each of the
       seven loads, so a corner of ep_maj3_1 is 7 transients and 1 DC run (doc/results.rst,
       "Characterisation time": 30.7 to 32.2 s a corner at 2 jobs). The budget for all
       the cells, and the 2 x 2 constraint tables, wait for the latches and flip-flops.
   * - R9
     - Bisection time budget
     - Not built yet. Waits for the study (10 ps step once convergence holds; each
       bisection starts from the bracket another corner or state found).
   * - R10
     - Time step chosen by convergence of the critical charge
     - Not built yet. Waits for the study.
   * - R11
     - 96 sites against the copy spacing
     - Not built yet. Waits for the study's copy minimum, for ep_tmr_dfrbp_1 and its
       floorplan, and for the width-against-spacing report of the area table.
   * - R12
     - A fault builds only its own cell and runs one deck
     - Not built yet. Waits for the decks and the faults.
   * - R13
     - Strike timing for master and slave nodes, copy read at its own latch
     - Not built yet. Waits for the study's SEU benches.
   * - R14
     - pair_inside fault made by damaging the built GDS
     - Not built yet. Waits for the decks, the faults and ``make spacing``.
   * - R15
     - Exit codes 0, 1, 2; labels on every metal's text layer
     - In part. The LEF writer (epiguard/lef.py) reads labels on every metal's text
       layer; tests/test_lef.py writes sg13g2_sdfbbp_1's abstract, whose D is labelled on
       Metal2 (10/25). The decks' exit codes 0, 1 and 2 and their kit run are not built
       yet; they wait for the decks.
   * - R16
     - Names as KLayout's SPICE reader maps them
     - Not built yet. Waits for the decks (the group file of the common-mode deck).
   * - R17
     - One pending row per check of each unbuilt item
     - signoff/pending holds one row for each check of each unbuilt item; the landing
       that makes a check pass removes its row.
