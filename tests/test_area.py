"""Tests of epiguard.area on small GDS files and schematics made here with klayout.db."""

import json
import os
import subprocess
import sys
from decimal import Decimal

import klayout.db as db
import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, REPO)  # package under test

from epiguard import area, kit  # noqa: E402


def make_cell(root, cell, width_dbu, height_dbu=3780, devices=2, boundary=True):
    """build/gds/CELL.gds with only a boundary, and cells/CELL/CELL.spice with `devices` MOS lines."""
    gds_dir = root / "gds"
    gds_dir.mkdir(exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    if boundary:
        top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width_dbu, height_dbu))
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, -220, width_dbu, 220))
    layout.write(str(gds_dir / f"{cell}.gds"))
    spice_dir = root / "cells" / cell
    spice_dir.mkdir(parents=True, exist_ok=True)
    lines = [f"* {cell}: a test input of epiguard.area", f".subckt {cell} A Y VDD VSS"]
    for i in range(devices):
        model = "sg13_lv_nmos" if i % 2 == 0 else "sg13_lv_pmos"
        bulk = "VSS" if i % 2 == 0 else "VDD"
        lines.append(f"XM{i} Y A {bulk} {bulk} {model} w=0.64u l=0.13u ng=1 m=1")
    lines += ["C0 Y VSS 1f", f".ends {cell}", ""]
    (spice_dir / f"{cell}.spice").write_text("\n".join(lines))


def run_area(root, *cells, json_file=None, decks_dir=None):
    cmd = [sys.executable, "-m", "epiguard.area", "--gds-dir", str(root / "gds"),
           "--cells-dir", str(root / "cells"), "--cells", *cells]
    if decks_dir:
        cmd += ["--decks-dir", str(decks_dir)]
    if json_file:
        cmd += ["--json", str(json_file)]
    return subprocess.run(cmd, cwd=REPO, capture_output=True, text=True, timeout=120)


def row(stdout, cell):
    lines = [line for line in stdout.splitlines() if line.split() and line.split()[0] == cell]
    assert len(lines) == 1, stdout
    return lines[0]


def test_whole_site_cell(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480, devices=12)
    proc = run_area(tmp_path, "ep_maj3_1", json_file=tmp_path / "out" / "area.json")
    assert proc.returncode == 0, proc.stderr
    header = proc.stdout.splitlines()[0]
    assert header.split()[:3] == ["cell", "width", "um"]
    line = row(proc.stdout, "ep_maj3_1")
    # 8 sites x 0.48 um x 3.78 um; the kit voter is 1.92 x 3.78 + 2.88 x 3.78 um2 by LEF
    assert line.split() == ["ep_maj3_1", "3.840", "3.780", "8", "14.5152", "12",
                            "sg13g2_nand2_1", "+", "sg13g2_a22oi_1", "18.1440", "0.800"]
    figures = json.loads((tmp_path / "out" / "area.json").read_text())
    cell = figures["cells"]["ep_maj3_1"]
    assert figures["generated_by"] == "epiguard.area"
    assert cell["sites"] == 8
    assert cell["area_um2"] == pytest.approx(14.5152, abs=1e-9)
    assert cell["reference_area_um2"] == pytest.approx(18.144, abs=1e-9)
    assert cell["transistors"] == 12
    assert cell["faults"] == []


