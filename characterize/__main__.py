"""The characteriser's command line: python -m characterize lib | verilog | bench | tfilt | tmr | datasheet."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import bench, combinational, corners, datasheet, describe, filter, flop, latch, layout, liberty, netlist, tmr_bench, verilog
from .errors import CharacteriseError


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def names(values):
    found = [name for value in values for name in value.replace(",", " ").split()]
    if not found:
        raise CharacteriseError("name at least one cell with --cells")
    return found


def lib(args):
    started = time.monotonic()
    corner = corners.read(args.limits, args.corner)
    corners.kit_root()
    cells = [describe.load(name, args.descriptions) for name in names(args.cells)]
    prepared = []
    for cell in cells:  # inputs first, then runs
        if cell.kind == "flip_flop":
            flop.roles(cell)
        if cell.kind == "latch":
            latch.roles(cell)
        found = netlist.read(Path(args.netlists) / f"{cell.name}.spice", cell)
        area = layout.area_um2(Path(args.gds) / f"{cell.name}.gds", cell.name)
        prepared.append((cell, found, area))
    work, results = Path(args.work), []
    for cell, found, area in prepared:
        builder = {"latch": latch, "flip_flop": flop}.get(cell.kind, combinational)
        result = builder.characterise(cell, found, corner, area, work, args.jobs)
        (work / cell.name / "measured.json").write_text(json.dumps(result.measured, indent=1, sort_keys=True) + "\n")
        results.append(result)
    library = args.library or f"epiguard_{corner.name}"
    liberty.write(Path(args.out), library, results, Path(args.netlists).as_posix() + "/CELL.spice")
    print(f"wrote {args.out}: {', '.join(cell.name for cell in cells)} at {corner.name} ({corner.conditions}) "
          f"in {time.monotonic() - started:.1f} s with --jobs {args.jobs}")


def write_verilog(args):
    for name in names(args.cells):
        target = verilog.write(args.lib, name, Path(args.src) / name / f"{name}.v", args.out)
        print(f"wrote {target}")


def run_bench(args):
    if args.write_deck:
        print(f"wrote {bench.write_deck(Path(args.deck), args.limits)}")
        return
    if not args.netlists or not args.work:
        raise CharacteriseError("bench needs --netlists and --work (or --write-deck)")
    print(bench.run(Path(args.deck), Path(args.netlists), Path(args.work)), end="")


def run_filter_bench(args):
    """ep_tfilt_1 against the kit-gate filter, one bench run of each at each corner."""
    lines = [f"netlist {Path(args.netlists) / 'ep_tfilt_1.spice'}; filter {filter.KIT_FILTER.name} of kit cells"]
    for name in args.corner:
        found = filter.compare(args.netlists, Path(args.work) / name, args.limits, name)
        for cell, figures in found.items():
            low, high = figures["reject_ps"]
            lines.append(f"{name} {cell}: reject_ps rests low {low:.1f}, rests high {high:.1f}; delay_ps {figures['delay_ps']:.1f}")
    (Path(args.work) / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def run_tmr_bench(args):
    """CLK to Q of ep_tmr_dfrbp_1 against three sg13g2_dfrbp_1 and the kit voter, one bench run."""
    found = tmr_bench.run(args.netlists, args.work, args.limits, args.corner, kit_netlists=args.kit_netlists)
    kit = f"the kit cells from {args.kit_netlists}" if args.kit_netlists else "the kit cells from sg13g2_stdcell.spice"
    lines = [f"netlist {Path(args.netlists) / (tmr_bench.CELL + '.spice')}, {kit}; bench {tmr_bench.DECK.name} at {args.corner}",
             *[f"{name} {value:.1f}" for name, value in found.items()]]
    (Path(args.work) / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def write_datasheet(args):
    if args.lib:
        paths, given = [Path(path) for path in args.lib], f"--lib {' '.join(args.lib)}"
    else:
        folder = Path(args.lib_dir)
        paths = sorted([*folder.glob("epiguard_*.lib"), *folder.glob("*/epiguard_*.lib")])
        if not paths:
            raise CharacteriseError(f"{folder} holds no epiguard_*.lib, nor does any folder in it")
        given = f"--lib-dir {args.lib_dir}"
    command = f"python -m characterize datasheet {given} --lef-dir {args.lef_dir} --out {args.out}"
    print(f"wrote {datasheet.write(args.out, paths, args.lef_dir, command)}")


def parser():
    top = argparse.ArgumentParser(prog="python -m characterize",
                                  description="Characterise epiguard cells with ngspice and write their Liberty and Verilog views.")
    commands = top.add_subparsers(dest="command", required=True)
    one = commands.add_parser("lib", help="characterise cells at a corner and write a whole Liberty library")
    one.add_argument("--corner", required=True, help="a [[corner]] name of the limits file")
    one.add_argument("--cells", required=True, nargs="+", help="cells to characterise, each described in cells.toml")
    one.add_argument("--netlists", required=True, help="folder of CELL.spice, from signoff extract")
    one.add_argument("--gds", required=True, help="folder of CELL.gds, for the area")
    one.add_argument("--out", required=True, help="the Liberty file to write")
    one.add_argument("--work", required=True, help="folder for the runs")
    one.add_argument("--jobs", type=int, default=cores(), help="ngspice runs side by side (default: the cores there are)")
    one.add_argument("--limits", default="signoff/epiguard.limits.toml", help="the limits file that defines the corners")
    one.add_argument("--descriptions", default=str(describe.DESCRIPTIONS), help="the cell descriptions (default: characterize/cells.toml)")
    one.add_argument("--library", help="the library's name (default epiguard_CORNER)")
    one.set_defaults(run=lib)
    two = commands.add_parser("verilog", help="write Verilog models with specify delays from a Liberty file")
    two.add_argument("--lib", required=True, help="the Liberty file whose tables give the path delays")
    two.add_argument("--cells", required=True, nargs="+", help="cells to write")
    two.add_argument("--src", required=True, help="folder of CELL/CELL.v")
    two.add_argument("--out", required=True, help="folder for CELL.v")
    two.set_defaults(run=write_verilog)
    three = commands.add_parser("bench", help="run the ep_maj3_1 against kit voter bench")
    three.add_argument("--netlists", help="folder of ep_maj3_1.spice")
    three.add_argument("--work", help="folder for the run")
    three.add_argument("--deck", default=str(bench.DECK), help="the bench deck (default: characterize/benches/maj3_vs_kit_voter.sp)")
    three.add_argument("--limits", default=str(bench.LIMITS), help="the limits file that defines the tt corner")
    three.add_argument("--write-deck", action="store_true", help="write the deck afresh, and run nothing")
    three.set_defaults(run=run_bench)
    five = commands.add_parser("tfilt", help="run the filter bench on ep_tfilt_1 and on the kit-gate filter")
    five.add_argument("--netlists", required=True, help="folder of ep_tfilt_1.spice")
    five.add_argument("--work", required=True, help="folder for the runs")
    five.add_argument("--corner", nargs="+", default=["tt"], help="[[corner]] names of the limits file (default: tt)")
    five.add_argument("--limits", default="signoff/epiguard.limits.toml", help="the limits file that defines the corners")
    five.set_defaults(run=run_filter_bench)
    six = commands.add_parser("tmr", help="run CLK to Q of ep_tmr_dfrbp_1 against three sg13g2_dfrbp_1 and the kit voter")
    six.add_argument("--netlists", required=True, help="folder of ep_tmr_dfrbp_1.spice")
    six.add_argument("--work", required=True, help="folder for the run")
    six.add_argument("--kit-netlists", help="folder of extracted sg13g2_dfrbp_1, sg13g2_nand2_1 and sg13g2_a22oi_1 "
                     "(default: the kit's sg13g2_stdcell.spice)")
    six.add_argument("--corner", default="tt", help="a [[corner]] name of the limits file (default: tt)")
    six.add_argument("--limits", default="signoff/epiguard.limits.toml", help="the limits file that defines the corners")
    six.set_defaults(run=run_tmr_bench)
    four = commands.add_parser("datasheet", help="write the datasheet of the built cells from their Liberty and LEF files")
    sources = four.add_mutually_exclusive_group()
    sources.add_argument("--lib-dir", default="lib", help="folder of epiguard_CORNER.lib or CORNER/epiguard_CORNER.lib (default: lib)")
    sources.add_argument("--lib", nargs="+", help="the Liberty files, one a corner")
    four.add_argument("--lef-dir", default="lef", help="folder of CELL.lef (default: lef)")
    four.add_argument("--out", default="doc/datasheet.rst", help="the page to write (default: doc/datasheet.rst)")
    four.set_defaults(run=write_datasheet)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if getattr(args, "jobs", 1) < 1:
        print("characterize: error: --jobs is at least 1", file=sys.stderr)
        return 1
    try:
        args.run(args)
    except CharacteriseError as error:
        print(f"characterize: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
