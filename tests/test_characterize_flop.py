"""Tests of the flip-flop characteriser, and the built tt library's ep_tmr_dfrbp_1 against separate decks."""

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from characterize import describe, flop, grid, netlist, spice, verilog
from characterize.errors import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CLOCKS = ("CLK_A", "CLK_B", "CLK_C")


def characterize(*words):
    return subprocess.run([sys.executable, "-m", "characterize", *map(str, words)], cwd=ROOT, capture_output=True, text=True)


def run_ngspice(folder, deck):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=spice.environment())
    return done.stdout + done.stderr


# the pieces

def test_flop_roles():
    cell = describe.load("ep_tmr_dfrbp_1")
    assert flop.roles(cell) == flop.Roles(CLOCKS, "D", "RESET_B", (("Q", 1), ("Q_N", 0)))


def test_garbled_netlist_is_refused():
    with pytest.raises(CharacteriseError, match=r"is garbled: xb in ep_tmr_dfrbp_1 has 5 nodes and ep_tmr_dfrbp_1_copy has 6 ports"):
        netlist.read(CASES / "char_garbled_ep_tmr_dfrbp_1.spice", describe.load("ep_tmr_dfrbp_1"))


def test_flop_without_clocked_on_is_refused(tmp_path):
    descriptions = tmp_path / "cells.toml"
    descriptions.write_text('[ep_tmr_dfrbp_1]\nkind = "flip_flop"\ninputs = ["CLK", "D", "RESET_B"]\noutputs = { Q = "IQ" }\n'
                            '[[ep_tmr_dfrbp_1.state]]\nnames = ["IQ", "IQN"]\nnext_state = "D"\nclear = "!RESET_B"\n')
    with pytest.raises(CharacteriseError, match=r"the ff state \['IQ', 'IQN'\] has no clocked_on"):
        flop.roles(describe.load("ep_tmr_dfrbp_1", descriptions))


def test_clocks_that_may_differ_are_refused():
    cell = describe.load("ep_tmr_dfrbp_1")
    with pytest.raises(CharacteriseError, match="must allow exactly the vectors"):
        flop.roles(dataclasses.replace(cell, legal="!(CLK_A ^ CLK_B)"))


@pytest.mark.parametrize("first, second", [(40e-12, 55e-12), (55e-12, 40e-12)])
def test_worst_case_is_the_largest(first, second):
    assert flop.worst({0: first, 1: second}) == (1 if second > first else 0, 55e-12)


def test_every_edge_that_moves_q_has_a_copy_per_load():
    roles = flop.roles(describe.load("ep_tmr_dfrbp_1"))
    found = flop.edges(roles)
    moving = {(edge.mover, edge.rising, edge.text(roles)) for edge in found if edge.load >= 0}
    assert moving == {("clock", True, "D=1 RESET_B=1 Q=0"), ("clock", True, "D=0 RESET_B=1 Q=1"),
                      ("RESET_B", False, "clocks=0 D=1 Q=1"), ("RESET_B", False, "clocks=1 D=1 Q=1")}
    assert sum(edge.load >= 0 for edge in found) == len(moving) * len(grid.LOADS_PF)


def test_plan_puts_each_search_after_what_its_guess_reads():
    plan = flop.searches()
    assert len(plan) == 4 * (4 * 2 + 2) and len(set(plan)) == len(plan)
    for at, search in enumerate(plan):
        assert all(other in plan[:at] for other in flop.needs(search)), search


# the tt library that `make lib` built, on the extracted netlist

