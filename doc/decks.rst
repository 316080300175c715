The hardening decks
===================

The decks read a cell's GDS, its schematic and its node-group file, and say whether the cell is
hardened as drawn. The first one built is the node-pair spacing deck. The guard-ring,
common-mode, template and area decks will share its extraction and its command line.

Running a deck
--------------

The command line has the shape of the kit's run_drc.py. This is the command that ``make decks``
runs on ep_dice_lat_1::

    python -m epiguard --path build/gds/ep_dice_lat_1.gds --topcell ep_dice_lat_1 \
        --schematic cells/ep_dice_lat_1/ep_dice_lat_1.spice \
        --groups cells/ep_dice_lat_1/ep_dice_lat_1.groups.toml \
        --unjudged "rules/sg13g2_hardening.toml is not written yet" --run_dir build/decks

The spacing minima will be in rules/sg13g2_hardening.toml, which the critical-charge study has not
written yet. Once it exists, ``--rules rules/sg13g2_hardening.toml`` takes the place of
``--unjudged`` and its reason, and ``make decks`` passes it by itself.

The command writes three files into the run folder:

===============  ==============================================================================
file             contents
===============  ==============================================================================
CELL.lyrdb       a marker database; open it over the layout in KLayout's marker browser. Each
                 measured pair is one item holding the measured segment, both nodes' drain
                 diffusions and a line with the figure and the verdict, or the reason why it
                 was not judged.
CELL.json        every node with one seed point inside each of its diffusion pieces, every
                 measured pair with its distance, segment, minimum and verdict (dbu), the exit
                 status, and what was left unjudged and why
CELL.txt         the short table that the command also prints
===============  ==============================================================================

The exit status is what the kit run and ``make`` act on. It is the first of these that applies:

====  =================================================================================
exit  meaning
====  =================================================================================
2     a deck could not run, and the message says why
1     a deck found a violation (a pair closer than its minimum)
3     something was measured with no minimum to judge it
0     everything measured was judged, and nothing was found
====  =================================================================================

The order keeps a finding from hiding behind an unjudged spacing, and it keeps a script from
taking an unjudged cell for a clean one. The status is also written into CELL.json (``status``),
next to ``unjudged``, which lists each kind of measure left without a minimum, how many there are
and why. The same reasons are the notes of CELL.txt and the description of CELL.lyrdb.

A deck that cannot run never reports a pass. These all exit 2: a missing or unreadable GDS, a
top cell that is not in it, a schematic that is missing or cannot be read, a group file that does
not parse or names a node the schematic lacks, a node with no drain diffusion, a cross-reference
that leaves a schematic net or device unpaired, a rules file that is missing or does not parse,
a minimum that is not a positive number of um (or is below one database unit), and
``--unjudged`` with an empty reason.

Extraction
----------

epiguard/netlist.py runs one LayoutToNetlist pass, and every deck starts from it. Devices are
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
critical-charge study, which has not run yet, so no cell of ours is judged so far. The tests use
rules files in tests/cases/ and files they write with a minimum 1 dbu either side of a measured
spacing.

The rules file holds one table::

    [spacing]
    pair_min_um = 1.0
    copy_min_um = 1.0

Each minimum judges what it applies to, and a spacing whose minimum is missing is measured and
printed with the verdict ``report``. That happens when no rules file is given, and when the file
leaves out a minimum that the cell needs (copy_min_um for a cell with copies, say). Such a cell
exits 3, or 1 if a judged spacing fails. ``--unjudged REASON`` gives the reason that the notes
print for those spacings, and it can go with ``--rules``. The storage spacings of a reference
cell have no minimum at all, so a kit cell exits 3 as well.

Until the rules file exists, ``make decks`` runs the deck with ``--unjudged REASON`` and accepts
exit 3 from our cells. The open item stands in signoff/pending
(``epiguard_decks:spacing:minimum``). ep_dice_lat_1 prints::

    spacing deck on ep_dice_lat_1 (dice)
      kind     node             node                   um   min um  verdict
      pair     Q1               Q3                  3.860        -  report
      pair     Q2               Q4                  3.679        -  report
      pair     Q1               Q2                  1.590        -  report
      ...
      note: 6 pair spacings unjudged: rules/sg13g2_hardening.toml is not written yet
      0 findings, 6 unjudged, status 3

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

``make decks`` also runs the spacing deck on fourteen of the kit's flip-flops and latches, with
the kit's CDL as the schematic and the group files in kit/. Each file names the two feedback
nodes of every latch of its cell, and tests/test_kit_groups.py holds that each named pair does
form a feedback loop in the CDL. The spacings are reported, not judged, because these cells are
not hardened. The run accepts exit 0, 1 and 3 from each cell, and any other status (2 above all)
fails it. It also fails when a cell's CELL.json holds another status than the deck returned,
which would mean a report left over from an earlier run. ``make kit-decks`` writes the
table into doc/results.rst, and a test fails when the committed table differs from a fresh run.
