"""Tests of the characteriser, and a whole ep_maj3_1 library at tt against a separate deck."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from characterize import corners, describe, grid, layout, measure, netlist, verilog
from characterize.errors import CharacteriseError
from conftest import extracted_copy
from epiguard import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_LIB = kit.stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SCHEMATIC = ROOT / "cells" / "ep_maj3_1" / "ep_maj3_1.spice"
JOBS = str(len(os.sched_getaffinity(0)))


def characterize(*words, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "characterize", *map(str, words)], cwd=cwd, capture_output=True, text=True)


def boundary_gds(folder, width=4.8, height=3.78):
    """A layout that holds only the cell's boundary (189/4), for the area."""
    import klayout.db as db

    folder.mkdir(parents=True, exist_ok=True)
    made = db.Layout()
    made.dbu = 0.001
    made.create_cell("ep_maj3_1").shapes(made.layer(*kit.BOUNDARY)).insert(db.DBox(0, 0, width, height))
    made.write(str(folder / "ep_maj3_1.gds"))
    return folder


def netlist_folder(folder):
    return folder, extracted_copy("ep_maj3_1", folder)


# The pieces

def test_grid_is_the_kits():
    """Our index values are those of the kit's delay and power templates of its _1 cells."""
    library = parse_liberty(KIT_LIB.read_text())
    for kind, name in (("lu_table_template", grid.DELAY_TEMPLATE), ("power_lut_template", grid.POWER_TEMPLATE)):
        template = next(group for group in library.get_groups(kind) if verilog.name_of(group) == name)
        assert verilog.numbers(template["index_1"]) == list(grid.SLEWS_NS)
        assert verilog.numbers(template["index_2"]) == list(grid.LOADS_PF)
    assert float(library["slew_derate_from_library"]) == grid.SLEW_DERATE
    assert float(library["slew_lower_threshold_pct_rise"]) == grid.SLEW_LOWER_PCT
    assert float(library["slew_upper_threshold_pct_fall"]) == grid.SLEW_UPPER_PCT
    assert grid.ramp_s(0.06e-9) == pytest.approx(0.1e-9)


@pytest.mark.parametrize("values, wanted", [({"B=1 C=0": 2.0e-10, "B=0 C=1": 1.9e-10}, "B=1 C=0"),
                                            ({"B=1 C=0": 1.9e-10, "B=0 C=1": 2.0e-10}, "B=0 C=1"),
                                            ({"B=0 C=1": 2.0e-10, "B=1 C=0": 1.9e-10}, "B=0 C=1"),
                                            ({"B=0 C=1": 1.9e-10, "B=1 C=0": 2.0e-10}, "B=1 C=0"),
                                            ({"B=0 C=1": -3e-12, "B=1 C=0": -5e-12}, "B=0 C=1")])
def test_slowest_side_state(values, wanted):
    assert measure.slowest(values) == (wanted, values[wanted])


@pytest.mark.parametrize("values", [{}, {"B=1 C=0": 2e-10, "B=0 C=1": None}, {"B=1 C=0": float("nan"), "B=0 C=1": 1e-10}])
def test_slowest_needs_every_state(values):
    with pytest.raises(CharacteriseError):
        measure.slowest(values)


def test_majority_side_states():
    cell = describe.load("ep_maj3_1")
    assert [state.text for state in cell.side_states("A", "X")] == ["B=0 C=1", "B=1 C=0"]
    assert [state.text for state in cell.side_states("C", "X")] == ["A=0 B=1", "A=1 B=0"]
    assert all(cell.timing_sense(pin, "X") == "positive_unate" for pin in cell.inputs)
    assert [cell.value("X", vector) for vector in cell.vectors()] == [0, 0, 0, 1, 0, 1, 1, 1]


def test_expressions():
    assert describe.evaluate(describe.parse("!(A B) + C'"), {"A": 1, "B": 1, "C": 1}) == 0
    assert describe.evaluate(describe.parse("A ^ B"), {"A": 1, "B": 0}) == 1
    for bad in ("(A*B", "A + * B", "A B )"):
        with pytest.raises(CharacteriseError):
            describe.parse(bad)


