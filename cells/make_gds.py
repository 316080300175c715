"""Writes one cell's GDS from its PCell, as one flat top cell named after the cell."""

import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import epiguard_lib  # noqa: E402
from epiguard import kit  # noqa: E402


def build(name, out):
    if name not in epiguard_lib.CELLS:
        raise SystemExit(f"error: {name} has no PCell in the epiguard library (known: {', '.join(epiguard_lib.CELLS)})")
    epiguard_lib.EpiguardLib()
    layout = pya.Layout()
    layout.dbu = kit.DBU_UM
    layout.technology_name = kit.TECHNOLOGY
    lib = pya.Library.library_by_name("epiguard", kit.TECHNOLOGY)
    variant = layout.add_pcell_variant(lib, lib.layout().pcell_id(name), {})
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(-1, True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    # The variant held the name, so create_cell added a suffix that we drop now.
    top.name = name
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    # reproducible bytes
    options.gds2_write_timestamps = False
    layout.write(out, options)
    print(f"wrote {out}")


# `klayout -zz -r cells/make_gds.py -rd cell=NAME -rd out=OUT.gds` hands its -rd values in as
# globals, and `python cells/make_gds.py NAME OUT.gds` as arguments.
if __name__ == "__main__":
    try:
        args = sys.argv[1:] if not globals().get("cell") else [cell, out]  # noqa: F821
    except NameError:
        args = sys.argv[1:]
    if len(args) != 2:
        raise SystemExit("usage: make_gds.py NAME OUT.gds")
    build(*args)
