The SEU study: charge collection
================================

An ion that crosses a cell frees charge along its track. The drain it strikes collects the
prompt part, which the critical-charge benches model as the current pulse of "Three design
improvements for CMOS latches hardened against SEU", Section 3. Drains nearby collect the
carriers that diffuse to them from the track, later and less. How much a drain at a given
distance collects, and when, sets how far apart two nodes must be. This page states the model
of that diffusion (seu/collection.py with its parameters in seu/collection.toml), its check
against a closed form, its sensitivity to each parameter, and what it leaves out; then the
critical charge of every storage node and node pair of ep_dice_lat_1 beside the kit's
sg13g2_dlhq_1 ("Critical charge" below), and the pair spacing minimum that the two give
("Spacing minimum"). The copy minimum waits for ep_tmr_dfrbp_1 (signoff/pending,
``epiguard_decks:spacing:minimum``).

The model
---------

The ion crosses the silicon along a vertical line at a point (x, y) of the layout and frees
a charge λ per um of track. The minority carriers diffuse: electrons in the p-substrate, which
NMOS drains collect, and holes in NWell, which PMOS drains collect. The surface is taken as
collecting everywhere (every junction and well at the surface takes the carriers that reach
it), and below a PMOS the NWell-substrate junction collects holes too. With those boundaries
the carriers' density is a Gaussian across the surface times a vertical profile::

    n(x, y, z, t) = λ · exp(-r² / 4Dt) / (4πDt) · u(z, t)

where r is the distance from the track, D the carriers' diffusivity, and u the solution of the
one-dimensional diffusion equation with loss at the lifetime τ, u = 1 along the track at t = 0
and u = 0 at each collecting face:

================  ======================================  ======================================
carrier           medium, track                           faces
================  ======================================  ======================================
electrons (NMOS)  p-substrate, the track's top 10 um      the surface; the computed domain ends
                  (the collection depth)                  8·sqrt(D · 20 ns) below the track
                                                          with a reflecting face
holes (PMOS)      NWell, its whole depth (1.0 um)         the surface and the NWell bottom
================  ======================================  ======================================

The vertical profile is solved by finite differences (a Crank-Nicolson step after six implicit
ones, on 600 time steps from 10 fs to 20 ns, 10 nm or finer in depth). The flux D·∂u/∂z at the
surface, times λ and the Gaussian's integral over a drain, is the drain's current. The integral
is exact, by error functions over the rectangles that make up the drain. The drains are the
real shapes that the spacing deck finds for a node: the NMOS and PMOS source/drain diffusion on
the node's net, from the same extraction (``seu.study.node_drains``). A node takes charge out
of its NMOS drain when it holds 1 and into its PMOS drain when it holds 0, so the bench applies
the current of the drain that pulls the node away from its value.

The model answers for distances from 0 to 10 um between the track and the nearest point of a
drain (``window.range_um``), over 20 ns after the strike (``window.time_ns``): carriers cover
10 um in about 7 ns (r²/4D with D = 36 cm²/s). A distance outside that range, or a negative
one, stops it with a message. The charges below are those collected within the 20 ns.

Parameters and their sources
----------------------------

==========================  ===================  =================================================
parameter                   value                source
==========================  ===================  =================================================
pair energy                 3.6 eV               the standard energy per electron-hole pair in
                                                 silicon; not measured here
silicon density             2.329 g/cm³          standard value; with the pair energy, 1 MeV·cm²/mg
                                                 frees 10.365 fC per um of track
temperature                 300 K                kT/q = 25.85 mV; the study's ss corner (125 °C)
                                                 is not modelled apart (below)
substrate resistivity       50 Ω·cm              RSBLK, target (37.5 to 62.5), of the kit's
                                                 "SG13G2 Process Specification" Rev. 1.2,
                                                 Section 2.13, read from libs.doc/doc under
                                                 PDK_ROOT; acceptors 2.674e14 cm⁻³ by Masetti's
                                                 hole mobility
NWell doping                4.6011e17 cm⁻³       NSUBO of sg13g2_lv_pmos in the kit's PSP model
                                                 card (libs.tech/ngspice/models/sg13g2_moslv_parm.lib)
collection depth            10 um                a choice of ours, not a kit figure: the length
                                                 of the track in the substrate whose charge is
                                                 followed
