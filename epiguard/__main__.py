"""python -m epiguard: the hardening decks on one cell; exit 0 clean, 1 findings, 2 could not run."""

import argparse
import sys
from pathlib import Path

from epiguard import groups as group_file
from epiguard import netlist, report, spacing
from epiguard.netlist import DeckError


def _rules(path):
    if path is None:
        return None
    rules = group_file.read_toml(path, "rules file")
    rules["_path"] = str(path)
    return rules


def run(args):
    if args.unjudged is not None and args.rules:
        raise DeckError("--unjudged and --rules exclude each other")
    if args.unjudged is not None and not args.unjudged.strip():
        raise DeckError("--unjudged needs the reason why no minimum applies")
    groups = group_file.load(args.groups)
    rules = _rules(args.rules)
    if not Path(args.schematic).is_file():
        raise DeckError(f"schematic {args.schematic} does not exist")
    extraction = netlist.extract(args.path, args.topcell)
    netlist.cross_reference(extraction, args.schematic)
    nets = group_file.resolve(groups, extraction)
    diffusion, measures = spacing.run(extraction, groups, nets, rules, judged=args.unjudged is None)
    notes = []
    if args.unjudged is not None:
        notes.append(f"unjudged: {args.unjudged.strip()}")
    elif rules is None:
        notes.append("no rules file: spacings are reported, not judged")
    text = report.write(args.run_dir, args.path, extraction, groups, diffusion, measures, notes)
    print(text, end="")
    return 1 if any(measure.verdict == "fail" for measure in measures) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epiguard", description="epiguard hardening decks on one cell")
    parser.add_argument("--path", required=True, help="GDS file")
    parser.add_argument("--topcell", required=True, help="cell to check")
    parser.add_argument("--schematic", required=True, help="SPICE or CDL netlist holding the cell")
    parser.add_argument("--groups", required=True, help="node-group TOML file")
    parser.add_argument("--rules", help="rules TOML with the spacing minima (rules/sg13g2_hardening.toml)")
    parser.add_argument("--unjudged", metavar="REASON",
                        help="measure node pairs and copies against no minimum, for the reason given (no rules file yet)")
    parser.add_argument("--run_dir", default=".", help="folder for CELL.lyrdb, CELL.json and CELL.txt")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except DeckError as err:
        print(f"epiguard: {args.topcell}: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
