"""The cell's area for Liberty: the bounding box of the boundary layer (189/4, as the kit's cells
draw it) of build/gds/CELL.gds, read with klayout.db."""

from pathlib import Path

from .errors import CharacteriseError

BOUNDARY = (189, 4)


def area_um2(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the layout {path} of {name} is missing: Liberty's area is the bounding box of its boundary layer "
                                f"{BOUNDARY[0]}/{BOUNDARY[1]}, so build the layout first")
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CharacteriseError(f"cannot read the layout {path}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CharacteriseError(f"the layout {path} has no cell {name}")
    index = layout.find_layer(*BOUNDARY)
    box = cell.dbbox_per_layer(index) if index is not None else None
    if box is None or box.empty():
        raise CharacteriseError(f"the layout {path} has no boundary shape on {BOUNDARY[0]}/{BOUNDARY[1]} in {name}")
    return round(box.width() * box.height(), 6)