NWell depth                 1.0 um               an assumption of ours: the kit documents no
                                                 NWell depth (the process specification gives
                                                 none, and the kit's cross-section script leaves
                                                 the wells out); signoff/pending,
                                                 ``epiguard_decks:study:nwell_depth``
mobility against doping     Masetti's model      Masetti, Severi and Solmi, "Modeling of carrier
                                                 mobility against carrier concentration in
                                                 arsenic-, phosphorus- and boron-doped silicon"
                                                 (IEEE Transactions on Electron Devices, 1983),
                                                 Table I, arsenic and boron; the coefficients
                                                 are in seu/collection.toml as published
lifetime against doping     Fossum and Lee       τ = τmax / (1 + N/Nref), the doping dependence
                                                 of Fossum and Lee (Solid-State Electronics,
                                                 1982), with τmax 10 us
                                                 (electrons), 3 us (holes) and Nref 1e16 cm⁻³,
                                                 the defaults of device simulators such as FLOOXS
==========================  ===================  =================================================

The papers behind the two doping models were not read here; their coefficients are the
published ones as device simulators list them. No spacing or charge figure of another process
enters the model.

Two cross-checks of the dopings come from the kit's junction capacitances. For a one-sided
abrupt junction N = 2·Vbi·Cj²/(q·ε): the sg13g2_lv_nmos drain's CJORBOT 0.97636 fF/um² and
VBIRBOT 0.708 V give 8.1e16 cm⁻³ for the PWell under it, against its NSUBO of 1.05e17 cm⁻³;
sg13g2_lv_pmos's 0.86306 fF/um² and 0.769 V give 6.9e16 cm⁻³ for the NWell, against NSUBO
4.6e17 cm⁻³. The junctions are graded (PBOT 0.31 and 0.36), so these are estimates. At
6.9e16 cm⁻³ holes diffuse at 8.8 cm²/s rather than 5.5, inside the doubling of the sensitivity
table below. The electrons are given the substrate's doping rather than the PWell's
(1.05e17 cm⁻³, where D would be 18.5 cm²/s): the PWell is shallow beside a 10 um track, and the
faster diffusion of the substrate brings the charge sooner, the harder case for a latch.

From these, in the run below: electrons D = 36.0 cm²/s, τ = 9.74 us, diffusion length 187 um;
holes D = 5.48 cm²/s, τ = 63.8 ns, diffusion length 5.9 um. The lifetimes are long against the
20 ns window, so they matter little; the depths matter most.

The closed-form check
---------------------

tests/test_seu_collection.py compares the model with closed forms written apart from it:

- the current into a 10 x 10 nm drain 2 um from the track at 0.50 ns (electrons) against a line
  of point sources in a half-space whose surface collects, summed by images,
  λ · 2D (1 − exp(−L²/4Dt)) / (4πDt)^(3/2) · exp(−r²/4Dt) per um² with L the track depth, and
  into one 1 um away at 0.10 ns (holes) against the odd sine modes of a slab collecting at both
  faces; each must agree within 1%;
- the surface flux alone against its closed form at 0.05, 0.5 and 2 ns, within 0.5%;
- a small drain's charge against its long-time limit λA/2π · (1/r − 1/sqrt(r² + L²)), which the
  20 ns window may not exceed.

In the run of 2026-12-23 in the working tree of the change that added the model, the model gave
0.000394199 uA against 0.000394207 uA for the electrons and 0.000190675 uA against 0.000190623
uA for the holes, and ``python -m seu.collection`` reported the surface flux within 0.002% of
the closed form for both carriers. A factor of 2 in D, in λ or in the Gaussian's normalisation
would fail the first check.

The same tests hold the charge a drain collects at or below what the track frees in its medium
(a 40 x 40 um drain around the track at 40 MeV·cm²/mg), and the model itself refuses a set of
drains that would collect more: a flux ten times too large is such a case, and it fails.

The current for ngspice
-----------------------

``seu.collection.pwl`` turns a drain's current into an ngspice PWL source: a staircase of the
mean current in each step of the time grid, each step rising over its first 1%, starting where
the current first reaches a millionth of its peak. Its integral is asserted against the model's
charge within 1% every time it is written. tests/test_seu_collection.py also runs such a source
in ngspice into a node held at 0 V and holds the integral of the current that ngspice reports
to the model's charge within 1%. ``python -m seu.collection`` writes one into
build/seu/pwl_example.txt: node Q1's NMOS drain of ep_dice_lat_1 with a track 2 um from it at
10 MeV·cm²/mg, 1.1699 fC against the model's 1.1698 fC.

