Results
=======

ep_maj3_1 against the kit voter
-------------------------------

The smallest majority voter made of kit gates is sg13g2_nand2_1 on A and B plus sg13g2_a22oi_1 on
A_N, B_N, C_N and the nand's output: X = !(A_N·B_N + C_N·!(A·B)), with the complements taken from
a flip-flop's Q_N. The bench characterize/benches/maj3_vs_kit_voter.sp is a plain ngspice deck. It
drives ep_maj3_1 and the kit voter in the same run at tt (typ_1p20V_25C: mos_tt, 1.2 V, 25 C). Both
see the same ideal input edges: straight ramps of A, B and C and their complements, which cross
50% at the same instant. Each output carries 0.0234 pF, the load of the Liberty grid nearest a
fanout of four of _1 inputs. The inputs walk through every input edge that moves the output: each
of A, B and C rises and falls once with each of its two sensitising side states, 12 edges. Each
input slew has its own copy of both voters. The figure is the worst 50%-to-50% delay from the
moving input to X over those 12 edges. ep_maj3_1 is its extracted netlist; the kit's cells come
from libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice by ``.include``, through the kit's
.spiceinit.

Command, after ``make extract`` (ep_maj3_1 as build/extracted/ep_maj3_1.spice held it on the
day of the run; the run wrote into a scratch folder, and this one writes into build/)::

    .venv/bin/python -m characterize bench --netlists build/extracted --work build/bench

====================  ===============  ===============  ==================================
input slew (20-80%)   ep_maj3_1 worst  kit voter worst  worst edge
====================  ===============  ===============  ==================================
18.6 ps               155.8 ps         202.9 ps         ep_maj3_1: B falls with A=0 C=1;
                                                        kit voter: B rises with A=0 C=1
96.6 ps               181.8 ps         231.5 ps         the same edges
====================  ===============  ===============  ==================================

