# epiguard_decks

epiguard_decks is a small radiation-tolerant standard-cell library for IHP SG13G2
(ihp-sg13g2 0.3.0), together with the hardening and QA decks that prove it, written in
Python on klayout.db. Each cell is drawn by our own KLayout PCell, characterised by our
own ngspice runs and signed off with the machine's `signoff` command. The cells abut
sg13g2_stdcell and keep its pin names, so a block designer can swap a kit cell for ours
by name. Each built cell's pins, area, leakage, delays, constraints and switching energy, beside
the kit cell it replaces, are in doc/datasheet.rst at the tt and ss corners (typ_1p20V_25C,
slow_1p08V_125C); the ff corner is not characterised yet. Measured figures, each with
the run that made it, are in doc/results.rst. The design review's findings, and what
covers each, are in doc/design_review.rst. The block ep_cfgreg8, an 8-bit triplicated
configuration register of our cells and the kit's, with a second bank of the same bits in
ep_tmr_dfrbp_1, is placed and routed in every CI run to show that the cells work in a real
block.

## Commands

| command | what it does |
|---|---|
| `make` | makes the venv `.venv` from requirements.txt if it is missing. It builds every view of the built cells into build/: gds, lef, cdl, extract, lib, verilog and the datasheet. It measures the row template again from the kit into build/rules/, runs the decks on the built cells and on the kit's flip-flops and latches, and prints the deck tables and the per-cell table (width, height, sites, area, transistors, kit reference). It runs the charge-collection model into build/seu/. Last, it builds the block |
| `make decks` | the spacing and template decks on every built cell and on fourteen kit cells, each spacing report cross-checked with gdstk (build/decks/); it accepts exit 0 and 3 on our cells, and 0, 1 and 3 on the kit's |
| `make kit-decks` | the kit run, with its table written into doc/results.rst |
| `make seu` | the critical-charge study of ep_dice_lat_1 and sg13g2_dlhq_1 at tt and ss on their extracted netlists (`python -m seu.qcrit`): build/seu/qcrit_tt.csv, qcrit_ss.csv, the step check and plots, in about 13 minutes on one core; outside `make check`, and its csv files are committed in seu/results/ (doc/seu_study.rst) |
| `make spacing` | regenerates rules/sg13g2_hardening.toml, the pair spacing minimum, into build/rules/ from the committed file's findings (about 3 minutes on two cores), for signoff's rebuilt check; `make spacing-full` searches from nothing (about 11 minutes on three cores) and `make spacing-table` gives the minimum at 10 to 100 MeV cm²/mg (doc/seu_study.rst) |
| `make collection` | the charge-collection model (`python -m seu.collection`) on the drains of ep_dice_lat_1's node Q1: its media, its closed-form check, the charge against distance at 1, 10 and 40 MeV cm²/mg, the sensitivity table, plots and a PWL example in build/seu/ (doc/seu_study.rst) |
| `python -m epiguard --path GDS --topcell CELL [--schematic SPICE --groups TOML [--rules TOML] [--unjudged REASON]] [--template TOML] --run_dir DIR` | the decks on one cell: `--groups` runs the spacing deck, `--template rules/sg13g2_template.toml` the template deck. It writes CELL.lyrdb (open it with `klayout GDS -m CELL.lyrdb`), CELL.json and CELL.txt. The exit status is the first that applies: 2 could not run, 1 a finding, 3 something measured with no minimum to judge it, 0 everything judged and clean (doc/decks.rst) |
| `python -m epiguard.measure_template --out TOML` | measures the row template over every cell of the kit's sg13g2_stdcell; rules/sg13g2_template.toml is its committed output, and `make rules` writes build/rules/sg13g2_template.toml for signoff to compare |
| `python -m characterize tfilt --netlists build/extracted --work DIR [--corner tt ss]` | the filter bench (characterize/benches/tfilt.sp, which signoff runs as [[bench]] tfilt) on ep_tfilt_1 and on the smallest filter of kit cells (characterize/benches/kit_tfilt.spice): each one's window at both resting levels and its delay, about 55 s for tt and ss on two cores (doc/results.rst) |
| `python -m characterize tmr --netlists build/extracted [--kit-netlists DIR] --work DIR` | CLK to Q of ep_tmr_dfrbp_1 against three sg13g2_dfrbp_1 and the kit voter in one run of characterize/benches/tmr_vs_kit.sp at tt, the kit cells from the kit's sg13g2_stdcell.spice or, with --kit-netlists, from their `signoff extract` netlists; about 110 s on one core (doc/results.rst) |
| `python -m characterize datasheet` | writes doc/datasheet.rst from lib/ and lef/; `make` writes build/doc/datasheet.rst from the rebuilt views |
| `make block` | places and routes ep_cfgreg8 (block/ep_cfgreg8/) with OpenROAD-flow-scripts from `$FLOW_HOME` on `nproc` cores into build/block/. It then prints each copy's band and the least gaps between copies of one bit, and the worst setup and hold slack at tt and ss of each clock, of each launching and capturing clock and of the outputs. It fails on a cell outside its copy's band or on a negative slack |
| `make block-kit` | the kit's DRC (density rules off) and LVS on the routed block, as in "Using the cells in a block" below; not part of `make check` |
| `make check` | `make`, then pytest (`tests/`), then `signoff run signoff/epiguard.toml`, and fails when either fails |
| `make release` | copies the rebuilt LEF, CDL, Liberty, Verilog and datasheet into lef/, cdl/, lib/, verilog/ and doc/ for committing |

