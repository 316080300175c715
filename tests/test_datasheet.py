"""The datasheet writer: its figures against the Liberty text read a second way, and inputs it must refuse."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from characterize import datasheet
from characterize.errors import CharacteriseError
from epiguard import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBS = [ROOT / "lib" / f"epiguard_{corner}.lib" for corner in ("tt", "ss")]
KIT_TT = kit.stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def characterize(*words):
    return subprocess.run([sys.executable, "-m", "characterize", *map(str, words)], cwd=ROOT, capture_output=True, text=True)


def write(folder, libs=LIBS, lef_dir=ROOT / "lef"):
    done = characterize("datasheet", "--lib", *libs, "--lef-dir", lef_dir, "--out", folder / "datasheet.rst")
    return done, (folder / "datasheet.rst")


@pytest.fixture(scope="module")
def page(tmp_path_factory):
    done, out = write(tmp_path_factory.mktemp("datasheet"))
    assert done.returncode == 0, done.stderr
    return out.read_text()


def entry(text, cell, pin, related, kind, table, column):
    """values[0][column] of one table, found in the Liberty text with regular expressions alone."""
    block = re.search(rf"(?s)\bcell \(\"?{cell}\"?\) {{(.*?)\n  }}", text)
    assert block, cell
    pin_block = re.search(rf"(?s)\bpin \(\"?{pin}\"?\) {{(.*?)\n    }}", block[1])
    assert pin_block, pin
    for timing in re.findall(r"(?s)timing \(\) {(.*?)\n      }", pin_block[1]):
        if f'related_pin : "{related}";' in timing and f"timing_type : {kind};" in timing and "when :" not in timing:
            values = re.search(rf"(?s){table} \(\w+\) {{.*?values \(\s*\\?\s*\"([^\"]+)\"", timing)
            return float(values[1].split(",")[column]) * 1000
    raise AssertionError(f"{cell} {pin} has no {kind} arc from {related}")


def row(page, cell, title_start, label):
    """The cells of one row of one of the page's tables, after the label."""
    table = re.search(rf"(?s)\.\. list-table:: {cell} {title_start}.*?\n\n(.*?)(?:\n\n|\Z)", page)
    assert table, f"{cell} {title_start}"
    rows = re.split(r"\n   \* - ", "\n" + table[1])
    found = [re.findall(r"(?m)^\s*-?\s*(.+)$", one) for one in rows if one.startswith(label)]
    assert len(found) == 1, f"{label} in {cell} {title_start}"
    return [cell.removeprefix("- ").strip() for cell in found[0][1:]]


def test_figures_are_the_table_entries(page):
    """At 18.6 ps and 23.4 fF a delay is values[0][1] of its table and a constraint values[0][0]; ours at tt and ss, the kit's at tt."""
    ours = {corner: path.read_text() for corner, path in zip(("tt", "ss"), LIBS)}
    kit_text = KIT_TT.read_text()
    cells = row(page, "ep_dice_lat_1", "timing", "D to Q, rise / fall")
    rise_tt, rise_kit, rise_ss = (float(cells[at].split(" / ")[0]) for at in (0, 1, 2))
    assert rise_tt == pytest.approx(entry(ours["tt"], "ep_dice_lat_1", "Q", "D", "combinational", "cell_rise", 1), abs=0.05)
    assert rise_ss == pytest.approx(entry(ours["ss"], "ep_dice_lat_1", "Q", "D", "combinational", "cell_rise", 1), abs=0.05)
    assert rise_kit == pytest.approx(entry(kit_text, "sg13g2_dlhq_1", "Q", "D", "combinational", "cell_rise", 1), abs=0.05)
    cells = row(page, "ep_dice_lat_1", "timing", "hold of D to GATE falling, rise / fall")
    fall_tt = float(cells[0].split(" / ")[1])
    assert fall_tt == pytest.approx(entry(ours["tt"], "ep_dice_lat_1", "D", "GATE", "hold_falling", "fall_constraint", 0), abs=0.05)
    assert fall_tt < 0, "a hold that the page turned positive"
    cells = row(page, "ep_dice_lat_1", "timing", "setup of D to GATE falling, rise / fall")
    assert float(cells[1].split(" / ")[0]) == pytest.approx(
        entry(kit_text, "sg13g2_dlhq_1", "D", "GATE", "setup_falling", "rise_constraint", 0), abs=0.05)


