"""pytest set-up: the repository's root and cells/ are importable."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "cells"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))


def extracted_copy(cell, folder):
    """A folder holding build/extracted/CELL.spice, which `make extract` writes; the path copied."""
    source = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not source.is_file():
        pytest.fail(f"{source.relative_to(ROOT)} is missing: the characteriser is tested on the extracted netlist, "
                    f"so run `make extract` (or `make`) before pytest")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / f"{cell}.spice")
    return source