`make check` is the test command. `make` and `make check` both make the venv and install
the pinned Python packages on a fresh machine of this kind; the machine tools below must
already be there. CI runs `.ci/run`, which makes a fresh venv, checks that every machine
tool below answers, runs `make check` and prints signoff/pending.
`signoff run` holds the committed views equal to the rebuilt ones, so a stale view
fails. The Makefile finds the kit through PDK_ROOT.

## The decks on a cell of your own

What each deck judges today:

| deck | judges | state |
|---|---|---|
| template (`--template rules/sg13g2_template.toml`) | the row template of sg13g2_stdcell: height, whole sites, the Metal1 rails with their pins and labels, NWell, pSD and Metal1 along both sides stretch by stretch, taps under the rails, every NWell piece tied to VDD and the substrate to VSS, and gates that the extraction makes no device of | judges; exit 1 on a finding |
| spacing (`--groups`, `--schematic`, `--rules rules/sg13g2_hardening.toml`) | the least distance between the drain diffusions of each node pair that the group file names, against the pair minimum (1.075 um, from the strike-position sweep of doc/seu_study.rst) | judges pairs; the copy minimum is not computed yet, so copies of a triple cell are measured and unjudged (exit 3) |
| guard-ring closure (a `[[ring]]` in the group file) | each marked device's gate and drain inside one hole of a contacted tap ring on the named net, n-tap for PMOS and p-tap for NMOS (doc/decks.rst, "The guard-ring deck") | judges; no cell of ours has a ring yet, so it runs on drawn cases only |
| common-mode (three copies sharing no net) | | not built yet |
| area (`python -m epiguard.area`, `make table`) | width, height, sites, area and transistors of each built cell beside its kit reference, the smallest kit voter by search with the triple flop's bar, and the triple flop's sites against its least copy spacing from the spacing deck (doc/decks.rst, "The area report") | judges the site grid, the row height and a typed voter reference against the search |

To run the decks on your own cell, make the venv once in the checkout (`make venv`) and run
its python from there, with PDK_ROOT pointing at the folder that holds ihp-sg13g2:

    cd epiguard_decks
    make venv
    .venv/bin/python -m epiguard --path mycell.gds --topcell mycell \
        --template rules/sg13g2_template.toml \
        --schematic mycell.spice --groups mycell.groups.toml \
        --rules rules/sg13g2_hardening.toml --run_dir build/mydecks

- `--topcell` names the cell in the GDS, and the schematic must hold a `.subckt` of the
  same name, with `.ends`; its MOS are the kit's (`sg13_lv_nmos`, `sg13_lv_pmos`) as M or X lines.
- The cell needs its boundary as one rectangle on prBoundary (189/4): the template deck
  measures everything from it and exits 2 without it.
