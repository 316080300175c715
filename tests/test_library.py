"""The cells are listed once, in cells/library.toml; every other list must agree with it."""

import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from epiguard import library

import epiguard_lib

CELLS = library.load()
BUILT = library.built()
CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "original", "liberty", "logic", "arcs", "routed")


def test_signoff_lists_the_whole_library_in_order():
    config = tomllib.loads((ROOT / "signoff" / "epiguard.toml").read_text())
    assert config["library"]["cells"] == list(CELLS)


def test_pcell_library_registers_the_built_cells():
    assert epiguard_lib.CELLS == BUILT
    folders = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.py") if path.stem == path.parent.name)
    assert folders == sorted(BUILT)


def test_characteriser_describes_the_built_cells():
    described = tomllib.loads((ROOT / "characterize" / "cells.toml").read_text())
    assert sorted(described) == sorted(BUILT)


def test_pending_rows_for_unbuilt_cells_only():
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    for cell in CELLS:
        named = {row.split(":")[1] for row in rows if re.fullmatch(rf"epiguard:\w+:{cell}\*?", row)}
        assert named == (set() if cell in BUILT else set(CHECKS)), cell


def test_make_reads_the_same_list():
    done = subprocess.run([sys.executable, "-m", "epiguard.library", "--built"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.split() == BUILT


@pytest.mark.parametrize("text, message", [
    ("", "lists no cell"),
    ("[ep_maj3_1]\nreplaces = []\n", "needs built = true or false"),
    ("[ep_maj3_1]\nbuilt = 'yes'\n", "needs built = true or false"),
    ("[ep_maj3_1]\nbuilt = true\nsites = 8\n", "unknown keys sites"),
    ("[ep_maj3_1]\nbuilt = true\nreplaces = [['sg13g2_nand2_1', 1]]\n", "list of \\[count, kit cell\\]"),
    ("[ep_maj3_1\nbuilt = true\n", "cannot read"),
    ("[ep_maj3_1]\nbuilt = true\nnote = 3\n", "note is a string"),
    ("[ep_maj3_1]\nbuilt = true\nvoter = 1\n", "voter is true or false"),
    ("[ep_maj3_1]\nbuilt = true\ndirections = { X = 'OUT' }\n", "directions maps ports to INPUT, OUTPUT, INOUT"),
    ("[ep_maj3_1]\nbuilt = true\ndirections = ['X']\n", "directions maps ports"),
])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "library.toml"
    path.write_text(text)
    with pytest.raises(library.LibraryError, match=message):
        library.load(path)
    done = subprocess.run([sys.executable, "-m", "epiguard.library", "--file", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stderr.startswith("epiguard.library: error: ")


def test_missing_list_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="does not exist"):
        library.load(tmp_path / "none.toml")


def test_listed_directions_reach_the_cdl_and_the_lef():
    """The triple flop's D and Q take the list's directions in the CDL; a cell without any takes none."""
    assert library.directions("ep_tmr_dfrbp_1") == {"D": "INPUT", "Q": "OUTPUT"}
    assert library.directions("ep_maj3_1") == {}
    from epiguard import cdl
    text = cdl.cdl_text(ROOT / "cells", ["ep_tmr_dfrbp_1"])
    info = next(line for line in text.splitlines() if line.startswith("*.PININFO") and "CLK_A" in line)
    assert info.split()[1:] == ["CLK_A:I", "CLK_B:I", "CLK_C:I", "D:I", "RESET_B:I", "Q:O", "Q_N:O", "VDD:B", "VSS:B"]
