"""IHP SG13G2 as our cells and tools use it: layers, the row template and where the kit lies."""

import os
import re
from pathlib import Path

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"

# layers, as sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
# metals and the vias between them
METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67))
VIAS = (("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66))
DRAWING, PIN, TEXT = 0, 2, 25
BOUNDARY = LAYERS["prBoundary"]

# row template, dbu
DBU_UM = 0.001
GRID = 5
SITE = "CoreSite"
SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_WIDTH = 440

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RAILS = {"VDD": "POWER", "VSS": "GROUND"}


class KitError(Exception):
    """The kit is not where PDK_ROOT says."""


def root():
    """$PDK_ROOT/ihp-sg13g2."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError(f"PDK_ROOT is not set: point it at the folder that holds {NAME}")
    folder = Path(base) / NAME
    if not folder.is_dir():
        raise KitError(f"{folder} does not exist: PDK_ROOT must be the folder that holds {NAME}")
    return folder


def stdcell(*parts):
    """A file of the kit's sg13g2_stdcell library, such as stdcell("lef", "sg13g2_stdcell.lef")."""
    return root().joinpath("libs.ref", "sg13g2_stdcell", *parts)


def stdcell_revision():
    """sg13g2_stdcell's revision from its release notes, or None when they hold none."""
    notes = stdcell("doc", "ReleaseNotes.txt")
    found = re.search(r"Revision\s*:\s*(\S+)", notes.read_text()) if notes.is_file() else None
    return found.group(1) if found else None
