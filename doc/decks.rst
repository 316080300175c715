The decks
=========

The decks read a cell's GDS and say whether the cell is hardened and fits the row as drawn.
Three are built. The node-pair spacing deck measures how far apart the storage nodes of a cell
are against the pair minimum, the template deck checks that a cell abuts sg13g2_stdcell, and
the guard-ring deck checks that each marked device sits inside a closed tap ring on its net.
The common-mode deck will share their extraction and command line. The decks run on every
cell we build in ``make decks``, and a finding on one of our cells stops ``make``; no cell of
ours has a ring yet, so the ring deck runs on drawn cases only.

Running a deck
--------------

The command line has the shape of the kit's run_drc.py. ``--groups`` (with ``--schematic``)
runs the spacing deck and ``--template`` runs the template deck. This is what ``make decks``
runs on ep_dice_lat_1, both decks in one pass::

    python -m epiguard --path build/gds/ep_dice_lat_1.gds --topcell ep_dice_lat_1 \
        --schematic cells/ep_dice_lat_1/ep_dice_lat_1.spice \
        --groups cells/ep_dice_lat_1/ep_dice_lat_1.groups.toml \
        --rules rules/sg13g2_hardening.toml \
        --template rules/sg13g2_template.toml --run_dir build/decks

The template deck alone needs neither a schematic nor a group file, so it runs on any row cell,
a kit cell included::

    python -m epiguard --path $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
        --topcell sg13g2_dfrbp_1 --template rules/sg13g2_template.toml --run_dir build/decks/kit

The spacing minima are in rules/sg13g2_hardening.toml, written by ``python -m seu.minimum``
(doc/seu_study.rst, "Spacing minimum"). It holds the pair minimum; the copy minimum joins it
with the triple flip-flop's study, and until then ``--unjudged REASON`` gives the reason
printed for copies left without a minimum.

The command writes three files into the run folder:

===============  ==============================================================================
file             contents
===============  ==============================================================================
CELL.lyrdb       a KLayout marker database. Each measured pair of the spacing deck is one item
                 holding the measured segment, both nodes' drain diffusions and a line with the
                 figure and the verdict, or the reason why it was not judged. Each rule that the
                 template deck finds broken is one item holding the shape it measured and a
                 line with the measured value and the range allowed.
CELL.json        the spacing deck's nodes (one seed point inside each diffusion piece) and pairs
                 with distance, segment, minimum and verdict (dbu); every template rule with its
                 text, value, range and verdict; the exit status, and what was left unjudged
                 and why
CELL.txt         the short tables that the command also prints, and the exit status
===============  ==============================================================================

To see the markers over the layout, open both in KLayout::

    klayout build/gds/ep_dice_lat_1.gds -m build/decks/ep_dice_lat_1.lyrdb

The marker browser opens with one category a deck (``spacing``, ``template``) and one
sub-category a pair or a rule, and selecting an item shows its shapes over the layout. The
marker browser (Tools, Marker Browser) also loads a database into a layout that is already open.

The exit status is what the kit run and ``make`` act on. It is the first of these that applies:

====  =================================================================================
exit  meaning
====  =================================================================================
2     a deck could not run, and the message says why
1     a deck found a violation (a pair closer than its minimum, a template rule broken)
3     something was measured with no minimum to judge it
0     everything measured was judged, and nothing was found
====  =================================================================================

The order keeps a finding from hiding behind an unjudged spacing, and it keeps a script from
taking an unjudged cell for a clean one. The status is also written into CELL.json (``status``),
next to ``unjudged``, which lists each kind of measure left without a minimum, how many there are
and why. The same reasons are the notes of CELL.txt and the description of CELL.lyrdb.

