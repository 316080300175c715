"""Per-cell size table of the epiguard library against the kit cells each cell replaces."""

import argparse
import json
import os
import sys
from decimal import Decimal
from pathlib import Path

from epiguard import gdsio, kit, lef, library, spice, voter

SITE_WIDTH_UM = Decimal(kit.SITE_WIDTH) * Decimal(str(kit.DBU_UM))
ROW_HEIGHT_UM = Decimal(kit.ROW_HEIGHT) * Decimal(str(kit.DBU_UM))


class CannotRun(Exception):
    """A missing or unreadable input: the table cannot be made."""


def _um(value):
    text = format(value.normalize(), "f")
    return "0" if text == "-0" else text


def kit_sizes(path):
    """SIZE (width, height) in um of every MACRO of a LEF file."""
    _, macros = lef.read_sizes(path, CannotRun, "kit LEF")
    return {name: (Decimal(width), Decimal(height)) for name, (width, height, _) in macros.items()
            if width is not None}


def reference_of(cell, references, sizes, kit_lef):
    """(text, area um2) of the kit cells that `cell` replaces, or (None, None)."""
    parts = references.get(cell)
    if not parts:
        return None, None
    area = Decimal(0)
    names = []
    for count, kit_cell in parts:
        if kit_cell not in sizes:
            raise CannotRun(f"kit LEF {kit_lef} has no MACRO {kit_cell} with a SIZE")
        width, height = sizes[kit_cell]
        area += count * width * height
        names.append(kit_cell if count == 1 else f"{count} x {kit_cell}")
    return " + ".join(names), area


def boundary_um(gds, cell):
    """(width, height) in um of the cell's boundary."""
    layout, top = gdsio.read_cell(gds, cell, CannotRun)
    box = gdsio.boundary(layout, top, gds, CannotRun)
    dbu = Decimal(repr(layout.dbu))
    return Decimal(box.width()) * dbu, Decimal(box.height()) * dbu


def transistor_count(schematic, cell):
    """MOS devices of the kit in the cell's .subckt, through the file's own subcircuits."""
    try:
        _, devices = spice.flat_devices(spice.read(schematic), cell)
    except spice.SpiceError as err:
        raise CannotRun(str(err)) from None
    return len(devices)


def measure(cell, gds_dir, cells_dir, references, sizes, kit_lef):
    width, height = boundary_um(os.path.join(gds_dir, f"{cell}.gds"), cell)
    transistors = transistor_count(os.path.join(cells_dir, cell, f"{cell}.spice"), cell)
    ref_name, ref_area = reference_of(cell, references, sizes, kit_lef)
    sites = width / SITE_WIDTH_UM
    area = width * height
    faults = []
    if sites != sites.to_integral_value():
        faults.append(f"{cell}: width {_um(width)} um is not a whole number of {_um(SITE_WIDTH_UM)} um sites "
                      f"({_um(sites)} sites)")
    if height != ROW_HEIGHT_UM:
        faults.append(f"{cell}: height {_um(height)} um is not the row height {_um(ROW_HEIGHT_UM)} um")
    return {
        "cell": cell,
        "width_um": width,
        "height_um": height,
        "sites": sites,
        "area_um2": area,
        "transistors": transistors,
        "reference": ref_name,
        "reference_area_um2": ref_area,
        "area_ratio": None if ref_area is None else area / ref_area,
        "faults": faults,
    }


COLUMNS = ("cell", "width um", "height um", "sites", "area um2", "transistors", "replaces", "ref area um2", "ratio")


def _cells_of(row):
    sites = row["sites"]
    sites_text = str(int(sites)) if sites == sites.to_integral_value() else f"{sites:.3f}"
    return (
        row["cell"],
        f"{row['width_um']:.3f}",
        f"{row['height_um']:.3f}",
        sites_text,
        f"{row['area_um2']:.4f}",
        str(row["transistors"]),
        row["reference"] or "none",
        "-" if row["reference_area_um2"] is None else f"{row['reference_area_um2']:.4f}",
        "-" if row["area_ratio"] is None else f"{row['area_ratio']:.3f}",
    )


def table(rows):
    lines = [COLUMNS] + [_cells_of(r) for r in rows]
    widths = [max(len(line[i]) for line in lines) for i in range(len(COLUMNS))]
    left = {0, 6}  # text columns; numbers align right

    def fmt(line):
        return "  ".join(v.ljust(w) if i in left else v.rjust(w) for i, (v, w) in enumerate(zip(line, widths))).rstrip()

    out = [fmt(COLUMNS), "  ".join("-" * w for w in widths)]
    out += [fmt(line) for line in lines[1:]]
    return "\n".join(out) + "\n"