def test_crossings_and_edges():
    time = np.linspace(0, 1e-9, 1001)
    volts = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    crossing, slew = measure.edge(time, volts, 0, 1e-9, (0, 1.2), True, (0.2, 0.5, 0.8))
    assert crossing == pytest.approx(0.45e-9) and slew == pytest.approx(0.3e-9)
    assert measure.edge(time, volts, 0, 1e-9, (0, 1.2), False, (0.2, 0.5, 0.8)) is None


def test_corners_and_kit(tmp_path):
    tt = corners.read(ROOT / "signoff" / "epiguard.limits.toml", "tt")
    assert (tt.vdd, tt.temp, tt.models, tt.conditions) == (1.2, 25, "mos_tt", "typ_1p20V_25C")
    assert corners.read(ROOT / "signoff" / "epiguard.limits.toml", "ss").conditions == "slow_1p08V_125C"
    with pytest.raises(CharacteriseError, match="no \\[\\[corner\\]\\] named 'ff'"):
        corners.read(ROOT / "signoff" / "epiguard.limits.toml", "ff")
    with pytest.raises(CharacteriseError, match="nokit"):
        corners.read(CASES / "char_nokit.limits.toml", "tt")


@pytest.mark.parametrize("text, said", [
    ("", "holds no '.subckt ep_maj3_1'"),
    (".subckt ep_maj3_1 A B C X VDD VSS\n.ends\n.subckt ep_maj3_1 A B C X VDD VSS\n.ends\n", "is defined twice"),
    (".subckt ep_maj3_1 A B C X VDD VSS\nXN0 m A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "no .ends"),
    (".subckt ep_maj3_1 A B C Y VDD VSS\nXN0 m A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "has the ports A B C Y VDD VSS"),
    (".subckt ep_maj3_1 A B C X VDD VSS\nXN0 m A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n", "is a sg13_hv_nmos"),
    (".subckt ep_maj3_1 A B C X VDD VSS\nXN0 m A VSS VSS sg13_lv_nmos w=1u l=0.13u\nC1 m VSS lots\n.ends\n", "cannot read the value"),
    (".subckt ep_maj3_1 A B C X VDD VSS\n.ends\n", "holds no transistor"),
])
def test_garbled_netlists(tmp_path, text, said):
    path = tmp_path / "ep_maj3_1.spice"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(said)):
        netlist.read(path, describe.load("ep_maj3_1"))


@pytest.mark.parametrize("line", ["Rtie0 VSS VSS 1m", "Rtie0\tVSS\tVSS\t1m", "Rtie0 VSS\tVSS 1m $ a tie", "Rtie0 VSS VSS\n+ 1m"])
def test_tiny_resistors_are_raised(tmp_path, line):
    path = tmp_path / "ep_maj3_1.spice"
    path.write_text(SCHEMATIC.read_text().replace(".ends", line + "\nRbig0 X VSS 1meg\n.ends"))
    found = netlist.read(path, describe.load("ep_maj3_1"))
    assert "Rtie0 VSS VSS 0.05\n" in found.text and found.ports == ["A", "B", "C", "X", "VDD", "VSS"]
    assert "Rbig0 X VSS 1meg\n" in found.text and "1m\n" not in found.text


def test_area_from_boundary(tmp_path):
    assert layout.area_um2(boundary_gds(tmp_path, 4.32, 3.78) / "ep_maj3_1.gds", "ep_maj3_1") == pytest.approx(16.3296)
    with pytest.raises(CharacteriseError, match="missing"):
        layout.area_um2(tmp_path / "none.gds", "ep_maj3_1")


# refusals before any run

@pytest.fixture
def inputs(tmp_path):
    netlists, _ = netlist_folder(tmp_path / "netlists")
    return {"netlists": netlists, "gds": boundary_gds(tmp_path / "gds"), "out": tmp_path / "lib" / "x.lib", "work": tmp_path / "work"}


def lib_command(inputs, corner="tt", **changes):
    given = inputs | changes
    words = ["lib", "--corner", corner, "--cells", "ep_maj3_1", "--netlists", given["netlists"], "--gds", given["gds"],
             "--out", given["out"], "--work", given["work"], "--jobs", JOBS]
    if "limits" in given:
        words += ["--limits", given["limits"]]
    return characterize(*words)


@pytest.mark.parametrize("case, said", [
    ("missing", "the netlist {netlists}/ep_maj3_1.spice of ep_maj3_1 is missing"),
    ("garbled", "is garbled: .subckt ep_maj3_1 has the ports A B C VDD VSS, and the cell has X A B C VDD VSS"),
    ("corner", "has no [[corner]] named 'ff' (it has: tt, ss)"),
    ("kit", "names the kit 'nokit'; this characteriser serves ihp-sg13g2 only"),
    ("gds", "the layout {gds}/ep_maj3_1.gds of ep_maj3_1 is missing"),
])
def test_refusals(inputs, tmp_path, case, said):
    corner, changes = "tt", {}
    if case == "missing":
        changes["netlists"] = tmp_path / "empty"
    elif case == "garbled":
        changes["netlists"] = tmp_path / "garbled"
        changes["netlists"].mkdir()
        shutil.copy(CASES / "char_garbled_ep_maj3_1.spice", changes["netlists"] / "ep_maj3_1.spice")
    elif case == "corner":
        corner = "ff"
    elif case == "kit":
        changes["limits"] = CASES / "char_nokit.limits.toml"
    elif case == "gds":
        changes["gds"] = tmp_path / "nogds"
    done = lib_command(inputs, corner, **changes)
    assert done.returncode != 0
    assert said.format(**(inputs | changes)) in done.stderr
    assert done.stderr.startswith("characterize: error: ") and "Traceback" not in done.stderr
    assert not (inputs["out"]).exists()


# A whole library at tt

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    top = tmp_path_factory.mktemp("char")
    netlists, source = netlist_folder(top / "netlists")
    given = {"netlists": netlists, "gds": boundary_gds(top / "gds"), "out": top / "lib" / "tt" / "epiguard_tt.lib", "work": top / "work"}
    done = lib_command(given)
    assert done.returncode == 0, done.stderr
    return given | {"source": source, "top": top}


def tables(library_text, related, kind):
    library = parse_liberty(library_text)
    cell = next(group for group in library.get_groups("cell") if verilog.name_of(group) == "ep_maj3_1")
    pin = next(group for group in cell.get_groups("pin") if verilog.name_of(group) == "X")
    timing = next(group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related)
    return np.array(timing.get_groups(kind)[0].get_array("values"), float)


def test_against_hand_deck(built):
    """One delay and one slew (and their falling twins) at one grid point, within 3% of a separate deck."""
    folder = built["top"] / "hand"
    folder.mkdir()
    shutil.copy(CASES / "char_maj3_point.sp", folder)
    shutil.copy(built["netlists"] / "ep_maj3_1.spice", folder)
    shutil.copy(corners.kit_root() / "libs.tech/ngspice/.spiceinit", folder)
    done = subprocess.run(["ngspice", "-b", "char_maj3_point.sp"], cwd=folder, capture_output=True, text=True,
                          env=__import__("characterize.spice", fromlist=["environment"]).environment())
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout)}
    assert len(found) == 8, done.stdout[-2000:]
    text = built["out"].read_text()
    at = (grid.SLEWS_NS.index(0.0966), grid.LOADS_PF.index(0.0234))
    for kind, name in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew"), ("cell_fall", "fall_delay"), ("fall_transition", "fall_slew")):
        stated = tables(text, "A", kind)[at] * 1e-9
        slowest = max(found[f"{name}_b1c0"], found[f"{name}_b0c1"])
        assert stated == pytest.approx(slowest, rel=0.03), f"{kind}: Liberty {stated:.4g} s, hand deck {slowest:.4g} s on {built['source']}"
    print(f"compared on {built['source']}")