A deck that cannot run never reports a pass. These all exit 2: a missing or unreadable GDS, a
top cell that is not in it, a cell without one rectangle on prBoundary, a schematic that is
missing, binary or cannot be read, a schematic whose ``.subckt`` has no ``.ends`` (KLayout's
reader would take it without a word), a group file that does not parse or names a node the schematic lacks,
a node with no drain diffusion, a cross-reference that leaves a schematic net or device unpaired,
a rules file or template table that is missing, does not parse or lacks a value, a minimum that
is not a positive number of um (or is below one database unit), a range whose minimum is above
its maximum, ``--unjudged`` with an empty reason, and a command that names no deck. The
message names the file and the cause; it never ends in the name of KLayout's own method that met
the error ("in Layout.read").

A run first removes CELL.lyrdb, CELL.json and CELL.txt of an earlier run on the same cell from
its run folder, so a run that exits 2 leaves no report that reads "exit status 0". One exit 2
still writes a report: when the template deck has judged the cell and the spacing deck then
cannot run (a cross-reference that cannot pair a device, for one), the three files hold the
template findings, the reason in ``error`` of CELL.json and in a line of CELL.txt, and "exit
status 2". tests/test_decks.py runs a clean case and then one with a missing GDS into the same
folder, which must leave the folder empty.

The rule tables
---------------

Two tables hold every number that the decks judge by, and neither is written by hand.

============================  ==========================================  =================
table                         written by                                  read by
============================  ==========================================  =================
rules/sg13g2_template.toml    ``python -m epiguard.measure_template``     the template deck
                              (``make rules`` into build/rules/)
rules/sg13g2_hardening.toml   ``python -m seu.minimum``                   the spacing deck
                              (``make spacing`` into build/rules/)
============================  ==========================================  =================

The template table is measured from every cell of sg13g2_stdcell, from the kit's GDS and LEF
under $PDK_ROOT. Its header names the generator, the kit's revision, the cell count and the
klayout version. The row height and site width come from the LEF's CoreSite, and every cell's
boundary must match its LEF SIZE and sit in whole sites, or the generator stops with exit 2.
Every other figure is a range, least to greatest over the 84 cells, and a comment names a cell
at each end where the cells differ::

    [nwell]
    layer = [31, 0]
    bottom_um = [1.595, 1.75]  # least in sg13g2_dlhq_1, greatest in sg13g2_a21o_1
    top_um = [4.17, 4.17]  # every cell

    [[nwell.left]]  # stretch 0 of the left side
    bottom_um = [1.75, 1.75]  # every cell
    top_um = [4.17, 4.17]  # every cell
    reach_um = [0.24, 0.3]  # least in sg13g2_a21o_1, greatest in sg13g2_slgcp_1