Collected charge against distance
---------------------------------

``make collection`` (``python -m seu.collection``) ran on 2026-12-23 in the working tree of the
change that added the model, on the drains of node Q1 of ep_dice_lat_1 (build/gds/ep_dice_lat_1.gds
from ``make gds``): its NMOS drain is one rectangle of 0.2014 um², its PMOS drain one of
0.3382 um². The track sits on the line to the right of the drain's centre, at the given least
distance from the drain. It wrote build/seu/collection.txt and the plots
build/seu/collection_nmos.png and collection_pmos.png, and took about 7 s. Charge in fC
within 20 ns:

===========  =======  =======  =======  =======  =======  =======
distance um  NMOS 1   NMOS 10  NMOS 40  PMOS 1   PMOS 10  PMOS 40
===========  =======  =======  =======  =======  =======  =======
0            2.531    25.312   101.249  2.459    24.585   98.341
1            0.244    2.440    9.758    0.033    0.325    1.302
2            0.117    1.170    4.679    0.001    0.011    0.043
3            0.070    0.702    2.809    0.000    0.000    0.002
4            0.046    0.464    1.857    0.000    0.000    0.000
6            0.023    0.233    0.931    0.000    0.000    0.000
8            0.013    0.128    0.514    0.000    0.000    0.000
10           0.007    0.075    0.298    0.000    0.000    0.000
===========  =======  =======  =======  =======  =======  =======

The columns are the LET in MeV·cm²/mg. Electrons spread through the deep substrate and still
reach a drain 10 um away; holes, held in a 1 um NWell whose bottom collects them, barely reach
2 um. The charge scales with the LET, as the model is linear in λ.

Sensitivity
-----------

The same run, at 10 MeV·cm²/mg, with one parameter halved (x 0.5) or doubled (x 2) and the
others as above. Charge in fC at 1, 2 and 4 um:

=====================  ===  =========  =========  =========  =========  =========  =========
parameter              x    NMOS 1 um  NMOS 2 um  NMOS 4 um  PMOS 1 um  PMOS 2 um  PMOS 4 um
=====================  ===  =========  =========  =========  =========  =========  =========
baseline               1    2.440      1.170      0.464      0.325      0.011      0.000
electrons.diffusivity  0.5  2.403      1.134      0.431      0.325      0.011      0.000
electrons.diffusivity  2    2.454      1.184      0.478      0.325      0.011      0.000
holes.diffusivity      0.5  2.440      1.170      0.464      0.323      0.011      0.000
holes.diffusivity      2    2.440      1.170      0.464      0.326      0.011      0.000
electrons.lifetime     0.5  2.439      1.170      0.464      0.325      0.011      0.000
electrons.lifetime     2    2.440      1.170      0.464      0.325      0.011      0.000
holes.lifetime         0.5  2.440      1.170      0.464      0.323      0.011      0.000
holes.lifetime         2    2.440      1.170      0.464      0.326      0.011      0.000
charge per um          0.5  1.220      0.585      0.232      0.163      0.005      0.000
charge per um          2    4.879      2.340      0.928      0.651      0.022      0.000
collection depth       0.5  2.141      0.903      0.278      0.325      0.011      0.000
collection depth       2    2.556      1.282      0.562      0.325      0.011      0.000
NWell depth            0.5  2.440      1.170      0.464      0.012      0.000      0.000
NWell depth            2    2.440      1.170      0.464      1.454      0.227      0.007
=====================  ===  =========  =========  =========  =========  =========  =========

"charge per um" is scaled through the pair energy. The diffusivity moves the charge within the
window only a little, because a collecting surface takes the same share of the carriers
whatever their speed, and mainly moves when they arrive, which the critical-charge benches see
in the current's shape. The lifetimes are too long to matter within 20 ns. The collection depth
matters for electrons at distance, and the NWell depth for holes above all: halving it takes
the hole charge at 1 um from 0.325 to 0.012 fC, doubling it to 1.454 fC, and that depth is the
one parameter the kit does not give.

What the model leaves out
-------------------------

- The surface collects everywhere. In a cell much of the surface is STI, which sends carriers
  back rather than taking them, so they spread further and a far drain collects more than the
  model says, the unsafe direction for a spacing minimum. The amount is not bounded yet
  (signoff/pending, ``epiguard_decks:study:collecting_surface``).
