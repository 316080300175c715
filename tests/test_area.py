"""Tests of epiguard.area on small GDS files and schematics made here with klayout.db."""

import json
import os
import subprocess
import sys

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


def run_area(root, *cells, json_file=None):
    cmd = [sys.executable, "-m", "epiguard.area", "--gds-dir", str(root / "gds"),
           "--cells-dir", str(root / "cells"), "--cells", *cells]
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
    proc = run_area(tmp_path, "ep_tmr_dfrbp_1", "ep_dice_lat_1", "ep_dice_dfrbp_1", "ep_hit_lat_1")
    assert proc.returncode == 0, proc.stderr
    # three dfrbp_1 and the voter
    assert row(proc.stdout, "ep_tmr_dfrbp_1").split()[6:] == [
        "3", "x", "sg13g2_dfrbp_1", "+", "sg13g2_nand2_1", "+", "sg13g2_a22oi_1", "175.9968", "0.990"]
    assert row(proc.stdout, "ep_tmr_dfrbp_1").split()[4] == "174.1824"
    # 20 sites x 0.48 um x 3.78 um = 36.288 um2 against the kit LEF's 8.16 x 3.78 um = 30.8448 um2
    assert row(proc.stdout, "ep_dice_lat_1").split()[4:] == ["36.2880", "2", "sg13g2_dlhq_1", "30.8448", "1.176"]
    assert row(proc.stdout, "ep_dice_dfrbp_1").split()[-3:] == ["sg13g2_dfrbp_1", "52.6176", "1.034"]
    assert row(proc.stdout, "ep_hit_lat_1").split()[-3:] == ["none", "-", "-"]
    # order kept
    cells = [line.split()[0] for line in proc.stdout.splitlines()[2:] if line.startswith("ep_")]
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