def _json_number(value):
    return None if value is None else float(value)


def json_figures(rows, kit_lef):
    return {
        "generated_by": "epiguard.area",
        "site_width_um": float(SITE_WIDTH_UM),
        "row_height_um": float(ROW_HEIGHT_UM),
        "kit_lef": os.path.basename(kit_lef),
        "cells": {
            r["cell"]: {
                "width_um": _json_number(r["width_um"]),
                "height_um": _json_number(r["height_um"]),
                "sites": int(r["sites"]) if r["sites"] == r["sites"].to_integral_value() else float(r["sites"]),
                "area_um2": _json_number(r["area_um2"]),
                "transistors": r["transistors"],
                "reference": r["reference"],
                "reference_area_um2": _json_number(r["reference_area_um2"]),
                "area_ratio": None if r["area_ratio"] is None else round(float(r["area_ratio"]), 6),
                "faults": r["faults"],
            }
            for r in rows
        },
    }


# the triple flop's bar: three of the kit's flip-flop and the smallest kit voter
FLOP = "sg13g2_dfrbp_1"
COPIES = 3
# the locked goal of signoff/epiguard.limits.toml that the bar sets
GOAL_CELL, GOAL_UM2 = "ep_tmr_dfrbp_1", Decimal("175.99")


GOAL_SITES = 96
# copy A | voter | copy B | copy C: two gaps between neighbouring copies
COPY_GAPS = 2


def least_copy_spacing(deck_json):
    """(um, first node, second node) of the least spacing between two copies' sensitive nodes that
    the spacing deck measured, from its CELL.json."""
    path = Path(deck_json)
    if not path.is_file():
        raise CannotRun(f"the spacing deck's report {path} is missing (make decks)")
    try:
        report = json.loads(path.read_text())
        dbu = float(report["dbu_um"])
        copies = [(float(pair["distance_dbu"]) * dbu, *pair["nodes"]) for pair in report["spacing"]["pairs"]
                  if pair["kind"] == "copy"]
    except (ValueError, KeyError, TypeError) as error:
        raise CannotRun(f"the spacing deck's report {path} cannot be read: {error}") from None
    if not copies:
        raise CannotRun(f"the spacing deck's report {path} measured no two copies")
    return min(copies)