def test_references_from_kit_lef(tmp_path):
    make_cell(tmp_path, "ep_tmr_dfrbp_1", 96 * 480)
    make_cell(tmp_path, "ep_dice_lat_1", 20 * 480)
    make_cell(tmp_path, "ep_dice_dfrbp_1", 30 * 480)
    make_cell(tmp_path, "ep_hit_lat_1", 4 * 480)
    decks = tmp_path / "decks"
    decks.mkdir()
    deck_report(decks / "ep_tmr_dfrbp_1.json", [9430, 12210])
    proc = run_area(tmp_path, "ep_tmr_dfrbp_1", "ep_dice_lat_1", "ep_dice_dfrbp_1", "ep_hit_lat_1", decks_dir=decks)
    assert proc.returncode == 0, proc.stderr
    assert ("ep_tmr_dfrbp_1: 96 sites at a least copy spacing of 9.430 um (xa.N0 to xb.N0); each 0.480 um more "
            "between neighbouring copies costs 2 sites") in proc.stdout.splitlines(), proc.stdout
    assert "  it fits 96 sites up to a least copy spacing of 9.430 um; a copy minimum above that does not fit" in proc.stdout
    # three dfrbp_1 and the voter
    assert row(proc.stdout, "ep_tmr_dfrbp_1").split()[6:] == [
        "3", "x", "sg13g2_dfrbp_1", "+", "sg13g2_nand2_1", "+", "sg13g2_a22oi_1", "175.9968", "0.990"]
    assert row(proc.stdout, "ep_tmr_dfrbp_1").split()[4] == "174.1824"
    # 20 sites x 0.48 um x 3.78 um = 36.288 um2 against the kit LEF's 8.16 x 3.78 um = 30.8448 um2
    assert row(proc.stdout, "ep_dice_lat_1").split()[4:] == ["36.2880", "2", "sg13g2_dlhq_1", "30.8448", "1.176"]
    assert row(proc.stdout, "ep_dice_dfrbp_1").split()[-3:] == ["sg13g2_dfrbp_1", "52.6176", "1.034"]
    assert row(proc.stdout, "ep_hit_lat_1").split()[-3:] == ["none", "-", "-"]
    # order kept
    cells = [line.split()[0] for line in proc.stdout.splitlines()[2:] if line.startswith("ep_") and "sites at" not in line]
    assert cells == ["ep_tmr_dfrbp_1", "ep_dice_lat_1", "ep_dice_dfrbp_1", "ep_hit_lat_1"]


def test_one_dbu_off_the_site_grid_fails(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480 + 1)
    proc = run_area(tmp_path, "ep_maj3_1", json_file=tmp_path / "area.json")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "fault: ep_maj3_1: width 3.841 um is not a whole number of 0.48 um sites" in proc.stdout
    figures = json.loads((tmp_path / "area.json").read_text())
    assert figures["cells"]["ep_maj3_1"]["faults"]


def test_one_dbu_under_the_site_grid_fails(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480 - 1)
    proc = run_area(tmp_path, "ep_maj3_1")
    assert proc.returncode == 1
    assert "fault: ep_maj3_1: width 3.839 um" in proc.stdout


@pytest.mark.parametrize("height", [3779, 3781])
def test_height_off_the_row_fails(tmp_path, height):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480, height_dbu=height)
    proc = run_area(tmp_path, "ep_maj3_1")
    assert proc.returncode == 1
    assert "is not the row height 3.78 um" in proc.stdout


def test_fault_in_one_cell_of_two_fails(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480)
    make_cell(tmp_path, "ep_tfilt_1", 4 * 480 + 5)
    for order in (("ep_maj3_1", "ep_tfilt_1"), ("ep_tfilt_1", "ep_maj3_1")):
        proc = run_area(tmp_path, *order)
        assert proc.returncode == 1
        assert "fault: ep_tfilt_1:" in proc.stdout
        assert "fault: ep_maj3_1" not in proc.stdout


def test_missing_gds_exits_2(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480)
    proc = run_area(tmp_path, "ep_maj3_1", "ep_tmr_dfrbp_1")
    assert proc.returncode == 2
    assert "epiguard.area: error: GDS" in proc.stderr
    assert "ep_tmr_dfrbp_1.gds does not exist" in proc.stderr
    assert proc.stdout == ""


def test_missing_boundary_exits_2(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480, boundary=False)
    proc = run_area(tmp_path, "ep_maj3_1")
    assert proc.returncode == 2
    assert "has no boundary on 189/4" in proc.stderr


def test_missing_schematic_exits_2(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480)
    os.remove(tmp_path / "cells" / "ep_maj3_1" / "ep_maj3_1.spice")
    proc = run_area(tmp_path, "ep_maj3_1")
    assert proc.returncode == 2
    assert "ep_maj3_1.spice does not exist" in proc.stderr