- Diffusion only: no drift in the junctions' fields and no funnelling along the track, which
  belong to the struck drain's prompt pulse, and no slowing of a dense track by ambipolar
  diffusion. The track is vertical; an angled track is not modelled.
- The NWell's lateral edges are not modelled: holes that reach the sidewall junction are
  taken as staying in the well, which keeps more of them for a PMOS drain.
- One temperature, 300 K. At the ss corner's 125 °C the mobility falls and kT/q rises; both
  scale D, whose halving and doubling the table gives.

Critical charge
---------------

``make seu`` (``python -m seu.qcrit``) strikes the latches on their netlists from ``signoff
extract``: build/extracted/ep_dice_lat_1.spice, and build/extracted/sg13g2_dlhq_1.spice, which
the same command extracts from the kit's layout with the kit's CDL names. seu/bench.py writes
each run. The latch takes D while GATE is high, closes at 1 ns, and D moves to the opposite
value at 1.5 ns, so the latch holds against its input; Q carries 9 fF. At 2.5 ns each struck
node takes the current pulse of the hardened-latch paper, Section 3 (EXP, rise constant
10 ps, fall constant 200 ps from 30 ps on), whose charge is I0 x 220 ps. It pulls a storage
node away from the value it holds, out of a node at 1 into VSS and into a node at 0 from VDD,
through a 0 V source. Another inner net is pulled as its diffusions can pull it: a net with
only NMOS diffusions down, one with only PMOS diffusions up (the stack nodes a1, b1, a3 and b3),
and one with both away from the value it holds (GN1, GN3 and DN, which holds the stored D once
D has moved). Every run asserts the integral of that source's current within 1% of its charge
and checks Q before the strike. Q is read at 6.9 ns; a Q more than 10% of the supply away from
the stored value is an upset. Runs use the kit's .spiceinit, one ngspice thread each and one
folder a worker.

A search bisects the charge to 0.1 fC, bounded by 40 runs. It first tries 1000 fC, the
study's largest charge, and when that does not upset, the ladder 10, 30, 100 and 300 fC; a
search with no upset on any of them reports none, so a charge past 1000 fC counts as no
upset. The ss searches start from the bracket (0.8 to 1.25 times) that the same search found
at tt. For ep_dice_lat_1 the searches are each of its eleven inner nets alone (the storage nodes
Q1 to Q4, the inverted clocks GN1 and GN3, DN and the stack nodes a1, b1, a3 and b3) and all
fifteen pairs of its storage nodes and inverted clocks, with equal charges and with the ratios
1:0.5 and 0.5:1 (the searched charge goes to the node with the 1), in both stored states; for
sg13g2_dlhq_1 its two storage nodes, qint and qint_b, in both states: 232 searches at the two
corners. Each inverted clock opens one written node's write path, so it pairs as a storage
node does. The stack nodes are struck alone, and their pairs are not studied yet (signoff/pending,
``epiguard_decks:study:stack_node_pairs``).

The time step is chosen by the critical charge itself (R10): after each corner, each cell's
weakest search is bisected again at half the step, and ``make seu`` fails when the two differ
by more than 0.1 fC. At a maximum step of 10 ps, seu/results/qcrit_step.txt reads:

=======  =============  =================  ===========  ==========
corner   cell           weakest search     10 ps (fC)   5 ps (fC)
=======  =============  =================  ===========  ==========
tt       ep_dice_lat_1  Q2+Q3 1:1, 1010    15.7         15.8
tt       sg13g2_dlhq_1  qint, D = 1        15.9         15.9
ss       ep_dice_lat_1  Q2+Q3 1:1, 1010    9.9          9.9
ss       sg13g2_dlhq_1  qint, D = 1        11.3         11.2
=======  =============  =================  ===========  ==========

so the study runs at 10 ps. The run was ``make seu`` on 2026-12-24 in the working tree of the
change that gave ep_dice_lat_1 its two inverted clocks, held to one core (``taskset -c 4``) in
13 min 15 s (2210 runs). The csv files are committed as seu/results/qcrit_tt.csv and
qcrit_ss.csv, with the step check; the plots are build/seu/qcrit_ep_dice_lat_1.png and
qcrit_sg13g2_dlhq_1.png.