- The group file names the cell's kind and its storage nodes, pairs and copies; its format
  is in doc/decks.rst, "Node-group files", and cells/*/*.groups.toml are examples. The
  template deck alone needs no schematic and no group file.
- The reports CELL.lyrdb, CELL.json and CELL.txt go to `--run_dir`, which is the current
  folder when it is not given (as `--help` says). A run first removes the reports of an
  earlier run on the same cell there, so a failed run leaves none behind.
- The exit status is 2 when a deck cannot run, 1 on a finding, 3 when something was measured
  that no minimum judges, and 0 when all was judged clean; doc/decks.rst gives each deck's
  rules and messages.

How long `make` takes on two cores, by stage, in the clean-clone CI run of 2026-12-23 at the
commit "Guard-ring deck: each marked device's gate and drain inside one hole ..." (doc/results.rst,
"Stages of make check"): gds 3.6 s, lef 0.4 s, cdl 0.3 s, extract 2.6 s, lib 183.5 s,
verilog 1.5 s, datasheet 2.3 s, rules 0.5 s, decks 2.5 s, table 3.1 s, collection 5.4 s,
spacing 75.3 s, block 115.5 s; then `make check` adds pytest (240.2 s) and signoff (67.2 s),
728 s in all. The decks on one cell take seconds; the characteriser, the spacing minimum and
the block are what take minutes.

## Sign-off

The project needs the machine's `signoff` command, which is its sign-off. It runs the
kit's DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arc,
specification, rebuilt-view (the release views and the template table), goal and fault
checks, and on the routed block the kit's DRC, LVS and the use of every row cell as
drawn. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending with its reason, and no release is made while that file holds
a row. The specification's part of the configuration, signoff/epiguard.limits.toml, is
locked and never edited.

## Using the cells in a block

A block takes lef/, lib/ and our GDS (build/gds/NAME.gds from `make gds`) beside the
kit's views. block/ep_cfgreg8/config.mk shows what OpenROAD-flow-scripts' ihp-sg13g2
platform needs: the netlist through SYNTH_NETLIST_FILES, our views through
ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_GDS, dont_touch
on the ep_* instances after the power grid is connected (hooks/dont_touch.tcl), taken off
the triple flops for CTS and put back after it (hooks/cts_clock_pins.tcl, clock_bands.tcl), the
three copies in bands of their own (hooks/bands.tcl, strips_release.tcl and
clock_bands.tcl), and fill cells before detailed routing (hooks/fill.tcl). The flow's 6_final.gds then holds
the kit's cells and ours.

The kit's own KLayout decks check such a block just as they check a single kit cell.
`make block-kit` runs block/kit_decks.sh, which does the following on the flow's results.

DRC runs on the block's GDS. Here `--mp` is the number of parts run side by side, and
`--density_thr` the threads of each part, which otherwise defaults to every core. The
density rules only mean something on a filled chip. The script exits 1 and prints
"KLayout DRC Check Failed" when it finds a violation.

    python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=6_final.gds \
        --topcell=blk --run_dir=drc_blk --mp=2 --density_thr=1 --no_density

LVS needs one netlist in CDL, because the kit's LVS reads X lines as subcircuit calls and
would find our cells empty. cdl/epiguard.cdl holds our cells with M device lines, as the
kit's sg13g2_stdcell.cdl holds its own. OpenROAD writes the block's X lines from the
final database:

    read_db 6_final.odb
    write_cdl -include_fillers -masters {/path/to/sg13g2_stdcell.cdl /path/to/epiguard.cdl} body.cdl

`-masters` only gives write_cdl the pin order, so the block CDL must start with both
files included, with the paths in quotes (KLayout's SPICE reader cuts an unquoted path at
the "-" in ihp-sg13g2), followed by body.cdl. Keep `-include_fillers` whenever the block
holds the kit's decaps, which are filler cells with transistors.

    .INCLUDE "/path/to/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    .INCLUDE "/path/to/epiguard_decks/cdl/epiguard.cdl"

Then run LVS in deep mode. In flat mode the cells' own pin labels merge into the block's
net names, so the deck's port check fails even where every device matches.

    python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=6_final.gds \
        --netlist=blk.cdl --topcell=blk --run_mode=deep --run_dir=lvs_blk

Note that run_lvs.py exits 0 whether or not the netlists match, and names its log after
the GDS file. Read the verdict in its summary ("Status PASS") or in lvs_blk/6_final.log
("Congratulations! Netlists match."), and open lvs_blk/6_final.lvsdb in KLayout's netlist
browser to see a mismatch. The result on ep_cfgreg8 is in doc/results.rst, and
tests/test_cdl.py runs the kit's LVS on ep_maj3_1 and on ep_dice_lat_1, each alone, in
every CI run.

## Machine tools used

| tool | for |
|---|---|
| signoff | sign-off, and `signoff extract` for the netlists that are characterised |
| KLayout (`klayout -zz`) and the klayout Python module | the PCells, GDS, the LEF writer, the decks, the kit's LVS in a test |
| ngspice, with the kit's PSP models (OSDI) | characterisation and testbenches; `PDK=ihp-sg13g2` is exported by the Makefile |
| OpenSTA (`sta`), Yosys | read the Liberty (tests and signoff) |
| Icarus Verilog (`iverilog`, `vvp`) | runs the Verilog models' timing checks and the block's testbench (tests) |
| Magic, netgen | signoff's extraction and LVS |
| OpenROAD-flow-scripts (`$FLOW_HOME`) and OpenROAD | place and route the block; OpenSTA in `openroad` times it at tt and ss; `openroad` reads our LEF (tests) |

The PyPI packages, pinned, are in requirements.txt.

## Repository

| folder | holds |
|---|---|
| cells/library.toml | every cell of the library, whether it is built, and the kit cells it replaces; the Makefile, the PCell library and the area table read the built cells from it |
| cells/NAME/ | one cell: NAME.py (the PCell), NAME.spice (schematic), NAME.v (functional model), NAME.groups.toml (node groups for the decks), README.md |
| cells/pcells/ | shared PCell parts: the row template and design rules, drawing primitives |
| characterize/ | the ngspice characteriser, the Liberty and Verilog writers |
| epiguard/ | the decks' package: the kit's layers and row (kit.py), extraction and name cross-reference (netlist.py), node groups, the spacing deck, its gdstk cross-check, the template deck and its table's generator, the guard-ring deck, the kit-voter search, the kit run, the SPICE reader, the LEF and CDL writers, the per-cell table, the bands and gaps of the block's copies, the block's slack table |
| kit/ | node-group files of the kit's flip-flops and latches, for the kit run |
| seu/ | the charge-collection model (collection.py, its parameters in collection.toml, study.py for its tables and plots), the strike bench and critical-charge study (bench.py, qcrit.py), signoff's spec bench of ep_dice_lat_1 (spec.py), the strike-position sweep that sets the pair spacing minimum (minimum.py), and results/ with the study's committed csv files |
| seu/benches/ | charge-injection testbenches: strike.inc (the strike current pulse, defined once), the quick strike bench of ep_dice_lat_1 at tt and ss (run by tests/test_seu_bench.py) and the generic DICE core |
| rules/ | sg13g2_template.toml, the row template measured from the kit's cells by `python -m epiguard.measure_template`, with each layer's stretches along the sides; sg13g2_hardening.toml, the pair spacing minimum written by `python -m seu.minimum` |
| lef/, cdl/, lib/, verilog/ | committed release views |
| block/ | ep_cfgreg8/ (netlist, SDC, flow configuration, hooks, timing script) and kit_decks.sh |
| signoff/ | epiguard.toml, the locked epiguard.limits.toml, pending |
| tests/ | pytest; tests/cases/ for inputs we write, with draw_cases.py and draw_template.py drawing the small layouts of the deck tests |
| doc/ | cells.rst (where each circuit comes from), datasheet.rst (generated), decks.rst, design_review.rst, results.rst and seu_study.rst (the charge-collection model) |

## Cells

| cell | function | state |
|---|---|---|
| ep_dice_lat_1 | transparent-high D latch with an NDICE core, in place of sg13g2_dlhq_1 | built |
| ep_maj3_1 | X = A.B + B.C + C.A, drive 1 | built |
| ep_tfilt_1 | guard-gate transient filter, X = A once A has held for its window (at least 300 ps at tt and ss), drive 1 | built; signoff's [[bench]] tfilt judges its window and delay |
| ep_tmr_dfrbp_1 | three D flip-flops with active-low reset, one clock each (CLK_A, CLK_B, CLK_C), Q and Q_N voted, drive 1, in place of three sg13g2_dfrbp_1 and a kit voter | built |
| ep_hit_lat_1, ep_gdice_lat_1, ep_maj3_2, ep_tmr_dfrbp_2, ep_dice_dfrbp_1 | the remaining latches, voter and flip-flops of the library | not built yet; each has its rows in signoff/pending |
