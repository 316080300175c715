"""Reads one cell of a GDS for the decks and view writers, failing with a clear message."""

import os

import klayout.db as db


def read_cell(gds, cell_name, error):
    """(layout, cell) of cell_name in gds; raises `error` (an exception class) with a
    message for a missing or unreadable file or a missing cell."""
    if not os.path.isfile(gds):
        raise error(f"GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise error(f"cannot read GDS {gds}: {err}") from None
    if not layout.has_cell(cell_name):
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise error(f"GDS {gds} has no cell {cell_name} (top cells: {tops})")
    return layout, layout.cell(cell_name)