ep_dice_lat_1 (state: Q1 Q2 Q3 Q4; 0101 holds D = 1). No inner net alone upsets it up to
1000 fC, in either state, at either corner (44 searches, none). Node pairs, least charge a node
that upsets it, fC; "none" is no upset up to 1000 fC:

============  =====  =====  =====  =====  =====  =====  =====
pair          state  tt     tt     tt     ss     ss     ss
                     1:1    1:0.5  0.5:1  1:1    1:0.5  0.5:1
============  =====  =====  =====  =====  =====  =====  =====
Q1+Q3         1010   27.6   36.7   33.2   19.0   24.9   22.6
Q1+Q3         0101   33.6   44.6   38.9   21.6   29.2   25.1
Q2+Q4         1010   57.7   69.1   68.9   37.2   44.1   43.9
Q2+Q4         0101   49.3   58.9   63.7   34.5   39.3   43.8
Q1+Q2         0101   18.3   24.2   25.4   11.6   15.3   16.4
Q3+Q4         0101   17.3   22.5   24.2   10.7   14.0   15.2
Q2+Q3         1010   15.7   23.5   19.5   9.9    14.5   12.4
Q1+Q4         1010   18.6   23.3   27.6   12.3   15.7   18.1
GN1+GN3       1010   116.6  174.9  201.1  170.5  258.6  286.2
GN1+GN3       0101   56.6   111.9  111.8  38.1   74.7   74.6
Q1+GN3        1010   58.7   114.9  67.1   39.0   76.4   46.3
Q1+GN3        0101   50.0   97.3   54.2   33.1   64.8   35.9
Q3+GN1        1010   56.5   111.1  62.0   37.1   73.2   41.6
Q3+GN1        0101   52.0   100.1  57.1   34.3   66.2   37.9
Q2+GN1        0101   53.3   106.8  54.0   34.6   69.2   35.2
Q2+GN3        1010   55.5   107.8  58.6   36.6   71.4   38.6
Q4+GN1        1010   54.8   105.1  58.2   35.8   68.7   38.1
Q4+GN3        0101   51.5   103.1  52.1   33.7   67.2   34.2
Q1+GN1        0101   223.0  227.2  444.7  255.9  260.3  507.3
Q3+GN3        0101   291.5  303.3  575.7  398.1  413.7  781.3
============  =====  =====  =====  =====  =====  =====  =====

Q1+Q2 and Q3+Q4 do not upset it in 1010, nor Q2+Q3 and Q1+Q4 in 0101, at any ratio or corner.
The interlocked pairs Q1+Q3 and Q2+Q4 upset it in both states; each adjacent pair in one
state, the one its group file gives (tests/test_seu_qcrit.py holds the two equal). An inverted
clock struck with a node pairs as its written node does (GN1 as Q1, GN3 as Q3), from about
33 fC a node at ss, and with its own written node from about 220 fC, where a node alone still
holds at 1000 fC. The weakest pair is adjacent: Q2+Q3 in 1010 at 9.9 fC a node at ss.

sg13g2_dlhq_1, the unhardened reference (state: qint qint_b; 10 holds D = 1), least charge
that upsets it on one node, fC:

=======  =====  =====  =====
node     state  tt     ss
=======  =====  =====  =====
qint     10     15.9   11.3
qint     01     26.5   17.0
qint_b   10     84.4   54.0
qint_b   01     70.0   49.9
=======  =====  =====  =====

Side by side: the kit latch upsets on one node at 11.3 fC at ss, while ep_dice_lat_1 holds
every single inner net to 1000 fC, and only a pair hit together upsets it, at 9.9 fC a node on
the weakest pair. The hardening therefore rests entirely on the spacing of the pairs, which
the spacing minimum below sets.

The specification rows
~~~~~~~~~~~~~~~~~~~~~~

signoff/epiguard.toml has a command bench, seu_dice_lat (seu/spec.py), that signoff runs at
each corner on ep_dice_lat_1's extracted netlist with its own corner header. It prints
single_node_upsets, the upsets over every storage node in both states at 10, 30, 100, 300
and 1000 fC without bisection, other_node_upsets, the same over every other inner net of the
netlist (GN1, GN3, DN and the stack nodes a1, b1, a3 and b3), and pair_qcrit_fc, the largest
over the interlocked pairs (Q1+Q3, Q2+Q4) of the least equal charge that upsets the cell, in
the state where it upsets least. The bench finds the other nets from the netlist and stops
when one of them has no level in seu/bench.py, so that no net goes unstruck. A stack node has
the diffusion of one device kind only, so it is pulled as that diffusion can pull it: a1 and
a3 (PMOS) up, b1 and b3 (NMOS) down. Our own row dice_lat_other_nodes in
signoff/epiguard.toml holds other_node_upsets at 0, beside the locked rows. In ``signoff run
signoff/epiguard.toml`` on 2026-12-24, in the working tree of the change that gave the latch
its two inverted clocks, the bench gave 0, 0 and 49.3 fC at tt and 0, 0 and 34.5 fC at ss, so
dice_lat_single_node (at most 0), dice_lat_other_nodes (at most 0) and dice_lat_pair (at most
1000 fC) hold. Held to four cores, signoff's spec check took 69 s with both corners.