def copy_fit(width_sites, least_um, goal_sites=GOAL_SITES, gaps=COPY_GAPS):
    """The least copy spacing at which the cell still fits goal_sites, when every SITE_WIDTH_UM more
    of copy spacing costs one site in each gap between neighbouring copies; None when it is
    already wider."""
    spare = goal_sites - width_sites
    if spare < 0:
        return None
    return least_um + int(spare // gaps) * float(SITE_WIDTH_UM)


def copy_fit_lines(cell, width_sites, spacing):
    least_um, first, second = spacing
    limit = copy_fit(width_sites, least_um)
    lines = [f"{cell}: {width_sites} sites at a least copy spacing of {least_um:.3f} um ({first} to {second}); each "
             f"{SITE_WIDTH_UM} um more between neighbouring copies costs {COPY_GAPS} sites"]
    if limit is None:
        lines.append(f"  it does not fit {GOAL_SITES} sites at this spacing")
    else:
        lines.append(f"  it fits {GOAL_SITES} sites up to a least copy spacing of {limit:.3f} um; a copy minimum "
                     f"above that does not fit")
    return lines


def voter_report(kit_lib, sizes, built):
    """The lines of the kit-voter search and the bar, the search's voter and its figures, and
    the faults it finds (a bar the goal does not sit below)."""
    from characterize import verilog
    from characterize.errors import CharacteriseError
    try:
        gates = voter.kit_gates(verilog.read_library(kit_lib), sizes, verilog)
    except CharacteriseError as error:
        raise CannotRun(str(error)) from None
    except voter.VoterError as error:
        raise CannotRun(f"kit Liberty {kit_lib}: {error}") from None
    best, ties = voter.search(gates)
    if best is None:
        raise CannotRun(f"no one or two cells of {kit_lib} make a majority voter")
    if FLOP not in sizes:
        raise CannotRun(f"the kit's LEF has no SIZE for {FLOP}")
    alone, _ = voter.search(gates, ("A", "B", "C"))
    site_area = SITE_WIDTH_UM * ROW_HEIGHT_UM
    pairs = sorted({" + ".join(tie.gates) for tie in ties})
    flop = sizes[FLOP][0] * sizes[FLOP][1]
    bar = COPIES * flop + best.area
    lines = [f"smallest kit voter ({len(gates)} combinational cells of {os.path.basename(kit_lib)}, one or two "
             f"gates, each input from Q or Q_N, checked on all 8 input vectors):",
             f"  {best.text}",
             f"  {best.area:.4f} um2, {best.area / site_area:.0f} sites; {len(ties)} wirings of "
             f"{', '.join(pairs)} reach that area",
             "  from Q alone: " + (f"{alone.text}, {alone.area:.4f} um2" if alone else
                                   "no voter of one or two kit cells, so it takes three or more"),
             f"bar of {GOAL_CELL}: {COPIES} x {FLOP} ({flop:.4f} um2) + the voter = {bar:.4f} um2, "
             f"{bar / site_area:.0f} sites"]
    faults = []
    if GOAL_CELL in built:
        lines.append(f"goal {GOAL_CELL}.area_um2 at most {GOAL_UM2} um2: see its row above")
    else:
        lines.append(f"goal {GOAL_CELL}.area_um2 at most {GOAL_UM2} um2, below the bar: the cell is not built yet "
                     f"(signoff/pending)")
    if GOAL_UM2 >= bar:
        faults.append(f"the goal {GOAL_UM2} um2 of {GOAL_CELL} does not lie below the bar {bar:.4f} um2")
    figures = {"voter": best.text, "voter_area_um2": float(best.area), "voter_ties": len(ties),
               "bar_um2": float(bar), "bar_sites": float(bar / site_area)}
    return lines, best, faults, figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m epiguard.area",
        description="Size table of epiguard cells against the kit cells they replace.")
    parser.add_argument("--gds-dir", required=True, help="folder of CELL.gds files")
    parser.add_argument("--cells", nargs="+", help="cells to measure (default: the built cells of the library)")
    parser.add_argument("--cells-dir", default="cells", help="folder of CELL/CELL.spice (default: cells)")
    parser.add_argument("--library", default=str(library.LIBRARY),
                        help="the cell list that names each cell's kit reference (default: cells/library.toml)")
    parser.add_argument("--kit-lef", help="the kit's cell LEF (default: sg13g2_stdcell.lef under $PDK_ROOT)")
    parser.add_argument("--kit-lib", help="the kit's Liberty file whose functions the voter search reads "
                                          "(default: sg13g2_stdcell_typ_1p20V_25C.lib under $PDK_ROOT)")
    parser.add_argument("--decks-dir", default="build/decks",
                        help=f"folder of the spacing deck's CELL.json, for {GOAL_CELL}'s copy spacing (default: build/decks)")
    parser.add_argument("--json", metavar="FILE", help="also write the figures to FILE as JSON")
    args = parser.parse_args(argv)
    try:
        cells = library.load(args.library)
        kit_lef = args.kit_lef or str(kit.stdcell("lef", "sg13g2_stdcell.lef"))
        sizes = kit_sizes(kit_lef)
        references = {name: entry["replaces"] for name, entry in cells.items()}
        names = args.cells or [name for name, entry in cells.items() if entry["built"]]
        rows = [measure(cell, args.gds_dir, args.cells_dir, references, sizes, kit_lef) for cell in names]
        kit_lib = args.kit_lib or str(kit.stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"))
        lines, best, voter_faults, voter_figures = voter_report(kit_lib, sizes, names)
        if GOAL_CELL in names:
            row = next(r for r in rows if r["cell"] == GOAL_CELL)
            spacing = least_copy_spacing(Path(args.decks_dir) / f"{GOAL_CELL}.json")
            lines += copy_fit_lines(GOAL_CELL, row["sites"], spacing)
            voter_figures["copy_spacing_um"] = round(spacing[0], 6)
            voter_figures["copy_spacing_fits_um"] = copy_fit(row["sites"], spacing[0])
    except (CannotRun, library.LibraryError, kit.KitError) as err:
        print(f"epiguard.area: error: {err}", file=sys.stderr)
        return 2
    sys.stdout.write(table(rows))
    print("\n".join(lines))
    # a cell whose kit reference is the voter (voter = true in the cell list): the typed reference
    # must cost what the search found
    for row in rows:
        if cells.get(row["cell"], {}).get("voter") and row["reference_area_um2"] is not None \
                and row["reference_area_um2"] != best.area:
            row["faults"].append(f"{row['cell']}: its kit reference {row['reference']} ({row['reference_area_um2']:.4f} "
                                 f"um2) is not the smallest kit voter ({best.area:.4f} um2)")
    faults = [f for r in rows for f in r["faults"]] + voter_faults
    for fault in faults:
        print(f"fault: {fault}")
    if args.json:
        folder = os.path.dirname(args.json)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(args.json, "w", encoding="utf-8") as handle:
            json.dump(json_figures(rows, kit_lef) | voter_figures, handle, indent=2, sort_keys=True)
            handle.write("\n")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