def test_flop_rows_are_the_table_entries(page):
    """The triple flop: a clock arc, the one-sided clear and preset arcs, and recovery, each at its
    entry of the tt Liberty; and the sentence that its three ff groups give."""
    ours = LIBS[0].read_text()
    cells = row(page, "ep_tmr_dfrbp_1", "timing", "CLK_B rising to Q, rise / fall")
    assert float(cells[0].split(" / ")[1]) == pytest.approx(entry(ours, "ep_tmr_dfrbp_1", "Q", "CLK_B", "rising_edge", "cell_fall", 1), abs=0.05)
    cells = row(page, "ep_tmr_dfrbp_1", "timing", "RESET_B clear to Q, fall")
    assert " / " not in cells[0]
    assert float(cells[0]) == pytest.approx(entry(ours, "ep_tmr_dfrbp_1", "Q", "RESET_B", "clear", "cell_fall", 1), abs=0.05)
    cells = row(page, "ep_tmr_dfrbp_1", "timing", "RESET_B preset to Q_N, rise")
    assert float(cells[0]) == pytest.approx(entry(ours, "ep_tmr_dfrbp_1", "Q_N", "RESET_B", "preset", "cell_rise", 1), abs=0.05)
    cells = row(page, "ep_tmr_dfrbp_1", "timing", "recovery of RESET_B rising to CLK_C rising")
    assert float(cells[0]) == pytest.approx(entry(ours, "ep_tmr_dfrbp_1", "RESET_B", "CLK_C", "recovery_rising", "rise_constraint", 0), abs=0.05)
    words = " ".join(page.split())
    assert ("Positive-edge D flip-flop: three states (IQA on CLK_A, IQB on CLK_B and IQC on CLK_C) take D at their "
            "clock's rising edge, and RESET_B low clears them all.") in words


def power_entry(text, cell, pin, related, table, column):
    """values[0][column] of an internal_power table without a when, in fJ (pJ in the files), by regular expressions."""
    block = re.search(rf"(?s)\bcell \(\"?{cell}\"?\) {{(.*?)\n  }}", text)
    pin_block = re.search(rf"(?s)\bpin \(\"?{pin}\"?\) {{(.*?)\n    }}", block[1])
    for power in re.findall(r"(?s)internal_power \(\) {(.*?)\n      }", pin_block[1]):
        if f'related_pin : "{related}";' in power and "when :" not in power:
            values = re.search(rf"(?s){table} \(\w+\) {{.*?values \(\s*\\?\s*\"([^\"]+)\"", power)
            return float(values[1].split(",")[column]) * 1000
    raise AssertionError(f"{cell} {pin} has no internal_power from {related}")


def test_energies_are_the_table_entries(page):
    """At 18.6 ps and 23.4 fF an energy is values[0][1] of its rise_power or fall_power table."""
    ours = {corner: path.read_text() for corner, path in zip(("tt", "ss"), LIBS)}
    cells = row(page, "ep_dice_lat_1", "switching energy", "GATE to Q, rise / fall")
    assert float(cells[0].split(" / ")[0]) == pytest.approx(power_entry(ours["tt"], "ep_dice_lat_1", "Q", "GATE", "rise_power", 1), abs=0.005)
    assert float(cells[1].split(" / ")[1]) == pytest.approx(power_entry(KIT_TT.read_text(), "sg13g2_dlhq_1", "Q", "GATE", "fall_power", 1), abs=0.005)
    assert float(cells[2].split(" / ")[1]) == pytest.approx(power_entry(ours["ss"], "ep_dice_lat_1", "Q", "GATE", "fall_power", 1), abs=0.005)
    cells = row(page, "ep_maj3_1", "switching energy", "C to X, rise / fall")
    assert float(cells[0].split(" / ")[1]) == pytest.approx(power_entry(ours["tt"], "ep_maj3_1", "X", "C", "fall_power", 1), abs=0.005)