A stretch is a y range of one side of the cell that a layer covers, found on a 1 nm sliver just
inside the side, and its reach is how far the layer lies past the side along it (y counts from
the cell's bottom). Each cell of the kit covers each side in the same number of stretches
(Metal1: the two rails; NWell: one; pSD: two, the tap piece around the VSS rail and the PMOS
piece), or the generator stops with exit 2, and the table holds each stretch's bottom, top and
reach as ranges over the 84 cells:

=======  =====  ==================  ==================  ========================
layer    side   stretch, y um       reach past, um      at the ends
=======  =====  ==================  ==================  ========================
Metal1   both   -0.22 to 0.22       0 (right: 0-0.005)  sg13g2_nor3_2's VSS rail
Metal1   both   3.56 to 4.0         0
NWell    left   1.75 to 4.17        0.24-0.30           a21o_1, slgcp_1
NWell    right  1.75 to 4.17        0.24-0.30           a21o_1, dlhq_1
pSD      left   -0.18 to 0.18       0.065-0.30          buf_1, ebufn_2
pSD      left   1.76 to 3.6         0.065-0.16          buf_1, buf_8
pSD      right  -0.18 to 0.18       0.03-0.30           and2_2, ebufn_2
pSD      right  1.76 to 3.6         0.07-0.16           a21o_1, buf_2
=======  =====  ==================  ==================  ========================

The table is committed. ``make`` measures it again into build/rules/sg13g2_template.toml, and
signoff's rebuilt check fails when the two differ, so a new kit release shows up as a changed
table rather than as findings on our cells. The committed table is never rewritten by the build.
To take a new kit, run the generator with ``--out rules/sg13g2_template.toml`` and commit the
difference. tests/test_measure_template.py reads the kit again a second way, with gdstk for
the NWell and pSD extents and every layer's stretches along the sides, and the LEF's pin
rectangles for the rails, and compares every range of the committed table.

Template QA
-----------

A cell that breaks the row template either will not abut its neighbours or leaves a well or
implant notch at the seam. The deck checks these rules, each against the committed table:

==================================  ================================================================
rule                                passes when
==================================  ================================================================
row.origin                          the prBoundary rectangle starts at the table's origin (0, 0)
row.height                          its height is the row's 3.78 um
row.width                           its width is a whole number of 0.48 um sites
rails.NET.width, rails.NET.centre   Metal1 covers the cell's whole width in a band around the
                                    rail's centre line, and the band's width and centre line
                                    are inside their ranges
rails.NET.pin                       the pin layer (8/2) covers the whole rail
rails.NET.label                     a text NET on the label layer (8/25) lies over the rail
nwell.EDGE, psd.EDGE                the extent of all the layer's shapes has its bottom and top
                                    inside the ranges
KEY.SIDE.N                          the layer (KEY rails for Metal1, nwell, psd) covers stretch N
                                    of the left or right side without a gap
KEY.SIDE.N.bottom, .top, .reach     the covered stretch starts and ends inside the ranges, and
                                    its reach past the side, least and greatest along it, lies
                                    inside the reach range
KEY.SIDE.other                      the layer lies along the side nowhere but in its stretches
taps.VDD, taps.VSS                  an n-tap lies under the VDD rail and a p-tap under the VSS
                                    rail, and the extraction puts each on its rail's net
wells.nwell                         every NWell piece holds an n-tap, and its n-taps are on VDD
wells.substrate                     the substrate in the cell holds a p-tap, and its p-taps are
                                    on VSS
gates.psd_outside_nwell             no gate (GatPoly over Activ) lies under pSD outside NWell
gates.nwell_outside_psd             no gate lies in NWell outside pSD
==================================  ================================================================

A rail the deck cannot find (no Metal1 across the cell at the centre line) is a finding of its
own, ``rails.NET``, as is a cell without NWell or pSD. The taps are judged on the extraction
below, which joins a tap to its well and names nets from the labels, as the kit's LVS does. A
VDD label that is missing therefore also leaves the n-tap and NWell on an unnamed net, and the
deck names all three.

Edges are judged along the side, stretch by stretch, because a notch at the seam becomes a well
notch or an implant spacing error once two cells abut: an NWell notch that cuts the well back
from the side splits its stretch, and the gap is a finding; a tap pSD piece that stops short
of the side leaves its stretch uncovered, whatever the PMOS piece does; a reach cut short over
part of a stretch is judged by the least reach along it. Two NWell pieces, each holding an
n-tap on VDD, are legal here; a slot between them narrower than the kit's NW.b is the kit's DRC's
to find.

The gate rules look at positions, not at devices. The extraction makes a PMOS only of a gate
in NWell under pSD and an NMOS only of one outside both, so a PMOS gate moved out of its well is
no device at all, and a rule over extracted devices would pass it. When a schematic is given
too, the cross-reference then cannot pair the schematic's PMOS and the run exits 2, with the
gate finding kept in the report files and the printed table.

A cell drawn with its NWell 5 nm too low, a notch 0.1 um high cut back to 10 nm inside its right
side, and its substrate tap lifted onto a pad labelled A prints (the drawing of
tests/cases/draw_template.py, run with the committed table on 2026-12-23)::

    template deck on tcell (rules/sg13g2_template.toml)
      nwell.bottom           NWell bottom 1.59 um, outside [1.595, 1.75]
      nwell.right.0          NWell leaves the right side open from y 2.5 to 2.6 um inside its stretch y 1.75 to 4.17 um
      taps.VSS               p-tap under the VSS rail on A
      wells.substrate        substrate on A through 1 p-tap
      67 rules checked, 4 findings
    tcell: exit status 1

tests/test_template.py runs the deck on all 84 cells of sg13g2_stdcell, and each passes. Its
drawn row cells (tests/cases/draw_template.py) put each figure one 5 nm grid step outside each
end of its range, which fails, and at the end itself, which passes; the other figures that the
drawing moves with it (a rail's stretch with its width) are judged by their own ranges. Other
cases move the width and the height one grid step, move the origin, and leave out a pin, a
label, a tap under either rail, or tie the substrate tap to another net. The cases of review 4
are there too, each failing with its own finding: an NWell notch 10 nm deep at the seam, a tap
pSD piece that stops 0.1 um short of the side while the PMOS piece reaches past it, a PMOS gate
moved out of NWell (exit 1 alone; exit 2 with a schematic, the finding in the report), and an
NWell piece that holds a PMOS and no tap; beside them a rail 5 nm short of the side, Metal1 along
a side outside the rails, a reach cut short over part of a stretch (near its bottom and near its
top), a gate in NWell outside pSD, and two tapped NWell pieces, which pass. Each finding is
checked by name.

Extraction
----------

epiguard/netlist.py runs one LayoutToNetlist pass, and every deck starts from it. The template
deck reads it before the cross-reference below, because the cross-reference purges the nets that
carry no device, such as the rails of a fill cell. The seed point by which a deck names the net
of a piece (a point inside it) comes from this module too, so the template deck does not depend
on the spacing deck. Devices are
derived as the kit's LVS derives them. sg13_lv_nmos is GatPoly over Activ outside pSD, NWell and
nSD, and sg13_lv_pmos is GatPoly over Activ under pSD inside NWell. Source and drain are the
Activ pieces beside a gate. Activ, GatPoly, Cont, Metal1 to Metal5 and Via1 to Via4 are
connected, and the text layer of every metal names nets (sg13g2_sdfbbp_1 labels D on Metal2,
10/25). Wells, taps and butted taps are joined as in the kit's deck, so bulk terminals land on
VDD and VSS.

The schematic is read with KLayout's SPICE reader. A small reader delegate turns both
``M`` lines (the kit's CDL) and ``X`` lines of sg13_lv_nmos or sg13_lv_pmos (our schematics) into
devices, and a hierarchical schematic is flattened. KLayout's NetlistComparer then pairs the
schematic's nets with the layout's. We use the pairing only to find the layout net of each node
that the group file names. It is not an LVS result, and signoff's LVS stays the judge of that.
Two outcomes stop the deck. A schematic net or device without a layout partner is named in the
error. A net that the comparer could pair only by symmetry is refused too, because every net
paired after such a guess inherits it. Labelling a net that tells the halves apart removes the
ambiguity.

The comparer also compares each device's W and L, and it leaves a device of the wrong size
unpaired along with its nets. Where that happens, the deck compares the netlists once more with
W and L ignored, and if that pairs everything, the error names each device whose size differs.
A gate drawn 10 nm too long in the pair case of tests/test_decks.py reads::

    device N2 is W 0.5 L 0.14 um in the layout at (2.100, 0.250) um and W 0.5 L 0.13 um in the schematic

The position is the centre of the device's gate in the layout.

Names follow the reader's spelling. It upper-cases names, drops a subcircuit instance's
leading X and a device's element letter, and joins levels with a dot after flattening:

==========================  =======================
group file                  read as
==========================  =======================
node ``net6``               ``NET6``
node ``xa.m1``              ``A.M1``
device ``mn1``              ``N1``
device ``xa.xp0``           ``A.P0``
copy prefix ``xa.``         ``A.``
==========================  =======================

Node-group files
----------------

Each cell has a TOML file, cells/NAME/NAME.groups.toml, in the schematic's own spelling. Its
``kind`` says which sections it must have:

=========  ===============================================  =========================
kind       for                                              needs
=========  ===============================================  =========================
logic      a cell that stores nothing (ep_maj3_1)           no pair, copies or storage
dice       an interlocked cell                              one interlocked [[pair]]
tmr        a cell of three redundant copies                 [copies] with a, b, c, nodes
reference  a kit cell in the kit run                        [storage]
=========  ===============================================  =========================

A ``[[pair]]`` names two nodes. ``interlocked = true`` marks a same-value pair of a DICE, and any
other pair must list the stored ``states`` in which it upsets (such as ``"0101"``). ``[copies]``
gives each copy's instance prefixes, one copy's sensitive ``nodes`` and the declared
``inputs``. A prefix that matches no device, copies with unequal device counts, and an unknown
key are errors. ``[[ring]]`` names devices and a tap net for the guard-ring deck.
``[storage]`` holds named lists of nodes whose spacings are reported and not judged.

Node-pair spacing
-----------------

A node's drain diffusion is the set of source and drain pieces on its net, NMOS and PMOS
together. The spacing of two nodes is the least Euclidean distance between those pieces, in
database units, computed edge against edge. Every ``[[pair]]`` is judged against
``spacing.pair_min_um`` of the rules file, and every sensitive node of one copy against every
sensitive node of another copy against ``spacing.copy_min_um``. A spacing below its minimum is a
finding, and a spacing equal to it passes. rules/sg13g2_hardening.toml is written by the
strike-position sweep of seu/minimum.py and holds the pair minimum, 1.075 um, beside the same in
dbu and the study's design LET. The tests use rules files in tests/cases/ and files they write
with a minimum 1 dbu either side of a measured spacing, and tests/test_seu_minimum.py holds the
deck at the committed minimum 1 dbu either side.

The rules file's [spacing] table holds the minima; a ``_dbu`` key beside one must equal it in
dbu of 0.001 um, and any other table (the study's [study]) is left to the study::

    [spacing]
    pair_min_um = 1.075
    pair_min_dbu = 1075
    copy_min_um = 1.0

Each minimum judges what it applies to, and a spacing whose minimum is missing is measured and
printed with the verdict ``report``. That happens when no rules file is given, and when the file
leaves out a minimum that the cell needs (copy_min_um for a cell with copies, say). Such a cell
exits 3, or 1 if a judged spacing fails. ``--unjudged REASON`` gives the reason that the notes
print for those spacings, and it can go with ``--rules``. The storage spacings of a reference
cell have no minimum at all, so a kit cell exits 3 as well.

``make decks`` runs the deck with ``--rules rules/sg13g2_hardening.toml`` and accepts exit 3
from our cells, for copies unjudged until the copy minimum exists (signoff/pending,
``epiguard_decks:spacing:minimum``). The spacing part of ep_dice_lat_1's table, in the working
tree of the change that gave the latch its two inverted clocks, on 2026-12-24, reads::

    spacing deck on ep_dice_lat_1 (dice)
      kind     node             node                   um   min um  verdict
      pair     Q1               Q3                  3.180    1.075  pass
      pair     Q2               Q4                  3.026    1.075  pass
      pair     Q1               Q2                  1.250    1.075  pass
      pair     Q3               Q4                  1.250    1.075  pass
      pair     Q2               Q3                  1.250    1.075  pass
      pair     Q1               Q4                  4.810    1.075  pass
      pair     GN1              GN3                 1.875    1.075  pass
      pair     Q1               GN3                 3.510    1.075  pass
      pair     Q3               GN1                 4.710    1.075  pass
      pair     Q2               GN1                 2.780    1.075  pass
      pair     Q2               GN3                 5.140    1.075  pass
      pair     Q4               GN1                 6.340    1.075  pass
      pair     Q4               GN3                 8.700    1.075  pass
      pair     Q1               GN1                 1.150    1.075  pass
      pair     Q3               GN3                 7.070    1.075  pass
      0 findings, 0 unjudged

The gdstk cross-check
---------------------

epiguard/crosscheck.py computes every reported spacing a second way, with gdstk and numpy and
without klayout. It rebuilds each node's pieces from the GDS as Activ minus GatPoly, cut by pSD
and NWell, keeps the pieces that hold the deck's seed points, and takes the least distance
between polygon edges. ``make decks`` runs it on every report, and a difference above 1 dbu
fails. On the kit run every difference is 0.0 dbu (the gdstk column of the kit table in
doc/results.rst), and tests/test_decks.py runs it on the drawn pair, split and L-shaped cases.

The kit run
-----------

``make decks`` also runs the spacing and template decks on fourteen of the kit's flip-flops and
latches, with the kit's CDL as the schematic, the group files in kit/ and the template table. Each file names the two feedback
nodes of every latch of its cell, and tests/test_kit_groups.py holds that each named pair does
form a feedback loop in the CDL. The spacings are reported, not judged, because these cells are
not hardened. The template column counts the template deck's findings, and the findings
themselves are listed under the table. The run accepts exit 0, 1 and 3 from each cell, and any other status (2 above all)
fails it. It also fails when a cell's CELL.json holds another status than the deck returned,
which would mean a report left over from an earlier run. ``make kit-decks`` writes the
table into doc/results.rst, and a test fails when the committed table differs from a fresh run.

The guard-ring deck
-------------------

A ``[[ring]]`` entry of a group file names devices and the net their ring must be on; the
deck runs with the spacing deck, after the cross-reference has paired the named devices and
net with the layout's. A PMOS's ring is an n-tap (Activ in NWell outside pSD) and an NMOS's a
p-tap (Activ under pSD outside NWell), as the extraction derives them, and one ring holds
devices of one type. The ring is the merged tap diffusion of that type whose pieces carry a
contact and lie on the named net; ``ringN.tap`` fails when there is none. A device is enclosed
when its gate (GatPoly over Activ at the device) and its drain diffusion lie inside one hole of
that region, and ``ringN.DEVICE`` fails otherwise, with a marker at the device in CELL.lyrdb. A
ring with a gap has no hole, so its device fails. A ring device or tap net that the schematic
lacks stops the run with exit 2.

The drawn cases of tests/cases/draw_rings.py (a script; ``python tests/cases/draw_rings.py DIR``
writes them for viewing) put a PMOS in an n-tap ring on VDD and an NMOS in a p-tap ring on VSS,
each 0.3 um wide around a 2.2 um hole. tests/test_ring.py runs the deck on them: both closed
rings pass; a slot one 5 nm grid step wide through the left, right, bottom or top side, or at
the top right corner, fails; the n-tap ring tied with its NWell to G fails (no n-tap on VDD);
the PMOS moved 3.3 um out of the ring fails; the NMOS in an n-tap ring, the other tap type,
fails; a ring device the schematic lacks exits 2. The gap on the left side prints (run on
2026-12-23)::

    spacing deck on ring (logic)
      no storage nodes: nothing to measure
      0 findings, 0 unjudged
    ring deck on ring
      ring1.tap              pass  1 n-tap piece with a contact on VDD
      ring1.mp1              fail  mp1 at (0.000, 0.000) um: the n-tap ring on VDD has no hole (a gap, or no ring)
      2 checks, 1 finding
    ring: exit status 1

The library's ringed cell is ep_dice_dfrbp_1, not drawn yet, so no cell of ours runs the ring
deck, and the fault that opens a ring (``epiguard_decks:fault:ring_gap``) waits for it.

The area report
---------------

``make table`` runs ``python -m epiguard.area``. For every built cell it gives width, height,
sites, area and transistor count from the boundary and the schematic, and the kit cells it
replaces (cells/library.toml) with their area by the kit's LEF and the ratio. A width off the
site grid or a height off the row is a fault, and the command exits 1.

It then searches the kit for the smallest majority voter (epiguard/voter.py): every one-gate
and two-gate combination of the kit's combinational cells of one output (52 in
sg13g2_stdcell_typ_1p20V_25C.lib), each input wired to one flop's Q or Q_N, the second gate
taking the first's output Y on any of its pins. Each wiring is evaluated on all eight input
vectors from the Liberty functions and kept when it is the majority on every one; areas are the
LEF's SIZE. The least area wins, then the fewer gates, then the names, so the answer does not
depend on the order of the cells. The voter sets the bar of the triple flip-flop, three
sg13g2_dfrbp_1 and the voter, against which the locked goal of ep_tmr_dfrbp_1 stands; a kit
reference in cells/library.toml that is a voter must cost what the search found, or it is a
fault. The same search from Q alone (no Q_N) shows what a voter costs on true inputs. On the
built cells, on 2026-12-23 in the working tree of the change that added the search, it printed::

    cell           width um  height um  sites  area um2  transistors  replaces                         ref area um2  ratio
    -------------  --------  ---------  -----  --------  -----------  -------------------------------  ------------  -----
    ep_dice_lat_1    11.040      3.780     23   41.7312           22  sg13g2_dlhq_1                         30.8448  1.353
    ep_maj3_1         3.840      3.780      8   14.5152           12  sg13g2_nand2_1 + sg13g2_a22oi_1       18.1440  0.800
    smallest kit voter (52 combinational cells of sg13g2_stdcell_typ_1p20V_25C.lib, one or two gates, each input from Q or Q_N, checked on all 8 input vectors):
      sg13g2_a21oi_1(A1=A, A2=B, B1=C) -> sg13g2_a21oi_1(A1=A_N, A2=B_N, B1=Y)
      18.1440 um2, 10 sites; 36 wirings of sg13g2_a21oi_1 + sg13g2_a21oi_1, sg13g2_nand2_1 + sg13g2_a22oi_1, sg13g2_o21ai_1 + sg13g2_o21ai_1 reach that area
      from Q alone: sg13g2_xnor2_1(A=A, B=B) -> sg13g2_mux2_1(A0=C, A1=A, S=Y), 32.6592 um2
    bar of ep_tmr_dfrbp_1: 3 x sg13g2_dfrbp_1 (52.6176 um2) + the voter = 175.9968 um2, 97 sites
    goal ep_tmr_dfrbp_1.area_um2 at most 175.99 um2, below the bar: the cell is not built yet (signoff/pending)

Two sg13g2_a21oi_1, sg13g2_nand2_1 with sg13g2_a22oi_1, and two sg13g2_o21ai_1 all cost 18.144
um², 10 sites, so the bar is 175.9968 um², 97 sites, and the goal's 175.99 um² lies below it.
From Q alone two cells still suffice: sg13g2_xnor2_1 tells whether A and B agree and steers
sg13g2_mux2_1 between A and C, 32.6592 um². tests/test_voter.py holds the result against the
kit's LEF sizes by hand, picks the smaller of two voters given in either order, rejects a gate
that is wrong on one input vector, and fails on a kit Liberty file that is missing or garbled.

For ep_tmr_dfrbp_1 the report then reads the spacing deck's build/decks/ep_tmr_dfrbp_1.json
(``--decks-dir``), takes the least distance between sensitive nodes of two copies, and prints
the cell's sites at that spacing, the 2 sites that each 0.48 um more between neighbouring
copies costs (one a gap between copy A and copy B and between copy B and copy C), and the
least copy spacing up to which the cell still fits the goal's 96 sites. A missing or garbled
deck report, or one that measured no two copies, stops the report with exit 2. In the working
tree of the change that drew the cell it printed::

    ep_tmr_dfrbp_1: 96 sites at a least copy spacing of 9.430 um (xa.A to xb.F); each 0.480 um more between neighbouring copies costs 2 sites
      it fits 96 sites up to a least copy spacing of 9.430 um; a copy minimum above that does not fit

The cell already fills the 96 sites, so any copy minimum above 9.430 um would need a wider
floorplan. No copy minimum exists yet to judge it.