ep_maj3_1 is 47 ps (23%) faster at 18.6 ps and 50 ps (21%) faster at 96.6 ps. Its worst edges
agree with its own Liberty library at the same points (cell_fall of B to X in epiguard_tt is
155.8 ps and 181.8 ps at 0.0186 ns and 0.0966 ns, 0.0234 pF; see "Characterisation time" for the
command). The kit voter's worst edge is a rise of X through the two series PMOS of sg13g2_a22oi_1.
By LEF, ep_maj3_1 is 3.84 x 3.78 um (14.52 um², build/lef/ep_maj3_1.lef) and the kit voter is
7.2576 + 10.8864 = 18.14 um² (the kit's sg13g2_stdcell.lef).

The bench walks from one side state to the next, so an edge's floating inner nodes hold what the
previous edges left; the characteriser instead starts every edge from its DC operating point, as
signoff does. For ep_maj3_1 both give the same worst delays here.

ep_tfilt_1 against a filter of kit cells
----------------------------------------

The smallest filter of kit cells with at least ep_tfilt_1's window is sg13g2_dlygate4sd3_1, which
makes AD, A delayed, and a majority of A, AD and X with X fed back, X = A·AD + X·(A + AD), of two
sg13g2_nand2_1 and one sg13g2_o21ai_1 (characterize/benches/kit_tfilt.spice). Each product term of
the majority is one gate input, so no single input change glitches X. The two-cell majority that
the area report finds from true inputs, sg13g2_xnor2_1 steering sg13g2_mux2_1, was not used: with
its select taken from A xnor AD, the mux passes the input it steers for as long as the xnor takes
to turn, at one of the two edges of every pulse (reasoned from the function, not simulated). With
sg13g2_dlygate4sd1_1 or sg13g2_dlygate4sd2_1 the windows at tt were 191 and 249 ps, and 243 and
307 ps, below ep_tfilt_1's and, for the narrower one, below the specification's 300 ps (the same
bench in a scratch folder on 2026-12-23), so sg13g2_dlygate4sd3_1 is the smallest delay gate that
serves.

Both filters run through the same bench deck, characterize/benches/tfilt.sp, which signoff runs on
ep_tfilt_1 as [[bench]] tfilt: two copies, one resting low and struck by a high pulse, one
resting high and struck by a low one, each on 23.4 fF with edges of 18.6 ps (20-80%). The window
is the widest pulse after which X stayed within 10% of its rail, found by 12 halvings between 40
and 1500 ps; the delay is the slower of the four 50%-to-50% edges of a 3 ns pulse. ep_tfilt_1 is
its extracted netlist, build/extracted/ep_tfilt_1.spice; the kit's cells come from the kit's
sg13g2_stdcell.spice through its .spiceinit.

Command, after ``make extract``, on 2026-12-23 (55 s wall time on two cores)::

    .venv/bin/python -m characterize tfilt --netlists build/extracted --work build/tfilt --corner tt ss

======  ==========  =====================  =====================  ==========
corner  filter      window, rests low      window, rests high     delay
                    (high pulse)           (low pulse)            (slower edge)
======  ==========  =====================  =====================  ==========
tt      ep_tfilt_1  370.1 ps               384.3 ps               478.3 ps
tt      kit cells   427.5 ps               484.5 ps               628.1 ps
ss      ep_tfilt_1  581.4 ps               614.9 ps               771.1 ps
ss      kit cells   672.7 ps               765.4 ps               998.3 ps
======  ==========  =====================  =====================  ==========

By LEF, ep_tfilt_1 is 8.16 x 3.78 um (17 sites, 30.84 um², build/lef/ep_tfilt_1.lef) and the
kit filter 16.3296 + 2 x 7.2576 + 9.072 = 39.92 um² (22 sites, the kit's sg13g2_stdcell.lef):
ep_tfilt_1 takes 23% less area. Its narrower window is 57 ps (13%) shorter than the kit filter's
at tt and its delay 150 ps (24%) shorter. Per picosecond of narrower window, the kit filter
costs 1.47 ps of delay and ep_tfilt_1 1.29 ps. At ss the kit filter's delay, 998.3 ps, sits 1.7
ps inside the specification's 1000 ps. The two windows of each filter differ by 4% (ours) and
13% (the kit's); the reset of ep_cfgreg8 rests high, so its low-pulse window is the one that
guards it.

The bench's window is checked by a second simulation in tests/test_tfilt.py: one pulse a run in
a deck of its own, 10 ps narrower and 10 ps wider than the bench's figure, for both resting levels
at tt. In the pytest run of 2026-12-23 X moved 0.9% and 1.6% of the supply at 10 ps inside and
62% and 51% at 10 ps outside. The delay element's A to AD delay in the extracted cell, 329 ps
rising and 338 ps falling at tt, was within 2% of a hand-written deck of its four inverters
(tests/cases/tfilt_delay_element.sp, 322 and 332 ps), and each window is 1.12 and 1.14 times the
delay of the edge that starts its pulse.

Characterisation of ep_tfilt_1 took 15.3 s at tt and 13.3 s at ss with --jobs 3 (the times that
``python -m characterize lib --cells ep_tfilt_1`` printed on 2026-12-23, beside other work on the
machine's other cores): one transient per input slew, with a copy of the cell for each edge of A
on each load, and one DC run.

ep_tmr_dfrbp_1 against three sg13g2_dfrbp_1 and the kit voter
--------------------------------------------------------------

CLK to Q of ep_tmr_dfrbp_1 against three sg13g2_dfrbp_1 whose Q and Q_N feed the smallest voter
of kit gates (sg13g2_nand2_1 on two Q and sg13g2_a22oi_1 on the three Q_N and the nand's output),
in one run of characterize/benches/tmr_vs_kit.sp at tt: both sides share the clock (an 18.6 ps
edge, 20% to 80%), D and the reset, and each output drives 23.4 fF. The delays run from the
clock's 50% to the output's 50%. Commands, after ``make extract``, on 2026-12-23, with the
kit cells first extracted by ``signoff extract signoff/epiguard.toml CELL`` for sg13g2_dfrbp_1,
sg13g2_nand2_1 and sg13g2_a22oi_1 (each run took about 110 s on one core)::

    .venv/bin/python -m characterize tmr --netlists build/extracted --kit-netlists build/extracted --work build/tmrbench_ext
    .venv/bin/python -m characterize tmr --netlists cells/ep_tmr_dfrbp_1 --work build/tmrbench_sch

===========================================  ===============  ===============
netlists                                     ep_tmr_dfrbp_1   kit flops + voter
                                             rise / fall      rise / fall
===========================================  ===============  ===============
both extracted (``signoff extract``)         400.5 / 364.8    271.7 / 240.6
schematics (ours, and sg13g2_stdcell.spice)  334.0 / 285.5    295.3 / 244.0
===========================================  ===============  ===============

On extracted netlists ep_tmr_dfrbp_1 is 129 ps (47%) slower rising and 124 ps (52%) slower
falling than the kit's flops and voter. The extracted wiring adds 67 and 79 ps to its
schematic's figures (59.9 fF in all, by signoff's pex check); the slave nodes of copies A and C
reach the voter on a Metal2 row along the top of the cell, CC across the whole of copy B. Which
stage takes the time was not measured. The kit's
sg13g2_stdcell.spice carries no wiring, so the schematic row compares like with like only for
the kit's side; the extracted row is the comparison a block sees. The tt Liberty's
CLK_A-to-Q entry at 18.6 ps and 23.4 fF, from the same extracted netlist, is 396.9 / 366.7 ps
(lib/epiguard_tt.lib), within 1% of the bench.

By LEF, ep_tmr_dfrbp_1 is 46.08 x 3.78 um, 96 sites and 174.18 um², against the bar of three
sg13g2_dfrbp_1 and the kit voter, 3 x 52.6176 + 18.144 = 175.9968 um² (97 sites, the kit's
sg13g2_stdcell.lef; ``make table``): one site, 1.03%, less. The locked goal, at most 175.99 um²,
passes in signoff's goals check.

Characterisation time
---------------------

Wall time of characterising ep_maj3_1 on this machine (8 cores, of which a run may use 3), from
build/extracted/ep_maj3_1.spice and build/gds/ep_maj3_1.gds, measured with ``/usr/bin/time``. Each
corner is 8 ngspice runs: one transient per input slew of the grid (7) and one DC run for leakage.
Each transient holds 84 copies of the cell (12 input edges, each from its own DC operating point,
times 7 loads), and the first also 12 copies on the lightest load for pin capacitance.

Command, with CORNER tt or ss and N the jobs. The timed runs wrote the same files into a
scratch folder; this command writes them where ``make lib`` does::

    .venv/bin/python -m characterize lib --corner CORNER --cells ep_maj3_1 --netlists build/extracted \
        --gds build/gds --out build/lib/CORNER/epiguard_CORNER.lib --work build/char/CORNER --jobs N

======  ========  =========  ===========
corner  --jobs N  wall time  CPU (user)
======  ========  =========  ===========
tt      3         21.7 s     52.5 s
ss      3         21.6 s     51.6 s
tt      2         32.2 s     56.6 s
ss      2         30.7 s     55.1 s
======  ========  =========  ===========

A repeat of the tt run with --jobs 3 took 23.2 s and wrote a file identical to the first, as did
the run with --jobs 2. About 3 s of each transient's 7 to 8 s is ngspice expanding the 84 to 96
copies of the kit's transistor subcircuits.

Constraint search of ep_dice_lat_1
----------------------------------

Each entry of the latch's setup, hold and GATE pulse-width tables is a search of its own
(characterize/README.md). With 4 x 4 tables a corner has 72: setup and hold of D rising and
falling at 16 entries each, and the pulse writing 1 and 0 at four GATE slews. The 2 x 2
tables before this change had 20, each started from the widest bracket, with its trials
run as copies in batch runs of ngspice.

We ran both characterisers on this machine on 2026-12-22 from the same build/extracted
netlists, held to two cores with ``taskset -c 0,1``, with --jobs 2 and tt before ss.

==============================  ==========================  ==========================
figure                          2 x 2 tables (commit        4 x 4 tables (this
                                644d674)                    change)
==============================  ==========================  ==========================
searches a corner               20                          72
wall time, tt + ss              196.2 s (93.0 + 101.8 s)    194.2 s (98.1 + 96.1 s)
ngspice runs of the searches    45 + 45 (244 copies a       394 + 411 transients
(tt + ss)                       corner)
ngspice CPU of the searches     59.9 + 55.9 s               49.8 + 51.3 s
(tt + ss)
CPU a search                    2.90 s                      0.70 s
==============================  ==========================  ==========================

The wall times are those that ``python -m characterize lib`` printed for both cells. The
after run is the lib stage of ``taskset -c 0,1 make release JOBS=2``, which runs the same
command, and wrote the lib/ of this change. The after CPU is the record "constraint search ngspice CPU, s" in
build/char/CORNER/ep_dice_lat_1/measured.json, which sums what os.wait4 reports for each
search's ngspice process. The old characteriser keeps no such record, so its figure comes
from running again, one after another on one core under ``/usr/bin/time``, the 45 search
decks that it wrote into build/char/CORNER/ep_dice_lat_1/search/. A search now costs 4.1
times less CPU, so 3.6 times as many searches fit in the same stage time.

Three changes made a search cheaper. Each search keeps one ngspice process in pipe mode, so
the kit's model library is read once a search rather than once a run. Every entry but a
table's first starts from the bracket that its neighbours predict. The search bisects that
bracket before it tries the bracket's ends, because with a good guess the trials inside it
judge both ends on the way. At tt, 34 of the 36 entries inside the tables settled in three
to five transients.

We also tried putting several offsets of one search into one transient as copies, in a
probe outside the repository on 2026-12-22 at tt. With two and three offsets a transient
the 72 searches took 276 s and 272 s of CPU, against 188 s with one copy a trial, all as
batch runs, because every copy then steps at the pace of the quickest edge among them. So
each trial is one copy. No search set is shared between drives, because no cell has a
second drive yet.

The triple flop ep_tmr_dfrbp_1 will need 108 searches a corner, recovery and removal of
RESET_B included. Its transients cannot be timed until it is drawn. If one costs nine of
the latch's (it has about five times the transistors, and each trial runs a clock cycle
longer), its searches take about 108 x 0.70 s x 9 / 2 = 5.7 minutes a corner on 2 cores at
the cost measured above, against 23.5 minutes at the old cost, and CI grows by about 11
minutes for tt and ss rather than 47. The drawn cell's searches and its whole
characterisation time are in "ep_tmr_dfrbp_1: characterisation time" below.

ep_tmr_dfrbp_1: characterisation time
-------------------------------------

The triple flop is characterised by characterize/flop.py from build/extracted/ep_tmr_dfrbp_1.spice
(92 transistors, 287 wiring capacitors). Per corner: one walk of 12 unloaded copies into the
states the flop rests in; per input slew, one transient of the 28 copies whose edge moves the
outputs (the clocks rising from two states and RESET_B falling from two, each on the seven
loads) and one of the 30 unloaded copies whose edge leaves them alone; 40 constraint searches
(2 x 2 tables of setup and hold of D from both stored values, recovery and removal of RESET_B);
and one DC run for leakage.

The times are those that ``make lib`` printed and wrote into build/char/CORNER/ep_tmr_dfrbp_1/
measured.json on 2026-12-23, the tt library held to cores 0 and 1 and the ss library to cores
2 and 3 at the same time (``taskset -c 0,1 make build/lib/tt/epiguard_tt.lib JOBS=2``, and ss
likewise), each library all four built cells:

======  ==============  ===========  =====================  ======================
corner  ep_tmr_dfrbp_1  whole lib    search transients      search ngspice CPU
======  ==============  ===========  =====================  ======================
tt      579.0 s         830.2 s      216                    221.1 s
ss      554.1 s         812.3 s      217                    214.2 s
======  ==============  ===========  =====================  ======================

So the lib stage of CI grows from about 3 minutes to about 27 on two cores, of which the
triple flop takes 19. Added to the other stages of the run in "Stages of make check" below
(728 s in all, 183.5 s of it lib), that is an estimate of about 36 minutes for ``make check``,
before the larger block and the flop's tests and sign-off items; the limit is 60. Three changes brought the flop from 1797.9 s at tt (the first run of the
characteriser, on the same netlist and two cores, 3246 s of CPU) to the 579 s above:

- Every measured copy starts at the DC point of its state, found with a .nodeset of each node
  at the walk's voltage, and its edge begins at 0.2 ns. Before, each copy walked into its
  state in its own transient, and the edge came at 8 ns so that Q could reach its rail on
  0.3 pF. A slew's transient went from 1339 to 660 time points (tt, the quickest slew) and
  the run to 1150.8 s. Against the walked run, the 1176 delay and slew entries moved by at
  most 1.3% (median 0.17%), the switching energies by at most 1.1%, and the constraints by at
  most 8.6 ps, at the 2.5 ns data slew where a bisection step is 8.4 ps.
- The copies whose edge leaves the outputs alone run in a second transient, unloaded, that
  ends 2 ns after the input ramp rather than 10 ns.
- The clear is measured with D at the stored value only. In the walked run at tt, RESET_B to Q
  and to Q_N with the clocks high was the same to 0.01 ps whether D was 0 or 1 (the master's
  transmission gate is off), and with the clocks low it was 41 to 164 ps quicker than with
  them high at every table point, D = 1 the slower by 3.8 to 9.9 ps; the transitions of the
  four states were within 0.2 ps. The Liberty takes the largest over the states, which is a
  clocks-high state.

The first ss run of the DC-point characteriser failed: the walk's 0.3 ns clock pulse left
the slaves short of the stored value at ss, so the copies' DC points held the wrong state. The
walk's clock pulse is now 1.2 ns, and the characteriser stops when a walked copy's outputs
are not at their rails at the walk's end or a measured copy's at its edge, rather than
retrying with a longer settle.

Stages of ``make check``
------------------------

Wall time of each stage of ``make check`` in a fresh clone with the shared folder beside it, as
``bash .ci/run`` ran it with an empty HOME on this machine on 2026-12-23, at the commit
"Guard-ring deck: each marked device's gate and drain inside one hole ...", held to two cores
with ``taskset -c 0,1`` (``nproc`` then gives 2, and ``make`` takes its job count from it)
while other jobs ran on the other cores. The times are the lines ``make check: stage`` that the
Makefile prints; the venv line is .ci/run's own pip install.

===========  ===========  =========================================================
stage        2 cores      what ran
===========  ===========  =========================================================
venv (pip)   24 s         a fresh venv and the pinned packages of requirements.txt
gds          3.6 s        ``klayout -zz`` on the PCells of ep_dice_lat_1 and ep_maj3_1
lef          0.4 s        ``python -m epiguard.lef``
cdl          0.3 s        ``python -m epiguard.cdl``
extract      2.6 s        ``signoff extract``, our two cells and sg13g2_dlhq_1
lib          183.5 s      the characteriser at tt and ss, both cells
verilog      1.5 s        ``python -m characterize verilog``
datasheet    2.3 s        ``python -m characterize datasheet``
rules        0.5 s        ``python -m epiguard.measure_template``
decks        2.5 s        the spacing, template and ring decks on both cells and the kit run, with gdstk
table        3.1 s        ``python -m epiguard.area`` with the kit-voter search
collection   5.4 s        ``python -m seu.collection``: the charge-collection model's tables and plots
spacing      75.3 s       ``python -m seu.minimum``: the pair minimum regenerated from the committed file's brackets
block        115.5 s      ``make block``: ep_cfgreg8 through OpenROAD-flow-scripts with the copies in bands, its placement and its slack at tt and ss
test         240.2 s      pytest (759 tests)
signoff      67.2 s       ``signoff run signoff/epiguard.toml``: SIGNOFF OPEN; rebuilt 10 of 10, spec 2 of 9 (60 s, the strike benches of ep_dice_lat_1 at both corners)
whole run    728 s        ``make check``; .ci/run took about 12.5 min in all
===========  ===========  =========================================================

The same run at the commit "ep_cfgreg8: each copy and its clock tree in a band of its own ...",
before the study and the ring deck, took 629 s for ``make check``: lib 219.7 s, block 124.7 s,
pytest 199.6 s (538 tests) and signoff 33.3 s, with no collection or spacing stage.

The routed DEF of both runs has the MD5 sum d371efe725251548994c94e267944ee1, the same as the
two runs on eight cores in "The block ep_cfgreg8" below. The block stage took 98.5 s before the
copies were placed in bands (at the commit "ep_cfgreg8: copy-sharing test on the routed netlist
too ...") and 124.7 s after; the router's extra iterations are in that section. An earlier
clean-clone run at that banded commit was cut off by a restart of the machine after its block
stage (219.6 s, with a lib stage of 391.6 s); it did not finish, so its times are not given. The run before the block landed, at the commit "make check builds the datasheet
before signoff ...", took 432 s for ``make check``, with 197.9 s for pytest (394 tests) and
19.3 s for signoff. A ``--durations`` run of the whole suite in an earlier clone, alone on the
same two cores, took 262.4 s, 175.5 s of it in the three setups that characterise (the two
hand-deck comparisons and the latch's strike bench), so pytest's time moves by tens of seconds
from run to run with those setups.

A CI run of the 2 x 2 tables, at the commit "ep_dice_lat_1: NDICE latch from schematic
to sign-off ...", gave 184.7 s for lib. The stage's time moves between runs on this machine:
the 2 x 2 characteriser took 196.2 s and 228.4 s on two runs held to the same two cores on
the same day, the first while other jobs ran on the other cores. The like-for-like
comparison is the pair of runs in "Constraint search of ep_dice_lat_1" above.

The characterisation time of ep_maj3_1 alone, per corner at 2 and 3 jobs, is in "Characterisation time" above.

The block ep_cfgreg8
--------------------

ep_cfgreg8 (block/ep_cfgreg8/README.md) is placed and routed by ``make block`` in every CI
run. The flow reads the structural netlist of 136 instances as written. With a core
utilisation of 35% it makes a die of 136.21 x 136.21 um and a core of 100.80 x 98.28 um
(9906.6 um²), 26 rows of 210 sites. The figures of this section's first table and of "With
the filters" below come from ``make block`` in the working tree of the change that drew
ep_tfilt_1, on 2026-12-23, DEF MD5 9cc3326b416087448c485a82ac458ad3 in two runs; the later
tables are from the runs before it, as each says.

==================  =====  ===================================================
cell                count  where
==================  =====  ===================================================
sg13g2_dfrbp_1      24     one a copy
sg13g2_mux2_1       24     one a copy
ep_tfilt_1          24     one a copy, between rst_n and the flop's RESET_B
ep_maj3_1           56     load and feedback voter of each copy, q voter a bit
ep_dice_lat_1       8      readback latch a bit
sg13g2_buf_4        9      clock trees, a root and two leaves a clock
sg13g2_fill_1, _2   1738   fill, placed before detailed routing
==================  =====  ===================================================

The 145 cells other than fill take 3716 um², 38% of the core (the flow's report). The ports
are left unbuffered, and the resizer inserts no buffer elsewhere.

With the latch's two inverted clocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The change that gave ep_dice_lat_1 an inverted clock for each written node kept the cell's size
and moved its D and GATE pins. ``make block`` in the working tree of that change, on 2026-12-24
with four cores (DEF MD5 5ed1ae51dcf44b7e25ea6502ea161152), placed the eight readback latches in
the strips as before. The least gap between cells of two copies of one bit stayed 15.120 um
(bit0_a_fbv, bit0_b_ff), 20.072 um between untied flop drains and 15.120 um between buffers of
two clock trees. All setup and hold slacks at tt and ss were positive: the least hold 0.451 ns
at tt into bit4_b_ff, rdbk's worst setup 4.372 ns at tt and 4.006 ns at ss, and rb's worst
setup 7.837 ns at tt and 7.743 ns at ss. signoff's routed check in that tree found
ep_dice_lat_1 as now drawn in the block, and the routed GDS clean in the kit's DRC and LVS
(3428 devices).

With the second bank
~~~~~~~~~~~~~~~~~~~~

The change that drew ep_tmr_dfrbp_1 added a second bank of the same 8 bits to ep_cfgreg8: per
bit an ep_maj3_1 load voter, an sg13g2_mux2_1, an ep_tfilt_1 and an ep_tmr_dfrbp_1 on qt, all in
the strips between the bands, which it widened to 15.12 um (four rows). ``make block`` in the
working tree of that change, on 2026-12-23 with six cores (DEF MD5
bbfc136b7c94a3219219de83083bd84c), read 168 written instances and made a die of 160.21 x 160.21
um with 32 rows of 260 sites; the flow reported 5487 um² of cells, 36% of the core. CTS added 15
sg13g2_buf_4, 4 sg13g2_buf_1 and 4 sg13g2_inv_1 (dummy loads, clkloadN), each in its tree's band.
The least gap between cells of two copies of one bit stayed the strip width, 15.120 um. All
setup and hold slacks at tt and ss were positive, the least hold 0.464 ns at tt into bit7_b_ff;
the qt outputs had 7.422 ns of setup slack at tt and 7.067 ns at ss.

The first routed run failed the kit's DRC in signoff's routed check: twice V1.a and once V1.b,
in three ep_tmr_dfrbp_1, where the router put a Via1 of its own over or beside a Via1 of the
cell on a pad of D's Metal2 row. The LEF listed D's pads as pin metal but no cut. Every via cut
of a cell now goes under OBS in its LEF (epiguard/lef.py), and the second run, whose figures are
above, passed the routed check.

With the filters
~~~~~~~~~~~~~~~~

Each copy of each bit takes rst_n through its own ep_tfilt_1, placed in that copy's band like
the rest of the copy (40 cells a band), so a strike on a filter or on its output clears one
copy, which the other two outvote. The 24 filters (740 um²) grew the die from 125.16 to
136.21 um a side at the same utilisation. The bands moved to 18.90 to 45.36 um (a), 52.92 to
79.38 um (b) and 86.94 to 117.18 um (c), seven, seven and eight rows. The least gaps between
copies of one bit are 7.560 um between cells (bit0_a_fbv, bit0_b_mux), 16.340 um between
flop drains (bit1_b_ff, bit1_c_ff) and 7.560 um between buffers of two trees
(clkbuf_0_clk_b, clkbuf_1_1__f_clk_a). The wire length after routing is 6366 um, and the
detailed router took 6 iterations (121, 11, 4, 2, 2 and 0 violations). The worst setup
slack is 7.393 ns at tt and 7.040 ns at ss (q[4]), and the worst hold between two trees
0.461 ns at tt (clk_c launching into clk_b, bit6_b_ff/D) and 0.735 ns at ss. signoff's
routed check found ep_tfilt_1 as drawn in the block and the routed GDS clean in the kit's
DRC and LVS (2324 devices) in the ``signoff run`` of that tree.

Copies in bands
~~~~~~~~~~~~~~~

Global placement pulled the three copies of a bit together, because their feedback voters
read the same Q nets. Each copy now sits in a band of whole rows of its own, fenced by an
OpenROAD region (block/ep_cfgreg8/hooks/bands.tcl), and two strips of 7.56 um (two rows,
``EPIGUARD_STRIP_UM`` in config.mk) hold the cells that every copy shares.

=====  ======================  ====  ====================================================
part   y (um)                  rows  holds
=====  ======================  ====  ====================================================
a      18.90 to 41.58          6     the 32 cells of copy a and the 3 buffers of clk_a
strip  41.58 to 49.14          2     q voters and readback latches
b      49.14 to 71.82          6     copy b and clk_b's tree
strip  71.82 to 79.38          2     q voters and readback latches
c      79.38 to 105.84         7     copy c and clk_c's tree
=====  ======================  ====  ====================================================

The bands come out about 40% full and the strips 33% (248 of 748 sites), so neither is much
denser than the core. A strip of whole rows takes a shared cell of any width. The
strips are fenced too during global placement only, and the fence is lifted after it
(hooks/strips_release.tcl). Left at top level beside three fenced bands, the shared cells
made global placement diverge (GPL-0305). Fenced for good, they would leave no site for the
buffers that CTS adds, and the detailed placer then fails (DPL-0036, as R34 of the design
review found). CTS makes its buffers outside every region, so a post-CTS hook
(hooks/clock_bands.tcl) walks each tree from its port, puts its buffers into their copy's
band and places them again. Global placement runs wirelength-driven (``GPL_TIMING_DRIVEN =
0``), because OpenROAD's timing-driven mode with regions is not finished, and the block has
over 7 ns of setup slack at ss. CTS builds trees on clk_a, clk_b and clk_c only, because
rdbk, now a clock, ends at the dont_touch readback latches, where CTS stopped with
ODB-0370.

``python -m epiguard.placement`` reads the routed DEF and GDS, and ``make block`` prints
its figures and fails on a finding. The least gaps between copies, before the bands (the
routed block of the CI run at the commit "Template deck: the report counts its findings
...", DEF MD5 f6c8b033a0056b9392c3766c3d3618e8) and after them (two ``make block`` runs in
the working tree on 2026-12-23, both with DEF MD5 d371efe725251548994c94e267944ee1):

=====================================================  ===========================  ===========================
least gap                                              before                       after
=====================================================  ===========================  ===========================
cells of two copies of one bit (cell boxes)            0 (bit0_a_fbv, bit0_c_fbv    7.560 um (bit2_a_fbv,
                                                       abut)                        bit2_b_fbv)
untied drains of two copies' flops of one bit          0.800 um (bit0_b_ff,         16.330 um (bit1_b_ff,
                                                       bit0_c_ff)                   bit1_c_ff)
buffers of two clock trees                             0 (clkbuf_0_clk_a,           7.560 um
                                                       clkbuf_0_clk_c abut)         (clkbuf_1_1__f_clk_b,
                                                                                    clkbuf_1_1__f_clk_c)
=====================================================  ===========================  ===========================

A cell gap is the distance between two cells' boxes from the DEF and the LEF sizes. The
drains are found in the routed GDS: the cell sg13g2_dfrbp_1 is extracted as the kit's LVS
derives it (epiguard/netlist.py), its source and drain diffusion on every net but VDD and VSS
is kept, and each instance of it in the GDS is named by the DEF component with the same
box. The drain gap is the least Euclidean distance between two such regions of copies of one
bit. tests/test_placement.py checks it against a hand calculation for two flops abutting
side by side, 0.685 um unmirrored and 0.990 um with one mirrored. Review 4 gave 0.77 um
between bit1_b_ff and bit1_c_ff; by this method they are 1.200 um apart in the before block
(their PMOS drains across the shared VDD rail), and 0.77 um was not reproduced.

The bands cost wire. Both columns come from the flow's logs of the runs above.

==========================  =============================  =============================
figure                      before                         after
==========================  =============================  =============================
die, core                   125.16 x 125.16 um, 89.76 x    the same
                            86.94 um
cell area                   2975.6 um² (38.1%)             the same
wire length after routing   4254 um                        5723 um
detailed routing            4 iterations: 76, 13, 21, 0    8 iterations: 109, 20, 13,
                            violations                     2, 2, 2, 2, 0 violations
==========================  =============================  =============================

The two violations that took four more iterations were Metal3 spacing between the clk_b
pin at the die's right edge and VDD, both times; the router cleared them. signoff's routed
check runs the kit's DRC and LVS on the routed GDS in CI.

Timing
~~~~~~

The three clocks are 10 ns clocks of one source in three trees (constraint.sdc), with
inputs and outputs 2 ns from the edge. rdbk is a 10 ns clock of the same source, high in
the second half of the period: the readback latches open once q has settled and close at
the edge that loads the register, so they hold the value from before that edge, and rb is
read at the next rising edge of rdbk. block/ep_cfgreg8/timing.tcl times the routed block in
OpenSTA with the kit's Liberty from PDK_ROOT and ours, and the flow's SPEF at both corners,
because the flow extracts one RC corner only. Worst slack in ns of each capturing clock,
from the runs above (before: the routed block of the same CI run as the gaps):

======  ======  ======  ======  ======  =====  ==========================================
corner  clock   setup   hold    setup   hold   worst hold end after
                before  before  after   after
======  ======  ======  ======  ======  =====  ==========================================
tt      clk_a   7.427   0.451   7.399   0.455  bit5_a_ff/D, launched by clk_c
tt      clk_b   7.427   0.449   7.399   0.452  bit5_b_ff/D, launched by clk_c
tt      clk_c   7.427   0.448   7.399   0.456  bit5_c_ff/D, launched by clk_c
tt      rdbk    --      --      4.401   0.613  bit2_rb/D, launched by clk_c
ss      clk_a   7.093   0.718   7.050   0.726  bit5_a_ff/D
ss      clk_b   7.093   0.716   7.050   0.720  bit5_b_ff/D
ss      clk_c   7.093   0.713   7.050   0.727  bit5_c_ff/D
ss      rdbk    --      --      4.052   0.986  bit2_rb/D
======  ======  ======  ======  ======  =====  ==========================================

Every worst setup end of clk_a, clk_b and clk_c is q[5] after (q[1] before), through a
flop, its bit's q voter and the 2 ns output delay. The readback latches' setup slack is the
time by which D settles before the latch opens, so no time is borrowed. Their hold is
timed at the closing edge against the flops' next launch. rb's worst setup is 7.832 ns at
tt and 7.732 ns at ss (rb[4]), and its worst hold 2.112 and 2.188 ns (rb[1]). No end is left
untimed but the 24 open Q_N outputs of the flops, where rdbk and the latches' D pins and rb
were 16 more before.

The worst hold of each launching and capturing clock, register to register, in ns
(``make block`` prints the whole table; before: the same query on the block before the
bands):

======  ======  =========  =========  =========  =========
corner  launch  clk_a      clk_b      clk_c      rdbk
                before,    before,    before,    after
                after      after      after
======  ======  =========  =========  =========  =========
tt      clk_a   0.487,     0.484,     0.482,     0.658
                0.500      0.496      0.494
tt      clk_b   0.492,     0.492,     0.487,     0.661
                0.501      0.499      0.495
tt      clk_c   0.451,     0.449,     0.448,     0.613
                0.455      0.452      0.456
ss      clk_a   0.777,     0.773,     0.769,     1.061
                0.800      0.792      0.790
ss      clk_b   0.785,     0.784,     0.777,     1.065
                0.799      0.796      0.791
ss      clk_c   0.718,     0.716,     0.713,     0.986
                0.726      0.720      0.727
======  ======  =========  =========  =========  =========

The worst hold of a clock is not always a path between copies. Before the bands, clk_c's
worst hold, 0.448 ns at tt, ran bit7_c_ff, bit7_c_fbv and bit7_c_mux into bit7_c_ff/D,
inside its own tree, and the least hold between two trees was 0.449 ns (clk_c into clk_b).
After them, the least hold between two trees is 0.452 ns at tt (clk_c launching into clk_b)
and 0.720 ns at ss, which is the margin for skew between the clock ports outside the block.
Skew between the ports is not constrained.

tests/test_block_timing.py recomputes the worst hold path into clk_a at tt from the
Liberty tables in every CI run: each cell arc by bilinear lookup at the slew and load that
OpenSTA reports, the flop's hold time from its hold_rising table, and the wires from the
report. On the routed block after the bands the path is bit5_c_ff CLK to Q, bit5_a_fbv C to
X, bit5_a_mux A0 to X, into bit5_a_ff/D, with OpenSTA's slack 0.455 ns. The test holds
each arc within 3% or 3 ps and the slack within 5 ps, and it checks that taking cell_rise
for cell_fall on the ep_maj3_1 arc, or the ss tables for the tt ones, would miss that
tolerance.

The kit's decks on the routed block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make block-kit`` ran the README's recipe outside CI on 2026-12-23, on the working-tree
build with the bands (DEF MD5 d371efe725251548994c94e267944ee1), while pytest ran beside it.
The kit's run_drc.py with ``--no_density --mp=2 --density_thr=1`` found no violation in
139 s ("KLayout DRC Check Passed"), and the kit's run_lvs.py in deep mode matched the
routed GDS against the block CDL from ``write_cdl -include_fillers`` in 15 s
("Congratulations! Netlists match."). The same recipe on the block before the bands, on
2026-12-22 and alone on the machine, took 65 s and 6 s with the same verdicts. The block
holds no decap, so ``-include_fillers`` only adds the fill cells, which have no devices.
The density rules were not run, because the flow adds no metal fill.

Pin access of ep_maj3_1 in a routed block (probe)
-------------------------------------------------

A probe on 2026-12-22, outside the repository and outside CI, placed and routed 24 instances of
ep_maj3_1, each on its own three input ports and one output port, with OpenROAD-flow-scripts on the
ihp-sg13g2 platform: the structural netlist through SYNTH_NETLIST_FILES, lef/ep_maj3_1.lef as
ADDITIONAL_LEFS, lib/epiguard_tt.lib as ADDITIONAL_TYP_LIBS, a 160 x 160 um die with a 100 x 100 um
core, ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk NUM_CORES=4 route``. It took 26 s.
The detailed router reported 38, 4, 1 and 0 violations in its four iterations and no pin-access
warning; all 24 instances were still ep_maj3_1 in 5_route.odb. The probe stopped at ``route``: the
kit's DRC and LVS were not run on its GDS. The block ep_cfgreg8 below routes 56 ep_maj3_1
beside the kit's cells in every CI run.

ep_dice_lat_1: node pairs, spacings and area
--------------------------------------------

The NDICE latch upsets when both nodes of any of its six storage-node pairs are struck, and when
an inverted clock is struck together with another inverted clock or a storage node (the
critical-charge study in doc/seu_study.rst, on the extracted netlist at tt and ss). All fifteen
such pairs are [[pair]] entries of cells/ep_dice_lat_1/ep_dice_lat_1.groups.toml, and the layout
keeps the four storage nodes in four separate drain columns spread along the cell, with GN3's
inverter at the left end. The spacing deck measured them on build/gds/ep_dice_lat_1.gds, and
the gdstk cross-check gave the same figure to 0.0 dbu for every pair. Command, run on 2026-12-24
on the working tree of this change (``make decks`` prints the same table in every CI run)::

    make decks

==========  ==================  ==========================  ==============
pair        kind                upsets while holding        spacing (um)
==========  ==================  ==========================  ==============
Q1 + Q3     same value          D = 0 and D = 1             3.180
Q2 + Q4     same value          D = 0 and D = 1             3.026
Q1 + Q2     adjacent            D = 1 (0101)                1.250
Q3 + Q4     adjacent            D = 1 (0101)                1.250
Q2 + Q3     adjacent            D = 0 (1010)                1.250
Q1 + Q4     ends of the cell    D = 0 (1010)                4.810
GN1 + GN3   inverted clocks     D = 0 and D = 1             1.875
Q1 + GN3    as Q1 + Q3          D = 0 and D = 1             3.510
Q3 + GN1    as Q1 + Q3          D = 0 and D = 1             4.710
Q2 + GN1    as Q1 + Q2          D = 1 (0101)                2.780
Q2 + GN3    as Q2 + Q3          D = 0 (1010)                5.140
Q4 + GN1    as Q1 + Q4          D = 0 (1010)                6.340
Q4 + GN3    as Q3 + Q4          D = 1 (0101)                8.700
Q1 + GN1    own written node    D = 1 (0101)                1.150
Q3 + GN3    own written node    D = 1 (0101)                7.070
==========  ==================  ==========================  ==============

The pair minimum of rules/sg13g2_hardening.toml, 1.075 um at the design LET of 23.80
MeV·cm²/mg (doc/seu_study.rst, "Spacing minimum"), judges them in ``make decks``: all fifteen
pass, Q1 + GN1 by 0.075 um and the adjacent pairs by 0.175 um. For comparison, the two feedback nodes of sg13g2_dlhq_1
are 0.795 um apart (the kit run below).

By ``make table`` on the same tree, ep_dice_lat_1 is 23 sites, 11.04 x 3.78 um = 41.73 um², with 24
transistors. That is 1.353 times sg13g2_dlhq_1 (30.84 um² by the kit's LEF), inside the goal of
1.4 times. GN3's inverter takes 1.02 um at the left end, and three gaps of 0.10 um (SPREAD in
cells/ep_dice_lat_1/ep_dice_lat_1.py) spread the four nodes apart.

ep_dice_lat_1 timing against sg13g2_dlhq_1
------------------------------------------

doc/datasheet.rst sets the latch's delays, setup, hold and GATE pulse width beside
sg13g2_dlhq_1's at tt and ss, at an input slew of 18.6 ps and a load of 23.4 fF, read from
lib/ and the kit's Liberty files of the same corners. signoff's arcs check re-simulates our
Liberty tables in every CI run.

The latch is about as fast as the kit's on its rising edges and slower on falling ones, by
up to 65 ps (D to Q at ss), because Q1 is written through a transmission gate and then drives
three gates and the output inverter. The hardening shows most in setup: the written nodes
must also turn Q2 and Q4 over before GATE falls.

Setup, hold and the GATE pulse width are 4 x 4 tables on the slews of the kit's
CONSTRAINT_4x4 (0.0186, 0.51636, 1.263 and 2.5074 ns), so no tool extrapolates them. The
2 x 2 tables that stopped at 0.52 ns gave, by a straight line, a hold of -1.07 ns at a D
slew of 2.5074 ns and a GATE slew of 0.0186 ns at tt; the 4 x 4 table measures -0.65 ns
there (lib/epiguard_tt.lib, hold_falling of D rising). The old value would have let D move
up to 0.43 ns too early before GATE falls.

The characteriser's tests compare the D to Q figures with a separate hand-written deck,
tests/cases/char_lat_point.sp, which measures the same arc at one grid point on the
extracted netlist and must agree within 3%. The same deck holds D rising against GATE
falling at a D slew of 2.5074 ns, where Q must keep its old value one bisection step
(8.4 ps) above the table's hold and lose it two steps below.

Routing probe
~~~~~~~~~~~~~

ep_dice_lat_1 runs Q1, Q4 and DN on Metal2, which its LEF lists as OBS, so we checked that a
router still reaches its pins. A probe on 2026-12-22, outside the repository and outside CI,
placed and routed 16 instances with their own D and Q ports and one GATE port, with
OpenROAD-flow-scripts on the ihp-sg13g2 platform (a structural netlist through
SYNTH_NETLIST_FILES, lef/ep_dice_lat_1.lef as ADDITIONAL_LEFS, lib/epiguard_tt.lib as
ADDITIONAL_TYP_LIBS, a 160 x 160 um die with a 100 x 100 um core, ``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=config.mk NUM_CORES=2 route``). It took 45 s. The detailed router's iterations
ended with 33, 6, 7 and 0 violations. The kit's DRC and LVS were not run on the result.

The area report and the kit voter
---------------------------------

``make table`` (``python -m epiguard.area``) on 2026-12-23, in the working tree of the change
that added the kit-voter search, printed the report that doc/decks.rst ("The area report")
shows in full. Its search over one and two of the kit's 52 combinational cells, each input
from a flop's Q or Q_N, found the smallest majority voter at 18.144 um² (10 sites), reached
by sg13g2_nand2_1 + sg13g2_a22oi_1 (the reference typed in cells/library.toml since the start),
by two sg13g2_a21oi_1 and by two sg13g2_o21ai_1; the bar of ep_tmr_dfrbp_1 is therefore three
sg13g2_dfrbp_1 (52.6176 um² each) and 18.144 um², 175.9968 um² or 97 sites. From Q alone
the search found sg13g2_xnor2_1 steering sg13g2_mux2_1, 32.6592 um², two cells: the datasheet's
note that the kit needs three cells on true inputs, written before the search ran, was wrong
and is mended. The search took under 4 s.

Switching energy against the kit and a second simulation
--------------------------------------------------------

doc/datasheet.rst now gives each cell's switching energy for its main arcs (rise_power and
fall_power of the output's internal_power, at an input slew of 18.6 ps and a load of
23.4 fF), beside sg13g2_dlhq_1's for the latch. At tt ep_dice_lat_1 takes 20.64 / 30.21 fJ
for D to Q (rise / fall) against the kit latch's 14.82 / 15.74 fJ, and 19.93 / 27.08 fJ for
GATE to Q against 12.72 / 13.95 fJ: 1.4 to 1.9 times as much, with four storage nodes of
the DICE core to turn over where the kit latch has two. ep_maj3_1 takes 3.77 / 13.56 fJ
for A to X; the kit voter is two cells and no single table entry, so the datasheet gives no
kit figure beside it.

A second simulation checks one of these energies. tests/cases/char_maj3_energy.sp, an
ngspice deck written apart from the characteriser, drives A of ep_maj3_1 (its extracted
netlist) with an 18.6 ps ramp into 23.4 fF at tt, each side state in a copy with a supply of
its own, and integrates each supply's current from 0.1 ns before the edge to 3 ns after it,
less the same integral of a copy at rest. The energy is that charge times 1.2 V, less the
load's C·V² (33.70 fJ) on the rising edge, the larger of the two side states. In the run of
tests/test_datasheet.py (test_energy_against_a_second_simulation) on 2026-12-23 in the
working tree of the change that added it, the deck gave 3.752 / 13.537 fJ against the
Liberty's 3.772 / 13.560 fJ (lib/epiguard_tt.lib), within 0.6%; the test allows 5%. A
factor of 2 either way, a swapped rise and fall (3.8 against 13.5 fJ) or a C·V² left in
the rise figure (37.5 fJ) would fail it.

Adjacent node pairs of a DICE core
----------------------------------

The second review (R20 in doc/design_review.rst) asked whether two adjacent nodes of a
DICE, struck together, can upset it. We ran the case on a plain 8-transistor DICE storage
core at tt before ep_dice_lat_1 was drawn. Node i has its PMOS gated by node i-1 and its
NMOS by node i+1, with sg13_lv_nmos 0.50/0.13 um and sg13_lv_pmos 0.80/0.13 um and no added
node capacitance. The strike is the current pulse of "Three design improvements for CMOS
latches hardened against SEU", Section 3, as seu/benches/strike.inc defines it. It pulls
each struck node away from the value it holds. Both nodes of a pair take the same charge,
on a ladder of 1, 2, 5, 10, 20, 50, 100, 200, 500 and 1000 fC, and the state is read 3 ns
after the strike. The deck is seu/benches/dice_core_pairs.sp, run on 2026-12-22 from a
folder holding the kit's .spiceinit with ``set num_threads=1``::

    PDK=ihp-sg13g2 ngspice -b /path/to/seu/benches/dice_core_pairs.sp

It made 207 transients at a 1 ps step in about 60 s on one core. Least ladder charge on
each node that upsets the core, and the state it settles in:

==============================  ==================  ==================
pair                            holding 0101        holding 1010
==============================  ==================  ==================
n1 + n2 (adjacent)              20 fC, to 1010      none to 1000 fC
n2 + n3 (adjacent)              none to 1000 fC     20 fC, to 0101
n3 + n4 (adjacent)              20 fC, to 1010      none to 1000 fC
n4 + n1 (adjacent)              none to 1000 fC     20 fC, to 0101
n1 + n3 (same value)            50 fC, to 1010      50 fC, to 0101
n2 + n4 (same value)            50 fC, to 1010      50 fC, to 0101
==============================  ==================  ==================

No single node upset the core up to 1000 fC in either state, as a DICE should hold. A
bisection of n1 + n2 holding 0101 put the threshold between 16.56 and 16.88 fC a node (5
runs). The integral of the strike sources matched the charge within 8e-6 in every run.

So the case holds. An adjacent pair upsets in the state in which each struck node's
restoring transistor is gated by the other struck node, and there it needs less charge
than the same-value pairs, which were the only pairs first listed for spacing. Every pair
must therefore be studied and spaced in both states, as R20 and R23 now require. These
figures are for the generic core. ep_dice_lat_1's own strike results are those of its quick
bench (doc/cells.rst), and its critical charges wait for the critical-charge study, which
has not run yet.

The row template against the kit and our cells
----------------------------------------------

``python -m epiguard.measure_template`` measured all 84 cells of sg13g2_stdcell (rev0.1.4)
into rules/sg13g2_template.toml in 0.65 s, run on 2026-12-23 at the change "Template deck:
edges per stretch along the sides ...", with eight cores free. Every cell is 3.78 um high on
whole 0.48 um sites, and every rail is 0.44 um wide on y = 0 and y = 3.78 um. The extents of
NWell and pSD, all pieces together, vary only in NWell's bottom, 1.595 um (sg13g2_dlhq_1) to
1.75 um (sg13g2_a21o_1); NWell tops out at 4.17 um and pSD runs from -0.18 to 3.6 um in
every cell. Along the sides, every cell covers the same stretches, and only the reach past
the side varies:

=======  =====  ==============  ==================  ==================================
layer    side   stretch (um)    reach past (um)     least, greatest
=======  =====  ==============  ==================  ==================================
Metal1   left   -0.22 to 0.22   0                   every cell
Metal1   right  -0.22 to 0.22   0 to 0.005          the rest, sg13g2_nor3_2
Metal1   both   3.56 to 4.0     0                   every cell
NWell    left   1.75 to 4.17    0.24 to 0.30        sg13g2_a21o_1, sg13g2_slgcp_1
NWell    right  1.75 to 4.17    0.24 to 0.30        sg13g2_a21o_1, sg13g2_dlhq_1
pSD      left   -0.18 to 0.18   0.065 to 0.30       sg13g2_buf_1, sg13g2_ebufn_2
pSD      left   1.76 to 3.6     0.065 to 0.16       sg13g2_buf_1, sg13g2_buf_8
pSD      right  -0.18 to 0.18   0.03 to 0.30        sg13g2_and2_2, sg13g2_ebufn_2
pSD      right  1.76 to 3.6     0.07 to 0.16        sg13g2_a21o_1, sg13g2_buf_2
=======  =====  ==============  ==================  ==================================

Before this change the table held one reach for each layer and side, taken from the extent
of all its pieces: NWell 0.24 to 0.30 um, pSD 0.065 to 0.30 um on the left and 0.07 to 0.30
um on the right. The pSD tap piece of sg13g2_and2_2, 0.030 um past its right side, was then
hidden behind the same cell's PMOS piece, and a tap piece of ours could stop short of the
side as long as the PMOS piece reached past it.

In the same working tree on 2026-12-23, tests/test_template.py ran the template deck on the
84 cells and each passed, 67 rules each ("template deck: 84 of 84 sg13g2_stdcell cells
pass"), and the deck ran on build/gds/ep_dice_lat_1.gds and ep_maj3_1.gds, 67 rules each and
no finding. Both are drawn at NWell 0.24 um past each side from 1.75 to 4.17 um, pSD 0.07 um
past each side in both stretches and rails flush with the sides, the values most kit cells
use (cells/pcells/tech.py).

.. kit-run begin: written by `make kit-decks` (python -m epiguard.kitrun); the block is rewritten whole

The decks on the kit's flip-flops and latches
---------------------------------------------

The spacing and template decks ran on the kit's own cells, from sg13g2_stdcell.gds with
sg13g2_stdcell.cdl as the schematic (sg13g2_stdcell rev0.1.4, klayout 0.30.12 from
PyPI), the group files in kit/ naming each latch's two feedback nodes, and
rules/sg13g2_template.toml. Each spacing is the least distance in um between the drain diffusions
of the named nodes. No spacing is judged, because these cells are not hardened. Two nodes on
either side of one transmission gate measure 0.13 um, the gate length (net4 and net5 of the
dfrbp cells). The gdstk column is the largest difference of the independent gdstk computation
from the deck over every pair of the cell, in dbu. The template column counts the template
deck's findings on the cell.

==================  ====================  ==========  ===============  =====  ========
cell                latch or master loop  slave loop  master to slave  gdstk  template
==================  ====================  ==========  ===============  =====  ========
sg13g2_dfrbp_1      0.230                 1.215       0.130            0.0    0
sg13g2_dfrbp_2      0.230                 1.120       0.130            0.0    0
sg13g2_dfrbpq_1     0.230                 1.215       0.130            0.0    0
sg13g2_dfrbpq_2     0.230                 1.120       0.130            0.0    0
sg13g2_sdfbbp_1     1.140                 1.547       1.555            0.0    0
sg13g2_sdfrbp_1     0.230                 1.120       0.130            0.0    0
sg13g2_sdfrbp_2     0.230                 1.120       0.130            0.0    0
sg13g2_sdfrbpq_1    0.230                 1.120       0.130            0.0    0
sg13g2_sdfrbpq_2    0.230                 1.120       0.130            0.0    0
sg13g2_dlhq_1       0.795                 -           -                0.0    0
sg13g2_dlhr_1       1.060                 -           -                0.0    0
sg13g2_dlhrq_1      1.060                 -           -                0.0    0
sg13g2_dllr_1       1.120                 -           -                0.0    0
sg13g2_dllrq_1      1.070                 -           -                0.0    0
==================  ====================  ==========  ===============  =====  ========

The template deck found nothing on these cells.

.. kit-run end