def test_library_reads(built):
    text = built["out"].read_text()
    library = parse_liberty(text)
    assert verilog.name_of(library) == "epiguard_tt"
    assert float(library["nom_voltage"]) == 1.2 and float(library["nom_temperature"]) == 25
    cell = next(group for group in library.get_groups("cell") if verilog.name_of(group) == "ep_maj3_1")
    assert float(cell["area"]) == pytest.approx(4.8 * 3.78)
    assert len(cell.get_groups("leakage_power")) == 8
    pins = {verilog.name_of(group): group for group in cell.get_groups("pin")}
    assert sorted(pins) == ["A", "B", "C", "X"]
    assert all(float(pins[pin]["capacitance"]) > 0 for pin in "ABC")
    for related in "ABC":
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            values = tables(text, related, kind)
            assert values.shape == (7, 7) and (values > 0).all()
            assert (np.diff(values, axis=1) > 0).all(), f"{related} {kind} does not grow with the load"
    assert not re.search(r"(?i)\b(19|20)\d\d\b|date|elapsed", text), "the file must not depend on when it was made"


def test_opensta_reads_without_warning(built):
    if not shutil.which("sta"):
        pytest.fail("sta (OpenSTA) is not on PATH")
    script = built["top"] / "read.tcl"
    script.write_text(f"read_liberty {built['out']}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert "CELLS 1" in said, said
    assert not re.search(r"(?im)^\s*\[?(warning|error)", said), said


def test_yosys_reads(built):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {built['out']}"], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr


def test_verilog_model(built):
    out = built["top"] / "verilog"
    done = characterize("verilog", "--lib", built["out"], "--cells", "ep_maj3_1", "--src", ROOT / "cells", "--out", out)
    assert done.returncode == 0, done.stderr
    text = (out / "ep_maj3_1.v").read_text()
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text and "`endcelldefine" in text
    assert "module ep_maj3_1 (X, A, B, C);" in text and "VDD" not in text
    at = (grid.SLEWS_NS.index(0.0966), grid.LOADS_PF.index(0.0234))
    library = built["out"].read_text()
    for related in "ABC":
        match = re.search(rf"\({related} => X\) = \(([\d.]+), ([\d.]+)\);", text)
        assert match, text
        assert float(match[1]) == pytest.approx(tables(library, related, "cell_rise")[at], abs=0.0005)
        assert float(match[2]) == pytest.approx(tables(library, related, "cell_fall")[at], abs=0.0005)
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(out / "model.vvp"), str(out / "ep_maj3_1.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "notifier" not in text and "__ICARUS__" not in text, "a cell without timing checks gets no notifier"


def test_verilog_refusals(tmp_path, built):
    done = characterize("verilog", "--lib", tmp_path / "none.lib", "--cells", "ep_maj3_1", "--src", ROOT / "cells", "--out", tmp_path)
    assert done.returncode != 0 and "none.lib is missing" in done.stderr
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(built["out"].read_text()[:5000])
    done = characterize("verilog", "--lib", garbled, "--cells", "ep_maj3_1", "--src", ROOT / "cells", "--out", tmp_path)
    assert done.returncode != 0 and "cannot read the Liberty file" in done.stderr


def test_sequential_cells_are_described_and_refused(tmp_path):
    """Latches load from a description; the characteriser refuses them until their path is built."""
    path = tmp_path / "cells.toml"
    path.write_text('[ep_hit_lat_1]\nkind = "latch"\ninputs = ["D", "GATE"]\noutputs = { Q = "IQ" }\n'
                    '[[ep_hit_lat_1.state]]\nnames = ["IQ", "IQN"]\nenable = "GATE"\ndata_in = "D"\n')
    cell = describe.load("ep_hit_lat_1", path)
    assert cell.kind == "latch" and cell.states[0]["enable"] == "GATE" and cell.ports == ["Q", "D", "GATE", "VDD", "VSS"]
    from characterize import combinational
    with pytest.raises(CharacteriseError, match="builds only combinational cells"):
        combinational.characterise(cell, None, None, 0, tmp_path, 1)
    path.write_text('[ep_hit_lat_1]\nkind = "latch"\ninputs = ["D", "GATE"]\noutputs = { Q = "IQ" }\n')
    with pytest.raises(CharacteriseError, match="at least one"):
        describe.load("ep_hit_lat_1", path)


def test_ngspice_errors_fail(tmp_path):
    from characterize import spice
    folder = spice.prepare(tmp_path / "run")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        spice.run(folder, "broken.sp", ["* a deck that names no such subcircuit", "x1 a b nosuchcell", ".control", "op", "quit", ".endc"])