def test_energy_against_a_second_simulation(tmp_path):
    """ep_maj3_1's A to X energy, both edges at tt, against an own ngspice deck: the supply's charge
    for one edge times 1.2 V, less the load's C·V² on the rising edge, the larger of the two side states."""
    netlist = ROOT / "build" / "extracted" / "ep_maj3_1.spice"
    if not netlist.is_file():
        pytest.fail("build/extracted/ep_maj3_1.spice is missing: run `make extract` before pytest")
    from characterize import corners, spice
    shutil.copy(CASES / "char_maj3_energy.sp", tmp_path)
    shutil.copy(netlist, tmp_path)
    shutil.copy(corners.kit_root() / "libs.tech/ngspice/.spiceinit", tmp_path)
    done = subprocess.run(["ngspice", "-b", "char_maj3_energy.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=spice.environment())
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(q_\w+)\s+=\s+(\S+)", done.stdout)}
    assert len(found) == 8, done.stdout[-2000:] + done.stderr[-2000:]
    vdd, load = 1.2, 23.4e-15
    deck = {}
    for edge in ("rise", "fall"):
        # ngspice's branch current of a source that delivers is negative
        energies = [-(found[f"q_{edge}_{state}"] - found[f"q_rest_{edge}_{state}"]) * vdd for state in ("b1c0", "b0c1")]
        deck[edge] = (max(energies) - (load * vdd ** 2 if edge == "rise" else 0.0)) * 1e15
    stated = datasheet.figures(datasheet.read(LIBS[0]), "ep_maj3_1").energies["A to X"]
    print(f"A to X energy, rise / fall: Liberty {stated[0]:.3f} / {stated[1]:.3f} fJ, "
          f"own deck {deck['rise']:.3f} / {deck['fall']:.3f} fJ")
    assert stated[0] == pytest.approx(deck["rise"], rel=0.05)
    assert stated[1] == pytest.approx(deck["fall"], rel=0.05)


def test_sites_and_area_by_hand(page):
    """ep_maj3_1 against the sum of its two kit cells, each from the kit's LEF SIZE."""
    lef = kit.stdcell("lef", "sg13g2_stdcell.lef").read_text()
    sizes = {name: [float(word) for word in re.search(rf"(?s)MACRO {name}\b.*?SIZE ([\d.]+) BY ([\d.]+)", lef).groups()]
             for name in ("sg13g2_nand2_1", "sg13g2_a22oi_1")}
    cells = row(page, "ep_maj3_1", "size", "area")
    assert float(cells[1]) == pytest.approx(sum(width * height for width, height in sizes.values()), abs=0.005)
    assert row(page, "ep_maj3_1", "size", "sites")[1] == str(round(sum(width for width, _ in sizes.values()) / 0.48))
    assert row(page, "ep_maj3_1", "size", "sites")[0] == "8"


def test_page_states_corners_and_generator(page):
    words = " ".join(page.split())
    assert page.startswith(".. Generated by characterize/datasheet.py with `python -m characterize datasheet --lib ")
    assert "Two corners are characterised, tt (typ_1p20V_25C) and ss (slow_1p08V_125C)." in words
    assert "The fast corner ff is not characterised yet." in words
    assert "so no figure is interpolated" in words
    assert ("That kit voter (18.14 um²) takes every input in both polarities, Q and Q_N of the flip-flops" in words)
    assert ("From true inputs alone, as ep_maj3_1 takes them, the smallest voter of one or two kit cells that "
            "the area report's search finds is sg13g2_xnor2_1 steering sg13g2_mux2_1, 32.66 um²") in words


def test_the_triple_flop_clock_arcs_name_their_condition(page, tmp_path):
    words = " ".join(page.split())
    sentence = ("The clock arcs of ep_tmr_dfrbp_1 are measured with the three clocks rising together. When they "
                "rise apart, Q follows the second clock and comes later than these figures.")
    assert sentence in words
    # without the triple flop among the built cells the sentence goes
    listed = tmp_path / "library.toml"
    text = (ROOT / "cells" / "library.toml").read_text()
    changed = re.sub(r'(?s)(\[ep_tmr_dfrbp_1\].*?built\s*=\s*)true', r"\1false", text, count=1)
    assert changed != text
    listed.write_text(changed)
    datasheet.write(tmp_path / "page.rst", LIBS, ROOT / "lef", "a test", listed)
    assert "clock arcs" not in (tmp_path / "page.rst").read_text()


def test_point_between_entries_is_said(tmp_path):
    """A delay index without 0.0186 makes the page say the figure is interpolated, and gives the straight-line value."""
    text = LIBS[0].read_text()
    moved = text.replace('index_1 ("0.0186, 0.0966, 0.174,', 'index_1 ("0.0146, 0.0966, 0.174,')
    assert moved != text
    case = tmp_path / "epiguard_tt.lib"
    case.write_text(moved)
    done, out = write(tmp_path, [case, LIBS[1]])
    assert done.returncode == 0, done.stderr
    page = out.read_text()
    assert "the figure is interpolated" in " ".join(page.split())
    first = entry(moved, "ep_maj3_1", "X", "A", "combinational", "cell_rise", 1)
    block = re.search(r'(?s)cell \(ep_maj3_1\).*?related_pin : "A";.*?cell_rise \(\w+\) {.*?values \(\s*\\?\s*"([^"]+)",\s*\\?\s*"([^"]+)"', moved)
    second = float(block[2].split(",")[1]) * 1000
    share = (0.0186 - 0.0146) / (0.0966 - 0.0146)
    assert float(row(page, "ep_maj3_1", "timing", "A to X")[0].split(" / ")[0]) == pytest.approx(first + share * (second - first), abs=0.05)


@pytest.mark.parametrize("damage", ["no lef", "garbled lib", "cut lib", "point outside", "two tt", "no energy",
                                    "voltage unit"])
def test_bad_inputs_fail(tmp_path, damage):
    libs, lef_dir = list(LIBS), ROOT / "lef"
    if damage == "no lef":
        lef_dir = tmp_path / "lef"
        lef_dir.mkdir()
        (lef_dir / "ep_maj3_1.lef").write_text((ROOT / "lef" / "ep_maj3_1.lef").read_text())
        expected = "ep_dice_lat_1.lef is missing"
    elif damage == "garbled lib":
        libs[0] = tmp_path / "epiguard_tt.lib"
        libs[0].write_text(LIBS[0].read_text().replace("cell_rise (", "cell_rise {", 1))
        expected = ""
    elif damage == "cut lib":
        libs[0] = tmp_path / "epiguard_tt.lib"
        libs[0].write_text(LIBS[0].read_text()[:20000])
        expected = ""
    elif damage == "point outside":
        libs[0] = tmp_path / "epiguard_tt.lib"
        libs[0].write_text(LIBS[0].read_text().replace('index_1 ("0.0186, 0.0966, 0.174,', 'index_1 ("0.0266, 0.0966, 0.174,'))
        expected = "does not hold 0.0186"
    elif damage == "no energy":
        libs[0] = tmp_path / "epiguard_tt.lib"
        text = LIBS[0].read_text()
        moved = text.replace('internal_power () {\n        related_pin : "D";', 'internal_power () {\n        related_pin : "E";')
        assert moved != text
        libs[0].write_text(moved)
        expected = "has the arc D to Q but no internal_power for it"
    elif damage == "voltage unit":
        libs[0] = tmp_path / "epiguard_tt.lib"
        libs[0].write_text(LIBS[0].read_text().replace('voltage_unit : "1V";', 'voltage_unit : "1kV";'))
        expected = "voltage_unit \"1kV\" is not one of mv, v"
    else:
        libs = [LIBS[0], LIBS[0]]
        expected = "are both corner tt"
    done, out = write(tmp_path, libs, lef_dir)
    assert done.returncode != 0 and expected in done.stderr, done.stderr
    assert not out.exists()


def test_cell_without_kit_reference_fails(tmp_path):
    listed = tmp_path / "library.toml"
    listed.write_text((ROOT / "cells" / "library.toml").read_text())
    text = listed.read_text()
    changed = re.sub(r'(?m)^(replaces\s*=\s*).*$', r"\1[]", text, count=1)
    assert changed != text
    listed.write_text(changed)
    with pytest.raises(CharacteriseError, match="names no kit cell that it replaces"):
        datasheet.write(tmp_path / "page.rst", LIBS, ROOT / "lef", "a test", listed)