Tests and CI
~~~~~~~~~~~~

tests/test_seu_qcrit.py bisects qint of sg13g2_dlhq_1 holding 1 at tt and runs the
hand-written deck tests/cases/qcrit_dlhq_point.sp just below and just above the result
(15.938 fC bisected; the deck held Q at 15.79 fC and lost it at 15.99 fC in the run of
2026-12-23). It also holds the strike's charge to I0 x 220 ps, picks the least and greatest
of unequal values in both orders, refuses a node the netlist lacks and a garbled netlist, and
counts an upset only above 1000 fC as none. It holds the bench's other nets to the netlist's
(an inner net without a level, and a level without its net, stop the bench) and the direction of
each strike to the struck net's diffusions. Every CI run reruns a fixed subset of the study
at ss, qint of sg13g2_dlhq_1 holding 1 and the pairs Q2+Q3 and Q1+Q3 of ep_dice_lat_1 in 1010
at 1:1, from the committed csv's brackets, and fails when a figure differs from the csv by more
than 0.2 fC; in the working tree of 2026-12-24 it gave 11.185, 9.869 and 18.941 fC against
11.3, 9.9 and 19.0 fC, and took 5.8 s on two cores. The full study is not part of
``make check``.

Spacing minimum
---------------

``make spacing-full`` (``python -m seu.minimum``) sweeps the position of an ion track over
each node pair of ep_dice_lat_1 at a range of spacings and writes the least spacing at which no
position upsets the cell into rules/sg13g2_hardening.toml, which the spacing deck judges by.

