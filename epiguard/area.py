"""Per-cell size table of the epiguard library against the kit cells each cell replaces.

Reads each cell's boundary (189/4) from build/gds/CELL.gds, counts the MOS devices
(sg13_lv_nmos, sg13_lv_pmos) of the .subckt CELL in cells/CELL/CELL.spice, through any
subcircuit that file defines, and takes each kit reference's area from the SIZE of its
MACRO in the kit's sg13g2_stdcell.lef (LEF, not Liberty: the two differ for
sg13g2_a22oi_1). Prints a fixed-width table; --json writes the same figures.

    python -m epiguard.area --gds-dir build/gds --cells ep_maj3_1 [more] [--json FILE]

Exit 0 when every cell is a whole number of 0.48 um sites wide and 3.78 um high; 1 when a
cell is not (the fault is printed under the table); 2 when an input is missing or unreadable.
"""

import argparse
import json
import os
import re
import sys
from decimal import Decimal

import klayout.db as db

from epiguard import gdsio
from epiguard.lef import LefError, MOS_MODELS, flat_devices, read_spice

SITE_WIDTH_UM = Decimal("0.48")
ROW_HEIGHT_UM = Decimal("3.78")
BOUNDARY = (189, 4)
KIT_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")

# The kit cells each epiguard cell replaces, as (count, kit cell). The voter is the smallest
# majority voter of kit gates: sg13g2_nand2_1 on two Q plus sg13g2_a22oi_1 on the Q_N.
VOTER = ((1, "sg13g2_nand2_1"), (1, "sg13g2_a22oi_1"))
REFERENCES = {
    "ep_maj3_1": VOTER,
    "ep_dice_lat_1": ((1, "sg13g2_dlhq_1"),),
    "ep_tmr_dfrbp_1": ((3, "sg13g2_dfrbp_1"),) + VOTER,
    "ep_dice_dfrbp_1": ((1, "sg13g2_dfrbp_1"),),
}


class CannotRun(Exception):
    """A missing or unreadable input: the table cannot be made."""


def _um(value):
    text = format(value.normalize(), "f")
    return "0" if text == "-0" else text


def kit_sizes(path):
    """SIZE (width, height) in um of every MACRO of a LEF file."""
    if not os.path.isfile(path):
        raise CannotRun(f"kit LEF {path} does not exist")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    sizes = {}
    for match in re.finditer(r"^[ \t]*MACRO[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2), re.M)
        if size:
            sizes[match.group(1)] = (Decimal(size.group(1)), Decimal(size.group(2)))
    return sizes


def reference_of(cell, sizes, kit_lef):
    """(text, area um2) of the kit cells that `cell` replaces, or (None, None)."""
    parts = REFERENCES.get(cell)
    if parts is None:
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
    """(width, height) in um of the cell's boundary on 189/4."""
    if not os.path.isfile(gds):
        raise CannotRun(f"GDS {gds} of {cell} does not exist")
    layout, _ = gdsio.read_cell(gds, cell, CannotRun)
    index = layout.find_layer(*BOUNDARY)
    boundary = db.Region() if index is None else db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    if boundary.is_empty():
        raise CannotRun(f"GDS {gds}: {cell} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if boundary.count() != 1 or not boundary.is_box():
        raise CannotRun(f"GDS {gds}: the boundary of {cell} on {BOUNDARY[0]}/{BOUNDARY[1]} is not one rectangle")
    dbu = Decimal(repr(layout.dbu))
    box = boundary.bbox()
    return Decimal(box.width()) * dbu, Decimal(box.height()) * dbu


def transistor_count(schematic, cell):
    """Number of MOS devices of the kit (sg13_lv_nmos, sg13_lv_pmos, ...) in the cell's .subckt."""
    try:
        _, devices = flat_devices(read_spice(schematic), cell, schematic)
    except LefError as err:
        raise CannotRun(str(err)) from None
    return sum(1 for d in devices if d[0] in MOS_MODELS)


def measure(cell, gds_dir, cells_dir, sizes, kit_lef):
    width, height = boundary_um(os.path.join(gds_dir, f"{cell}.gds"), cell)
    transistors = transistor_count(os.path.join(cells_dir, cell, f"{cell}.spice"), cell)
    ref_name, ref_area = reference_of(cell, sizes, kit_lef)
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


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m epiguard.area",
        description="Size table of epiguard cells against the kit cells they replace.")
    parser.add_argument("--gds-dir", required=True, help="folder of CELL.gds files")
    parser.add_argument("--cells", required=True, nargs="+", help="cells to measure")
    parser.add_argument("--cells-dir", default="cells", help="folder of CELL/CELL.spice (default: cells)")
    parser.add_argument("--kit-lef", default=KIT_LEF, help=f"the kit's cell LEF (default: {KIT_LEF})")
    parser.add_argument("--json", metavar="FILE", help="also write the figures to FILE as JSON")
    args = parser.parse_args(argv)
    try:
        sizes = kit_sizes(args.kit_lef)
        rows = [measure(cell, args.gds_dir, args.cells_dir, sizes, args.kit_lef) for cell in args.cells]
    except CannotRun as err:
        print(f"epiguard.area: error: {err}", file=sys.stderr)
        return 2
    sys.stdout.write(table(rows))
    faults = [f for r in rows for f in r["faults"]]
    for fault in faults:
        print(f"fault: {fault}")
    if args.json:
        folder = os.path.dirname(args.json)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(args.json, "w", encoding="utf-8") as handle:
            json.dump(json_figures(rows, args.kit_lef), handle, indent=2, sort_keys=True)
            handle.write("\n")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
