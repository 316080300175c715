"""Tests of the PCells as drawn."""

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from epiguard import __main__ as deck
from pcells import tech
import epiguard_lib

BUILT = sorted(epiguard_lib.CELLS)


def build(tmp_path, name):
    out = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, f"{ROOT}/cells/make_gds.py", name, str(out)], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(out))
    return out, layout


@pytest.mark.parametrize("name", BUILT)
def test_same_source_same_bytes(tmp_path, name):
    for sub in ("a", "b"):
        (tmp_path / sub).mkdir()
    first, _ = build(tmp_path / "a", name)
    second, _ = build(tmp_path / "b", name)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("name", BUILT)
def test_no_nsd_one_flat_cell(tmp_path, name):
    _, layout = build(tmp_path, name)
    assert [c.name for c in layout.each_cell()] == [name], "one flat top cell named after the cell"
    top = layout.top_cell()
    nsd = layout.find_layer(*tech.LAYERS["nSD"])
    assert nsd is None or top.shapes(nsd).is_empty(), "nSD drawn: the kit's LVS would drop those devices"


# the PCell's own output, before make; `make decks` runs the same deck on build/gds
@pytest.mark.parametrize("name", BUILT)
def test_template_deck_passes(tmp_path, name):
    gds, _ = build(tmp_path, name)
    code = deck.main(["--path", str(gds), "--topcell", name, "--template", str(ROOT / "rules" / "sg13g2_template.toml"),
                      "--run_dir", str(tmp_path / "run")])
    assert code == 0, (tmp_path / "run" / f"{name}.txt").read_text()


@pytest.mark.parametrize("name", BUILT)
def test_every_port_labelled(tmp_path, name):
    _, layout = build(tmp_path, name)
    # the cell's own .subckt line; a hierarchical schematic defines its subcircuits first
    heads = [line.split() for line in open(f"{ROOT}/cells/{name}/{name}.spice").read().splitlines()
             if line.lower().startswith(".subckt")]
    ports = next(words[2:] for words in heads if words[1] == name)
    texts = {s.text.string for s in layout.top_cell().shapes(layout.find_layer(*tech.LAYERS["Metal1.text"])).each()}
    assert set(ports) == texts


def test_unknown_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, f"{ROOT}/cells/make_gds.py", "ep_nocell_1", str(tmp_path / "x.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no PCell" in result.stderr


def test_off_site_width_refused():
    layout = db.Layout()
    from pcells.draw import flat_cell
    _, drawer = flat_cell(layout, "t")
    with pytest.raises(ValueError, match="whole number"):
        drawer.row_frame(tech.SITE_WIDTH * 3 + tech.GRID)
    with pytest.raises(ValueError, match="grid"):
        drawer.box("Metal1", 0, 0, 101, 200)


def test_columns_pitches():
    from pcells.draw import columns
    got = columns(1000, "d0 c0 d1 c1 . c2 +135 d2")
    assert got == {"d0": 1000, "c0": 1255, "d1": 1510, "c1": 1765, "c2": 2145, "d2": 2535}
    # by hand from the kit's rules: half of Gat.a 0.13 um, Cnt.f 0.11 um and half of Cnt.a
    # 0.16 um make 0.255 um gate to contact; Gat.a 0.13 um and 0.25 um between two gates
    # without a contact make 0.38 um
    assert (tech.GATE_TO_CONT, tech.OPEN_GATE_PITCH) == (255, 380)


@pytest.mark.parametrize("plan", ["c0 c1", "d0 d1", "d0 . c0", "c0 d0 c0"])
def test_columns_bad_plan(plan):
    from pcells.draw import columns
    with pytest.raises(ValueError):
        columns(0, plan)