The sweep. For a pair in a stored state, each node takes its current from the drain that pulls
it away from its value: the NMOS drain of a node at 1 (electrons) and the PMOS drain of a node
at 0 (holes), their real shapes from the extraction. To try a spacing s, the second node's
drains move together along the line between the centres of the two drains in use until those
are s apart. The track then falls at nine positions: a quarter, midway and three quarters of
the way between the two centres, on each centre, midway 0.5 um off the line on either side,
and 0.5 um beyond each centre along the line. For each, seu/collection.py gives each node the
current for its own distance from the track over 20 ns, as a PWL source from 2.5 ns on (its
steps joined five at a time and to at least 2 ps, so ngspice meets every breakpoint), and both
sources run in one transient of seu/bench.py on the extracted netlist; Q is read at 22.9 ns.
A node that would collect under 0.01 fC has no source. Spacings lie on a grid of 0.025 um and
are searched by bisection from 0 to 8 um (the model's 10 um range less 2 um for the positions
beyond the nodes); a pair's minimum is the least grid spacing at which no position upsets the
cell, one step below which one does. Every pair runs in every state in which the study found it
upsets (its group file's states), at tt and ss, and the rules file's pair minimum is the
largest of them.

The design LET. The library's claim is an upset threshold ten times the kit latch's, so the
sweep runs at ten times the least LET at which a track through the centre of a drain of
sg13g2_dlhq_1 upsets it at ss, in the same model (qint and qint_b in both states, each from the
drain that pulls it, on a 0.005 MeV·cm²/mg grid).

The run was ``make spacing-full`` on 2026-12-24 in the working tree of the change that gave
ep_dice_lat_1 its two inverted clocks, held to three cores (``taskset -c 5-7``) in 11 min 28 s.
sg13g2_dlhq_1 upsets from 2.380 MeV·cm²/mg at ss on a track through qint's NMOS drain holding 1
(qint at 0: 3.840; qint_b: 9.915 and 12.555), so the design LET is 23.80 MeV·cm²/mg. At it,
each pair's minimum in um:

============  =====  ======  ======  ================================
pair          state  tt      ss      position that upset last
============  =====  ======  ======  ================================
Q1+Q3         1010   0.825   1.050   a quarter
Q1+Q3         0101   0.475   0.575   a quarter
Q2+Q4         1010   0.325   0.475   three quarters
Q2+Q4         0101   0.425   0.600   a quarter
Q1+Q2         0101   0.725   1.000   a quarter
Q3+Q4         0101   0.775   1.025   a quarter
Q2+Q3         1010   0.625   0.825   a quarter
Q1+Q4         1010   0.600   0.725   three quarters
GN1+GN3       1010   0.000   0.000   none
GN1+GN3       0101   0.000   0.000   none
Q1+GN3        1010   0.225   0.325   midway
Q1+GN3        0101   0.225   0.325   midway
Q3+GN1        1010   0.325   0.450   midway
Q3+GN1        0101   0.225   0.350   midway
Q2+GN1        0101   0.825   1.075   three quarters
Q2+GN3        1010   0.200   0.275   midway
Q4+GN1        1010   0.275   0.375   midway
Q4+GN3        0101   0.750   0.950   three quarters
Q1+GN1        0101   0.000   0.000   none
Q3+GN3        0101   0.000   0.000   none
============  =====  ======  ======  ================================

The pair minimum is 1.075 um (1075 dbu), set by Q2+GN1 holding 0101 at ss. The worst positions
of the storage pairs lie between the nodes, a quarter of the way from one, not midway and not on
a node: there one node takes nearly a direct hit and the other still most of the diffusion
charge. In 1010 the interlocked pair Q1+Q3 both hold 1, so both take electrons, which travel far
in the substrate; in 0101 both hold 0 and take holes, which the 1 um NWell holds back, so the
same pair needs less spacing in that state. An inverted clock holds 1 while the latch holds, so
it takes electrons at its NMOS drain, and Q2+GN1 needs more spacing than Q1+Q2 (1.075 against
1.000 um at ss). GN1+GN3, Q1+GN1 and Q3+GN3 upset at no position even with their drains
together, in both of their states.

``make spacing``, part of ``make check``, regenerates the file into build/rules/ from the
committed file's findings as brackets: on the grid, a search that starts at (k − 1, k) tries
k and k − 1 and lands on the same k as a search from nothing, or widens and lands elsewhere
when the figures have moved. signoff's rebuilt check then fails on any difference, and the
committed file is never rewritten by the build. Held to two cores (``taskset -c 6,7``) on the
same day, beside other runs on the other cores, it took 3 min 8 s and wrote a file identical to
the full search's.

The deck's verdict. With the rules file present, ``make decks`` judges the fifteen pairs of
ep_dice_lat_1, 1.15 to 8.70 um apart, against 1.075 um: all pass. The fault pair_inside, which
would damage the built GDS to 1 dbu inside the minimum, is not planted yet (signoff/pending,
``epiguard_decks:fault:pair_inside``); tests/test_seu_minimum.py instead holds a drawn pair 1
dbu inside the committed minimum failing the deck, and at it and 1 dbu outside passing, and
sweeps the worst pair at the committed minimum (no position upsets) and one grid step inside
(one does).

The minimum against the LET, at ss (``make spacing-table``, build/seu/spacing_let.csv and
spacing_let.png):

==================  ===============  ==================
LET (MeV·cm²/mg)    pair minimum um  set by
==================  ===============  ==================
10                  0.425            Q1+Q2 in 0101
20                  0.900            Q1+Q3 in 1010
23.80 (design)      1.075            Q2+GN1 in 0101
40                  1.650            Q2+GN1 in 0101
60                  2.150            Q2+GN1 in 0101
100                 2.825            Q2+GN1 in 0101
==================  ===============  ==================

The run was ``make spacing-table`` on 2026-12-24 in the same working tree, held to four cores
(``taskset -c 0-3``) in 22 min 4 s (the design LET's row is the ss column of ``make
spacing-full`` above). With its nearest pairs 1.15 and 1.25 um apart, ep_dice_lat_1 passes the
deck at the design LET but would fail it at 40 MeV·cm²/mg, while its interlocked pairs, 3.03 and
3.18 um apart, pass even the 2.825 um of 100 MeV·cm²/mg.

What the sweep leaves out: the model's own limits above ("What the model leaves out"), its
collecting surface first, which makes these minima too small by an amount not bounded yet;
positions off the nine; and tracks that are not vertical.
