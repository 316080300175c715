"""The kit run: the spacing and template decks on the kit's flip-flops and latches, as a results table."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from epiguard import __main__ as deck
from epiguard import crosscheck
from epiguard.kit import KitError, stdcell, stdcell_revision

BEGIN = ".. kit-run begin"
END = ".. kit-run end"
RULE = "==================  ====================  ==========  ===============  =====  ========"
TEMPLATE = "rules/sg13g2_template.toml"
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1",
         "sg13g2_sdfrbp_1", "sg13g2_sdfrbp_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2", "sg13g2_dlhq_1",
         "sg13g2_dlhr_1", "sg13g2_dlhrq_1", "sg13g2_dllr_1", "sg13g2_dllrq_1")


# The kit cells are not hardened, so findings and unjudged spacings still count as a run.
ACCEPTED = (deck.CLEAN, deck.FINDINGS, deck.UNJUDGED)


class KitRunError(Exception):
    pass


def revision():
    found = stdcell_revision()
    if found is None:
        raise KitRunError(f"no revision line in {stdcell('doc', 'ReleaseNotes.txt')}")
    return found


def run_cell(cell, groups, run_dir, table=TEMPLATE):
    """Spacing and template decks and the cross-check on one kit cell: (report, cross-check rows)."""
    gds, cdl = stdcell("gds", "sg13g2_stdcell.gds"), stdcell("cdl", "sg13g2_stdcell.cdl")
    code = deck.main(["--path", str(gds), "--topcell", cell, "--schematic", str(cdl),
                      "--groups", str(groups), "--template", str(table), "--run_dir", str(run_dir)])
    if code not in ACCEPTED:
        raise KitRunError(f"the deck could not run on {cell} (exit {code})")
    path = Path(run_dir) / f"{cell}.json"
    report = json.loads(path.read_text())
    # We compare the status because a report left over from an earlier run would carry another.
    if report.get("status") != code:
        raise KitRunError(f"{path} holds status {report.get('status')}, and the deck exited {code}")
    rows = crosscheck.check(path)
    return report, rows


def _least(report, first_group, second_group):
    """Least distance in um between a node of one storage group and a node of the other."""
    dbu, storage = report["dbu_um"], report["storage"]
    found = [pair["distance_dbu"] for pair in report["spacing"]["pairs"]
             if (pair["nodes"][0] in storage[first_group] and pair["nodes"][1] in storage[second_group])
             or (pair["nodes"][0] in storage[second_group] and pair["nodes"][1] in storage[first_group])]
    if not found:
        raise KitRunError(f"{report['cell']}: no pair measured between {first_group} and {second_group}")
    return min(found) * dbu


def section(results, kit_revision, table=TEMPLATE):
    """The reStructuredText block between the markers."""
    lines = [f"{BEGIN}: written by `make kit-decks` (python -m epiguard.kitrun); the block is rewritten whole",
             "",
             "The decks on the kit's flip-flops and latches",
             "---------------------------------------------",
             "",
             "The spacing and template decks ran on the kit's own cells, from sg13g2_stdcell.gds with",
             f"sg13g2_stdcell.cdl as the schematic (sg13g2_stdcell {kit_revision}, klayout {db.__version__} from",
             "PyPI), the group files in kit/ naming each latch's two feedback nodes, and",
             f"{table}. Each spacing is the least distance in um between the drain diffusions",
             "of the named nodes. No spacing is judged, because these cells are not hardened. Two nodes on",
             "either side of one transmission gate measure 0.13 um, the gate length (net4 and net5 of the",
             "dfrbp cells). The gdstk column is the largest difference of the independent gdstk computation",
             "from the deck over every pair of the cell, in dbu. The template column counts the template",
             "deck's findings on the cell.",
             "",
             RULE,
             "cell                latch or master loop  slave loop  master to slave  gdstk  template",
             RULE]
    for cell, report, rows in results:
        difference = max((abs(row.difference) for row in rows), default=0.0)
        if "latch" in report["storage"]:
            cells = [f"{_least(report, 'latch', 'latch'):.3f}", "-", "-"]
        else:
            cells = [f"{_least(report, 'master', 'master'):.3f}",
                     f"{_least(report, 'slave', 'slave'):.3f}",
                     f"{_least(report, 'master', 'slave'):.3f}"]
        lines.append(f"{cell:18}  {cells[0]:20}  {cells[1]:10}  {cells[2]:15}  {difference:<5.1f}  "
                     f"{report['template']['findings']}")
    lines += [RULE, ""]
    broken = [f"* {cell}: {check['name']}, {check['text']}" for cell, report, _ in results
              for check in report["template"]["checks"] if check["verdict"] == "fail"]
    lines += (["The template deck's findings:", ""] + broken if broken
              else ["The template deck found nothing on these cells."])
    lines += ["", END]
    return "\n".join(lines) + "\n"


def update(doc, block):
    """Replace the marked block of `doc`, or append it when the file has none."""
    text = doc.read_text()
    if BEGIN in text:
        head, rest = text.split(BEGIN, 1)
        if END not in rest:
            raise KitRunError(f"{doc} has the kit-run begin marker and no end marker")
        tail = rest.split(END, 1)[1].lstrip("\n")
        text = head + block + ("\n" + tail if tail else "")
    else:
        text = text.rstrip("\n") + "\n\n" + block
    doc.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epiguard.kitrun")
    parser.add_argument("--kit-groups", default="kit", help="folder of the kit cells' group files")
    parser.add_argument("--run_dir", default="build/decks/kit")
    parser.add_argument("--doc", help="results page whose kit-run block is rewritten")
    parser.add_argument("--template", default=TEMPLATE, help="row template table for the template deck")
    args = parser.parse_args(argv)

    try:
        # one group file per cell
        folder = Path(args.kit_groups)
        files = {path.name.removesuffix(".groups.toml"): path for path in folder.glob("*.groups.toml")}
        if sorted(files) != sorted(CELLS):
            missing = sorted(set(CELLS) - set(files))
            extra = sorted(set(files) - set(CELLS))
            raise KitRunError(f"{folder} must hold one group file for each kit cell of the run; "
                              f"missing {missing or 'none'}, not of the run {extra or 'none'}")

        # deck and cross-check per cell
        results, disagree = [], []
        for cell in CELLS:
            report, rows = run_cell(cell, files[cell], args.run_dir, args.template)
            results.append((cell, report, rows))
            disagree += [f"{cell} {'/'.join(row.nodes)}: deck {row.deck}, gdstk {row.gdstk}"
                         for row in rows if not row.agree]
        block = section(results, revision(), args.template)
    except (KitRunError, KitError, crosscheck.CrosscheckError) as err:
        print(f"kitrun: {err}", file=sys.stderr)
        return 2

    Path(args.run_dir, "results.rst").write_text(block)
    print(block, end="")
    if args.doc:
        update(Path(args.doc), block)
    if disagree:
        print("kitrun: the gdstk cross-check differs by more than 1 dbu on:\n  " + "\n  ".join(disagree),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
