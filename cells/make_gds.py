"""Writes build/gds/NAME.gds from the PCell of one cell: one flat top cell named NAME.

    klayout -zz -r cells/make_gds.py -rd cell=NAME -rd out=build/gds/NAME.gds
    python cells/make_gds.py NAME build/gds/NAME.gds      (PyPI klayout module)
"""

import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import epiguard_lib  # noqa: E402


def build(name, out):
    if name not in epiguard_lib.CELLS:
        raise SystemExit(f"error: {name} has no PCell in the epiguard library (known: {', '.join(epiguard_lib.CELLS)})")
    epiguard_lib.EpiguardLib()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    lib = pya.Library.library_by_name("epiguard", "sg13g2")
    variant = layout.add_pcell_variant(lib, lib.layout().pcell_id(name), {})
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(-1, True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    top.name = name  # the PCell variant held the name while it existed
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False  # the same source gives the same bytes
    layout.write(out, options)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        args = sys.argv[1:] if not globals().get("cell") else [cell, out]  # noqa: F821
    except NameError:
        args = sys.argv[1:]
    if len(args) != 2:
        raise SystemExit("usage: make_gds.py NAME OUT.gds")
    build(*args)
