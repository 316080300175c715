"""The cell's area for Liberty: its boundary in build/gds/CELL.gds."""

from pathlib import Path

from epiguard import gdsio

from .errors import CharacteriseError


def area_um2(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the layout {path} of {name} is missing: Liberty's area is its boundary, so build the layout first")
    layout, cell = gdsio.read_cell(path, name, CharacteriseError)
    box = gdsio.boundary(layout, cell, path, CharacteriseError)
    return round(box.width() * box.height() * layout.dbu * layout.dbu, 6)