def test_kit_lef_without_the_reference_exits_2(tmp_path):
    make_cell(tmp_path, "ep_maj3_1", 8 * 480)
    kit_lef = tmp_path / "nokit.lef"
    kit_lef.write_text("MACRO sg13g2_nand2_1\n  SIZE 1.92 BY 3.78 ;\nEND sg13g2_nand2_1\n")
    proc = subprocess.run([sys.executable, "-m", "epiguard.area", "--gds-dir", str(tmp_path / "gds"),
                           "--cells-dir", str(tmp_path / "cells"), "--kit-lef", str(kit_lef),
                           "--cells", "ep_maj3_1"], cwd=REPO, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 2
    assert "has no MACRO sg13g2_a22oi_1" in proc.stderr


def test_kit_sizes_read_the_kits_lef():
    sizes = area.kit_sizes(kit.stdcell("lef", "sg13g2_stdcell.lef"))
    assert sizes["sg13g2_nand2_1"] == (area.Decimal("1.92"), area.Decimal("3.78"))
    assert "CatenaDesignType" not in sizes  # a PROPERTYDEFINITIONS line, no macro


@pytest.mark.parametrize("voter, faulted", [(True, True), (False, False)], ids=["marked-voter", "not-a-voter"])
def test_only_a_marked_voter_must_cost_the_smallest_kit_voter(tmp_path, voter, faulted):
    """A cell whose reference is two kit cells that are no voter (a filter's) is no fault unless the
    cell list marks it voter = true; marked, the 39.92 um2 reference is not the 18.144 um2 voter."""
    make_cell(tmp_path, "ep_tfilt_1", 17 * 480, devices=14)
    listing = tmp_path / "library.toml"
    listing.write_text("[ep_tfilt_1]\nbuilt = true\n"
                       'replaces = [[1, "sg13g2_dlygate4sd3_1"], [2, "sg13g2_nand2_1"], [1, "sg13g2_o21ai_1"]]\n'
                       + ("voter = true\n" if voter else ""))
    proc = subprocess.run([sys.executable, "-m", "epiguard.area", "--gds-dir", str(tmp_path / "gds"), "--cells-dir",
                           str(tmp_path / "cells"), "--library", str(listing)], cwd=REPO, capture_output=True,
                          text=True, timeout=120)
    fault = ("fault: ep_tfilt_1: its kit reference sg13g2_dlygate4sd3_1 + 2 x sg13g2_nand2_1 + sg13g2_o21ai_1 "
             "(39.9168 um2) is not the smallest kit voter (18.1440 um2)")
    assert (fault in proc.stdout.splitlines()) == faulted, proc.stdout
    assert row(proc.stdout, "ep_tfilt_1").split()[-2:] == ["39.9168", "0.773"], proc.stdout
    assert proc.returncode == (1 if faulted else 0), proc.stdout + proc.stderr


def deck_report(path, distances_dbu):
    """A spacing deck's CELL.json holding copy measures of the given distances."""
    pairs = [{"kind": "copy", "nodes": [f"xa.N{k}", f"xb.N{k}"], "distance_dbu": d, "segment": [[0, 0], [d, 0]],
              "minimum_dbu": None, "verdict": None} for k, d in enumerate(distances_dbu)]
    path.write_text(json.dumps({"dbu_um": 0.001, "spacing": {"nodes": {}, "pairs": pairs}}))
    return path


@pytest.mark.parametrize("distances", [[2345, 4100], [4100, 2345]], ids=["least-first", "least-last"])
def test_least_copy_spacing_in_either_order(tmp_path, distances):
    least, first, second = area.least_copy_spacing(deck_report(tmp_path / "ep_tmr_dfrbp_1.json", distances))
    assert least == pytest.approx(2.345) and first.endswith(str(distances.index(2345)))


@pytest.mark.parametrize("sites, fits", [(96, 2.0), (95, 2.0), (94, 2.48), (97, None)],
                         ids=["at-the-goal", "one-spare", "two-spare", "one-past"])
def test_copy_fit_against_96_sites(sites, fits):
    """Two gaps between neighbouring copies grow one site each per 0.48 um of spacing."""
    found = area.copy_fit(Decimal(sites), 2.0)
    assert found == (None if fits is None else pytest.approx(fits))


@pytest.mark.parametrize("text", [None, "{", '{"dbu_um": 0.001, "spacing": {"pairs": []}}'],
                         ids=["missing", "garbled", "no-copies"])
def test_a_missing_or_garbled_deck_report_cannot_run(tmp_path, text):
    path = tmp_path / "ep_tmr_dfrbp_1.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(area.CannotRun):
        area.least_copy_spacing(path)