BUILT_LIB = ROOT / "build" / "lib" / "tt" / "epiguard_tt.lib"
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The library and netlist that `make lib` made (make test builds them first): the tests judge
    the figures that the library ships, not a second characterisation."""
    missing = [str(path) for path in (BUILT_LIB, EXTRACTED / "ep_tmr_dfrbp_1.spice") if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; make lib builds them")
    return {"netlists": EXTRACTED, "out": BUILT_LIB, "top": tmp_path_factory.mktemp("flop")}


def pins_of(text):
    library = parse_liberty(text)
    cell = next(group for group in library.get_groups("cell") if verilog.name_of(group) == "ep_tmr_dfrbp_1")
    return cell, {verilog.name_of(group): group for group in cell.get_groups("pin")}


def timing(pin, related, kind):
    return next(group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related
                and str(group["timing_type"]) == kind)


def values(group, kind):
    return np.array(group.get_groups(kind)[0].get_array("values"), float)


def test_flop_library_reads(built):
    text = built["out"].read_text()
    cell, pins = pins_of(text)
    assert float(cell["area"]) == pytest.approx(96 * 0.48 * 3.78, rel=1e-5)
    states = {tuple(group.args): group for group in cell.get_groups("ff")}
    assert len(states) == 3
    for clock, names in zip(CLOCKS, ("IQA", "IQB", "IQC")):
        group = next(group for key, group in states.items() if names in str(key))
        assert str(group["clocked_on"]).strip('"') == clock and str(group["next_state"]).strip('"') == "D"
        assert str(group["clear"]).strip('"') == "!RESET_B"
        assert str(pins[clock]["clock"]) == "true" and float(pins[clock]["capacitance"]) > 0
    assert str(pins["Q"]["function"]).strip('"') == "(IQA*IQB)+(IQB*IQC)+(IQC*IQA)"
    tables = {clock: values(timing(pins["Q"], clock, "rising_edge"), "cell_rise") for clock in CLOCKS}
    assert all(table.shape == (7, 7) and (table > 0).all() for table in tables.values())
    assert all((table == tables["CLK_A"]).all() for table in tables.values())
    assert values(timing(pins["Q"], "RESET_B", "clear"), "cell_fall").shape == (7, 7)
    for pin, kinds in (("D", ("setup_rising", "hold_rising")), ("RESET_B", ("recovery_rising", "removal_rising"))):
        for clock in CLOCKS:
            for kind in kinds:
                assert values(timing(pins[pin], clock, kind), "rise_constraint").shape == (2, 2)
    assert len(cell.get_groups("leakage_power")) == 12
    for tool in ("sta", "yosys"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} must be on PATH")
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {built['out']}"], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr
    script = built["top"] / "read.tcl"
    script.write_text(f"read_liberty {built['out']}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = done.stdout + done.stderr
    cells = len(re.findall(r"(?m)^\s*cell \(", text))
    assert done.returncode == 0 and f"CELLS {cells}" in said and not re.search(r"(?im)^\s*\[?(warning|error)", said), said


def test_clock_to_q_against_hand_deck(built):
    """Clocks to Q at (0.0186 ns, 0.0234 pF) within 5% or 2 ps of a separate deck."""
    folder = spice.prepare(built["top"] / "hand")
    shutil.copy(CASES / "char_flop_point.sp", folder)
    shutil.copy(built["netlists"] / "ep_tmr_dfrbp_1.spice", folder)
    said = run_ngspice(folder, "char_flop_point.sp")
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)", said)}
    assert len(found) == 4, said[-2000:]
    _, pins = pins_of(built["out"].read_text())
    at = (grid.SLEWS_NS.index(0.0186), grid.LOADS_PF.index(0.0234))
    arc = timing(pins["Q"], "CLK_A", "rising_edge")
    for kind, name in (("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"), ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")):
        stated = values(arc, kind)[at] * 1e-9
        assert abs(stated - found[name]) <= max(0.05 * found[name], 2e-12), f"{kind}: Liberty {stated:.4g} s, hand deck {found[name]:.4g} s"


def edge(time, slew, start, end):
    ramp = grid.ramp_s(slew)
    return f"pwl(0 {start} {time - ramp / 2:.6g} {start} {time + ramp / 2:.6g} {end})"


def test_d_is_captured_at_the_setup(built):
    """D rising at the fastest slews is stored at the Liberty's setup, from either stored value, and
    missed 30% (at least 3 ps) short of it in the worse case. The setup can be negative."""
    _, pins = pins_of(built["out"].read_text())
    setup = values(timing(pins["D"], "CLK_A", "setup_rising"), "rise_constraint")[0, 0] * 1e-9
    short = setup - max(0.3 * abs(setup), 3e-12)
    folder = spice.prepare(built["top"] / "setup")
    shutil.copy(built["netlists"] / "ep_tmr_dfrbp_1.spice", folder)
    slew, vdd, rise = 0.0186e-9, 1.2, 10e-9
    lines = ["* setup of D rising on ep_tmr_dfrbp_1 at tt, fastest slews, 1 fF on Q", ".lib cornerMOSlv.lib mos_tt",
             ".include ep_tmr_dfrbp_1.spice", ".temp 25", ".option klu method=gear reltol=1e-4", "vvdd vdd 0 1.2",
             f"vreset reset 0 {edge(0.3e-9, 50e-12, 0, vdd)}", f"vclk clk 0 {edge(rise, slew, 0, vdd)}",
             f"vclkone clkone 0 pwl(0 0 1n 0 1.04n {vdd} 2n {vdd} 2.04n 0 {rise - grid.ramp_s(slew) / 2:.6g} 0 {rise + grid.ramp_s(slew) / 2:.6g} {vdd})"]
    cases = []
    for gap in (setup, short):
        for stored in (0, 1):
            copy = len(cases)
            data = f"vd{copy} d{copy} 0 {edge(rise - gap, slew, 0, vdd)}"
            if stored:
                data = f"vd{copy} d{copy} 0 pwl(0 {vdd} 3n {vdd} 3.04n 0 {rise - gap - grid.ramp_s(slew) / 2:.6g} 0 {rise - gap + grid.ramp_s(slew) / 2:.6g} {vdd})"
            clock = "clkone" if stored else "clk"
            lines += [data, f"x{copy} {clock} {clock} {clock} d{copy} reset q{copy} qn{copy} vdd 0 ep_tmr_dfrbp_1", f"c{copy} q{copy} 0 1f"]
            cases.append((gap, stored))
    names = " ".join(f"v(q{copy})" for copy in range(len(cases)))
    lines += [".control", "set wr_singlescale", f"tran 1p {rise + 2.1e-9:.6g} 0 5p", f"wrdata waves.txt {names}", "quit", ".endc", ".end"]
    (folder / "setup.sp").write_text("\n".join(lines) + "\n")
    said = run_ngspice(folder, "setup.sp")
    assert (folder / "waves.txt").is_file(), said[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    stored_high = {(gap, stored): abs(data[-1, 1 + copy] - vdd) < 0.1 * vdd for copy, (gap, stored) in enumerate(cases)}
    assert stored_high[(setup, 0)] and stored_high[(setup, 1)], f"D is missed at the setup of {setup * 1e12:.1f} ps"
    assert not (stored_high[(short, 0)] and stored_high[(short, 1)]), f"D is still stored at {short * 1e12:.1f} ps"


def test_flop_verilog_model(built):
    out = built["top"] / "verilog"
    done = characterize("verilog", "--lib", built["out"], "--cells", "ep_tmr_dfrbp_1", "--src", ROOT / "cells", "--out", out)
    assert done.returncode == 0, done.stderr
    text = (out / "ep_tmr_dfrbp_1.v").read_text()
    for clock in CLOCKS:
        assert re.search(rf"\(posedge {clock} => \(Q : D\)\) = \([\d.]+, [\d.]+\);", text), text
        assert re.search(rf"\$setuphold \(posedge {clock}, posedge D, [-\d.]+, [-\d.]+, notifier\);", text), text
        assert re.search(rf"\$recrem \(posedge RESET_B, posedge {clock}, [-\d.]+, [-\d.]+, notifier\);", text), text
    assert re.search(r"\(RESET_B => Q\) = \([\d.]+, [\d.]+\);", text), text
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(out / "model.vvp"), str(out / "ep_tmr_dfrbp_1.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


@pytest.mark.parametrize("kind, table", [("hold", "hold_rising"), ("recovery", "recovery_rising"), ("removal", "removal_rising")])
def test_constraint_holds_at_its_figure_and_breaks_short_of_it(built, kind, table):
    """signoff simulates no constraint of this cell (its [[cell]] gives vectors), so each is checked
    here at the fastest slews against a deck of its own, from the first stored state its search
    takes: hold of D rising keeps Q = 0 at the Liberty's hold and loses it 30% (at least 3 ps)
    short of it; recovery of RESET_B rising stores D = 1 at its figure and not short of it; removal
    keeps the clear at its figure and not short of it."""
    _, pins = pins_of(built["out"].read_text())
    pin = "D" if kind == "hold" else "RESET_B"
    figure = values(timing(pins[pin], "CLK_A", table), "rise_constraint")[0, 0] * 1e-9
    short = figure - max(0.3 * abs(figure), 3e-12)
    folder = spice.prepare(built["top"] / kind)
    shutil.copy(built["netlists"] / "ep_tmr_dfrbp_1.spice", folder)
    slew, vdd, rise = 0.0186e-9, 1.2, 10e-9
    lines = [f"* {kind} of ep_tmr_dfrbp_1 at tt, fastest slews, 1 fF on Q", ".lib cornerMOSlv.lib mos_tt",
             ".include ep_tmr_dfrbp_1.spice", ".temp 25", ".option klu method=gear reltol=1e-4", "vvdd vdd 0 1.2",
             f"vclk clk 0 {edge(rise, slew, 0, vdd)}"]
    for copy, gap in enumerate((figure, short)):
        if kind == "hold":
            data, reset = edge(rise + gap, slew, 0, vdd), edge(0.3e-9, 50e-12, 0, vdd)
        else:
            data, reset = f"{vdd}", edge(rise - gap if kind == "recovery" else rise + gap, slew, 0, vdd)
        lines += [f"vd{copy} d{copy} 0 {data}", f"vr{copy} r{copy} 0 {reset}",
                  f"x{copy} clk clk clk d{copy} r{copy} q{copy} qn{copy} vdd 0 ep_tmr_dfrbp_1", f"c{copy} q{copy} 0 1f"]
    lines += [".control", "set wr_singlescale", f"tran 1p {rise + 2.5e-9:.6g} 0 5p", "wrdata waves.txt v(q0) v(q1)", "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    said = run_ngspice(folder, "deck.sp")
    assert (folder / "waves.txt").is_file(), said[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    high = [abs(data[-1, column] - vdd) < 0.1 * vdd for column in (1, 2)]
    low = [abs(data[-1, column]) < 0.1 * vdd for column in (1, 2)]
    kept = low if kind in ("hold", "removal") else high  # what the constraint protects
    assert kept[0], f"{kind} fails at its figure, {figure * 1e12:.1f} ps"
    assert not kept[1], f"{kind} still holds at {short * 1e12:.1f} ps, 30% short of {figure * 1e12:.1f} ps"


def test_tmr_bench_refuses_a_missing_netlist_or_a_silent_deck(tmp_path):
    """The CLK-to-Q bench against the kit: a netlist folder without the cell, or kit netlists that
    are missing, fail before ngspice; a deck that prints no figure fails after it."""
    from characterize import tmr_bench
    limits = ROOT / "signoff" / "epiguard.limits.toml"
    with pytest.raises(CharacteriseError, match="ep_tmr_dfrbp_1.spice does not exist"):
        tmr_bench.run(tmp_path, tmp_path / "work", limits)
    with pytest.raises(CharacteriseError, match="sg13g2_dfrbp_1.spice does not exist"):
        tmr_bench.run(EXTRACTED, tmp_path / "work", limits, kit_netlists=tmp_path)
    with pytest.raises(CharacteriseError, match="printed nothing, not tmr_rise_ps"):
        tmr_bench.run(EXTRACTED, tmp_path / "work", limits, deck=CASES / "tmr_bench_silent.sp")
