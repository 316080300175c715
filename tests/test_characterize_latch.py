"""Tests of the latch characteriser, and an ep_dice_lat_1 library at tt against separate decks."""

import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from characterize import combinational, corners, describe, grid, latch, liberty, netlist, spice, verilog
from characterize.errors import CharacteriseError
from conftest import extracted_copy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PORTS = ["D", "GATE", "Q", "VDD", "VSS"]
LIMITS = ROOT / "signoff" / "epiguard.limits.toml"
JOBS = str(len(os.sched_getaffinity(0)))


def characterize(*words):
    return subprocess.run([sys.executable, "-m", "characterize", *map(str, words)], cwd=ROOT, capture_output=True, text=True)


def boundary_gds(folder, name, width, height=3.78):
    import klayout.db as db

    folder.mkdir(parents=True, exist_ok=True)
    made = db.Layout()
    made.dbu = 0.001
    made.create_cell(name).shapes(made.layer(189, 4)).insert(db.DBox(0, 0, width, height))
    made.write(str(folder / f"{name}.gds"))
    return folder


def netlist_folder(folder):
    extracted_copy("ep_dice_lat_1", folder)
    return folder


def run_ngspice(folder, deck):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=spice.environment())
    return done.stdout + done.stderr


# The pieces

def test_latch_roles():
    cell = describe.load("ep_dice_lat_1")
    assert cell.kind == "latch" and cell.ports == ["Q", "D", "GATE", "VDD", "VSS"]
    assert latch.roles(cell) == latch.Roles("D", "GATE", "Q")


@pytest.mark.parametrize("change", [{"enable": "!GATE"}, {"data_in": "D & GATE"}, {"clear": "!RESET_B"}])
def test_other_latches_are_refused(change):
    cell = describe.load("ep_dice_lat_1")
    odd = dataclasses.replace(cell, states=(cell.states[0] | change,))
    with pytest.raises(CharacteriseError, match="only a transparent-high latch"):
        latch.roles(odd)


def test_states_and_edges():
    roles = latch.roles(describe.load("ep_dice_lat_1"))
    assert [describe.when_text(levels) for levels in latch.states(roles)] == [
        "!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]
    found = latch.edges(roles)
    moving = [(edge.pin, edge.rising, edge.text) for edge in found if edge.moves(roles)]
    assert moving == [("D", True, "GATE=1 Q=0"), ("D", False, "GATE=1 Q=1"), ("GATE", True, "D=0 Q=1"), ("GATE", True, "D=1 Q=0")]
    assert all(len(edge.loads) == 7 for edge in found if edge.moves(roles))
    assert sum(not edge.moves(roles) for edge in found) == 8 and all(edge.loads == (0,) for edge in found if not edge.moves(roles))


def test_waveforms():
    assert latch.waveform(1, [], 1.2) == "1.2"
    ramp = grid.ramp_s(0.0966e-9)
    assert latch.waveform(0, [(1e-9, 0.0966e-9)], 1.2) == f"pwl(0 0 {1e-9 - ramp / 2:.12g} 0 {1e-9 + ramp / 2:.12g} 1.2)"
    # A high pulse as wide as half its ramp reaches half the swing.
    pulse = latch.waveform(0, [(2e-9, 1e-9), (2e-9 + grid.ramp_s(1e-9) / 2, 1e-9)], 1.2)
    assert max(float(value) for value in pulse[4:-1].split()[1::2]) == pytest.approx(0.6)
    with pytest.raises(CharacteriseError, match="begins before the transient"):
        latch.waveform(0, [(0.01e-9, 0.0966e-9)], 1.2)


@dataclasses.dataclass(frozen=True)
class Fake:
    """A search with a known limit, for the bracketing alone."""

    text: str
    failing: float
    passing: float
    step: float = 1e-12

    def ends(self):
        return self.failing, self.passing

    def resolution(self):
        return self.step


def limit_at(search, limit):
    """An evaluator that passes at or beyond limit, towards the passing end, and counts its trials."""
    trials = []

    def evaluate(gap):
        trials.append(gap)
        return (gap - limit) * (search.passing - search.failing) >= 0

    return evaluate, trials


# The searches

@pytest.mark.parametrize("search, limit", [(Fake("setup-like", -0.2e-9, 1e-9), 0.1234e-9), (Fake("width-like", 1e-9, -0.1e-9), 0.3333e-9)])
def test_search_keeps_the_passing_side(search, limit):
    """The passing end may lie above or below; the result is on its side, within one resolution."""
    evaluate, trials = limit_at(search, limit)
    found, rounds = latch.settle(search, evaluate)
    assert 0 <= (found - limit) * (search.passing - search.failing) <= 1e-12 * abs(search.passing - search.failing)
    assert found in trials and rounds == len(trials) <= latch.RUNS
    failed = [gap for gap in trials if (gap - limit) * (search.passing - search.failing) < 0]
    assert min(abs(found - gap) for gap in failed) <= 1e-12, "the last bracket's failing end was not tried"


@pytest.mark.parametrize("offset", [-30e-12, 30e-12])
def test_guess_that_misses_widens_and_still_finds_the_limit(offset):
    """A guessed bracket below or above the limit gives the same result as one around it, with more
    trials, and the one around it takes fewer than the search from the ends."""
    search, limit = Fake("setup-like", -0.2e-9, 1e-9), 0.1234e-9
    counts = {}
    for name, guessed in (("missed", (limit + offset - 4e-12, limit + offset + 4e-12)), ("held", (limit - 4e-12, limit + 4e-12)), ("blind", None)):
        evaluate, trials = limit_at(search, limit)
        found, _ = latch.settle(search, evaluate, guessed)
        assert 0 <= found - limit <= 1e-12, name
        counts[name] = len(trials)
    assert counts["held"] < counts["missed"] and counts["held"] < counts["blind"], counts


@pytest.mark.parametrize("side", ["below", "above"])
def test_unjudged_end_is_tried_after_a_streak(side):
    """A limit just outside the guessed bracket: after STREAK trials that all move towards the
    unjudged end, that end is tried next, and the limit is still found."""
    search, limit = Fake("setup-like", -0.2e-9, 1e-9), 0.1234e-9
    low = limit + 1e-12 if side == "below" else limit - 33e-12
    evaluate, trials = limit_at(search, limit)
    found, _ = latch.settle(search, evaluate, (low, low + 32e-12))
    assert 0 <= found - limit <= 1e-12
    assert trials[latch.STREAK] == (low if side == "below" else low + 32e-12), trials


def test_guess_past_the_ends_is_clipped():
    search, limit = Fake("setup-like", 0.0, 1e-9), 0.9995e-9
    evaluate, trials = limit_at(search, limit)
    found, _ = latch.settle(search, evaluate, (0.998e-9, 1.5e-9))
    assert 0 <= found - limit <= 1e-12 and max(trials) <= 1e-9


def test_search_that_never_passes_fails():
    search = latch.Search("setup", 1, 0.0186e-9, 0.0186e-9)
    with pytest.raises(CharacteriseError, match=r"setup of D rising .* never passes within the search.*cannot bracket"):
        latch.settle(search, lambda gap: False)
    with pytest.raises(CharacteriseError, match=r"never passes"):
        latch.settle(search, lambda gap: False, (0.0, 0.01e-9))


def test_search_that_always_passes_fails():
    search = latch.Search("hold", 0, 0.0186e-9, 0.0186e-9)
    with pytest.raises(CharacteriseError, match=r"hold of D falling .* passes even at .* the failing end"):
        latch.settle(search, lambda gap: True)
    with pytest.raises(CharacteriseError, match=r"passes even at"):
        latch.settle(search, lambda gap: True, (0.0, 0.01e-9))


def test_ends_the_wrong_way_round_fail():
    search = Fake("setup-like", 0.0, 1e-9)
    with pytest.raises(CharacteriseError, match="not monotonic"):
        latch.settle(search, lambda gap: gap < 0.5e-9)


def test_search_is_bounded_by_rounds():
    search = Fake("endless", 0.0, 1e-9, step=1e-18)
    evaluate, _ = limit_at(search, 0.3e-9)
    with pytest.raises(CharacteriseError, match="still between .* after 5 runs"):
        latch.settle(search, evaluate, runs=5)


def made_up_limits(kind, level, slope_data, slope_enable, offset):
    """A table that is linear in both ramps, so that every guess is exact."""
    return {latch.Search(kind, level, data * 1e-9, enable * 1e-9): offset + slope_data * grid.ramp_s(data * 1e-9) + slope_enable * grid.ramp_s(enable * 1e-9)
            for data in grid.CONSTRAINT_SLEWS_NS for enable in grid.CONSTRAINT_SLEWS_NS}


def test_guesses_on_a_linear_table():
    """Bilinear inside, a straight line along the edges, a quarter of the ramp change past the
    neighbour's value on the first step, and a hold from its window; the first setup entry has
    nothing to go by."""
    found = made_up_limits("setup", 1, 0.2, 0.1, 50e-12) | made_up_limits("hold", 1, -0.2, -0.1, -50e-12)
    slews = [slew * 1e-9 for slew in grid.CONSTRAINT_SLEWS_NS]
    for search in found:
        window = latch.guess(search, found)
        if search.kind == "setup" and (search.data_slew, search.enable_slew) == (slews[0], slews[0]):
            assert window is None
            continue
        centre = sum(window) / 2
        first_step = search.kind == "setup" and sorted((slews.index(search.data_slew), slews.index(search.enable_slew))) == [0, 1]
        assert (abs(centre - found[search]) < 1e-15) != first_step, search
        if first_step:
            neighbour = dataclasses.replace(search, data_slew=slews[0], enable_slew=slews[0])
            change = grid.ramp_s(max(search.data_slew, search.enable_slew)) - grid.ramp_s(slews[0])
            assert centre == pytest.approx(found[neighbour] + latch.GUESS_SHARE[1] * change, abs=1e-15), search
        assert abs(centre - found[search]) < abs(window[1] - window[0]) / 2, search
        assert window[1] > window[0], "setup and hold pass above their limit"


def test_plan_puts_each_search_after_what_its_guess_reads():
    plan = latch.searches(latch.roles(describe.load("ep_dice_lat_1")))
    assert len(plan) == 2 * 2 * 16 + 2 * 4 and len(set(plan)) == len(plan)
    for at, search in enumerate(plan):
        assert all(other in plan[:at] for other in latch.needs(search)), search
    hold = latch.Search("hold", 0, 0.0186e-9, 0.0186e-9)
    assert latch.needs(hold) == [latch.Search("setup", 0, 0.0186e-9, 0.0186e-9)]


def test_session_trial_equals_a_batch_run(tmp_path):
    """A trial through the kept ngspice process gives the waveform of a fresh run of the same deck,
    after an earlier trial in the same process, and a bad command stops it with an error."""
    cell = describe.load("ep_dice_lat_1")
    roles = latch.roles(cell)
    corner = corners.read(LIMITS, "tt")
    found = netlist.read(netlist_folder(tmp_path / "netlists") / "ep_dice_lat_1.spice", cell)
    search = latch.Search("setup", 1, 0.51636e-9, 0.0186e-9)
    trials = [search.trial(roles, gap, search.earliest(gap)) for gap in (0.0, 0.6e-9)]
    longest = (2 * grid.ramp_s(search.enable_slew) + combinational.SETUP_GAP_S) / 20
    session = latch.Session(cell, found, corner, tmp_path / "session", "test", trials[0])
    verdicts = []
    try:
        for index, trial in enumerate(trials):
            last = max(time + grid.ramp_s(slew) / 2 for _, time, slew in trial.edges) + latch.CHECK_S
            time, volts = session.run(trial, last, longest)
            fresh_time, waves = latch.simulate(cell, found, corner, [trial], tmp_path / f"fresh{index}", "fresh.sp", "test", last, longest)
            assert np.max(np.abs(np.interp(fresh_time, time, volts) - waves["v(q_0)"])) < 1e-3
            verdicts.append(search.passes(time, volts, corner.vdd, last))
        with pytest.raises(CharacteriseError, match="ngspice failed"):
            session.send(["tran 1e-11 bad"])
    finally:
        seconds = session.close()
    assert verdicts == [False, True]
    assert 0 < seconds < 60 and session.process.returncode == 0, (seconds, session.process.returncode)


@pytest.mark.parametrize("kind, level, volts, passed", [
    ("setup", 1, [0, 0.6, 1.079, 1.081], True), ("setup", 1, [0, 0.6, 1.081, 1.079], False),
    ("setup", 0, [1.2, 0.119], True), ("setup", 0, [1.2, 0.121], False),
    ("hold", 1, [0, 0.599, 0.119], True), ("hold", 1, [0, 0.601, 0.1], False), ("hold", 1, [0, 0.3, 0.121], False),
    ("pulse", 0, [1.2, 0.119], True), ("pulse", 0, [1.2, 0.121], False)])
def test_criterion_just_either_side(kind, level, volts, passed):
    """Q within 10% of the rail at the check; while holding, under half the swing on the way."""
    search = latch.Search(kind, level, 0.0186e-9, 0.0186e-9)
    time = np.arange(len(volts)) * 1e-9
    assert search.passes(time, np.array(volts, float), 1.2, time[-1]) == passed


def test_constraint_tables_are_oriented_and_take_the_wider_pulse():
    roles = latch.roles(describe.load("ep_dice_lat_1"))
    slews = [slew * 1e-9 for slew in grid.CONSTRAINT_SLEWS_NS]
    found = {latch.Search("setup", 1, data, enable): 1e-10 * (1 + 10 * slews.index(data) + slews.index(enable))
             for data in slews for enable in slews}
    found |= {latch.Search(kind, level, data, enable): 5e-11 for kind in ("setup", "hold") for level in (1, 0)
              for data in slews for enable in slews if (kind, level) != ("setup", 1)}
    for first, second in ((1.1e-10, 0.9e-10), (0.9e-10, 1.1e-10)):
        widths = {latch.Search("pulse", level, slews[0], enable): 1e-10 * (index + 1) for level in (1, 0) for index, enable in enumerate(slews)}
        widths |= {latch.Search("pulse", 1, slews[0], slews[0]): first, latch.Search("pulse", 0, slews[0], slews[0]): second}
        limits = {limit.timing_type: limit for limit in latch.constraint_tables(roles, found | widths)}
        table = limits["setup_falling"].tables["rise_constraint"]
        assert table.shape == (4, 4) and table[2, 1] == pytest.approx(2.2e-9) and table[1, 2] == pytest.approx(1.3e-9)
        assert limits["min_pulse_width"].tables["rise_constraint"].tolist() == pytest.approx([1.1e-10, 2e-10, 3e-10, 4e-10])
        assert (limits["min_pulse_width"].pin, limits["min_pulse_width"].related) == ("GATE", "GATE")


def made_up(cell, corner, kind):
    """A Result with invented figures, for the writer alone."""
    tables = {f"{name}_{edge}" if name == "cell" else f"{edge}_{name}": np.full((7, 7), 1e-10 if name != "power" else 1e-15)
              for name in ("cell", "transition", "power") for edge in ("rise", "fall")}
    if kind == "latch":
        arcs = [combinational.Arc("D", "Q", "positive_unate", tables, {}, ["GATE=1"]),
                combinational.Arc("GATE", "Q", "non_unate", tables, {}, ["D=1 Q=0"], "rising_edge")]
        checks = [latch.Constraint("D", "GATE", "setup_falling", {"rise_constraint": np.full((4, 4), 1e-10), "fall_constraint": np.full((4, 4), 1e-10)}),
                  latch.Constraint("D", "GATE", "hold_falling", {"rise_constraint": np.full((4, 4), -1e-10), "fall_constraint": np.full((4, 4), -1e-10)}),
                  latch.Constraint("GATE", "GATE", "min_pulse_width", {"rise_constraint": np.array([1e-10, 6e-10, 1.3e-9, 2.5e-9])})]
        passive = {"D": ("!GATE", {"rise_power": np.full(7, 1e-15), "fall_power": np.full(7, 4e-15)})}
        leakage = {describe.when_text(levels): 3e-10 for levels in latch.states(latch.roles(cell))}
        return combinational.Result(cell, corner, None, 39.9168, arcs, {pin: (3e-15,) * 3 for pin in cell.inputs}, leakage, {},
                                    checks, passive, "GATE")
    arcs = [combinational.Arc(pin, "X", "positive_unate", tables, {}, ["B=0 C=1"]) for pin in cell.inputs]
    return combinational.Result(cell, corner, None, 18.144, arcs, {pin: (2e-15,) * 3 for pin in cell.inputs},
                                {describe.when_text(vector): 1e-10 for vector in cell.vectors()}, {})


def cell_text(text, name):
    return re.search(rf"(?ms)^  cell \({name}\) {{.*?^  }}$", text)[0]


def test_writer_keeps_the_majority_cell_and_adds_the_latch(tmp_path):
    corner = corners.read(LIMITS, "tt")
    majority = made_up(describe.load("ep_maj3_1"), corner, "combinational")
    lone, both = tmp_path / "lone.lib", tmp_path / "both.lib"
    liberty.write(lone, "epiguard_tt", [majority], "build/extracted/CELL.spice")
    liberty.write(both, "epiguard_tt", [majority, made_up(describe.load("ep_dice_lat_1"), corner, "latch")], "build/extracted/CELL.spice")
    assert cell_text(lone.read_text(), "ep_maj3_1") == cell_text(both.read_text(), "ep_maj3_1")
    assert not re.search(r"CONSTRAINT|passive|Latches\.", lone.read_text())
    text = cell_text(both.read_text(), "ep_dice_lat_1")
    assert 'latch (IQ, IQN) {\n      enable : "GATE";\n      data_in : "D";' in text
    assert "clock : true;" in text and "timing_type : rising_edge;" in text and 'when : "!GATE";' in text
    read_by_tools(both, 2)


def read_by_tools(path, cells):
    """OpenSTA reads the library with no warning, and Yosys reads it."""
    if not shutil.which("sta") or not shutil.which("yosys"):
        pytest.fail("sta (OpenSTA) and yosys must be on PATH")
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and f"CELLS {cells}" in said, said
    assert not re.search(r"(?im)^\s*\[?(warning|error)", said), said
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr


# refusals before any run

def lib_words(netlists, gds, out, work, cells=("ep_dice_lat_1",), extra=()):
    return ["lib", "--corner", "tt", "--cells", *cells, "--netlists", netlists, "--gds", gds, "--out", out, "--work", work, "--jobs", JOBS, *extra]


@pytest.mark.parametrize("case, said", [
    ("missing", "the netlist {netlists}/ep_dice_lat_1.spice of ep_dice_lat_1 is missing"),
    ("garbled", "is garbled: .subckt ep_dice_lat_1 has the ports D EN Q VDD VSS, and the cell has Q D GATE VDD VSS"),
    ("flip_flop", "ep_tmr_dfrbp_1 is a flip_flop: the characteriser builds only combinational cells and latches so far"),
])
def test_refusals(tmp_path, case, said):
    netlists, extra, cells = tmp_path / "netlists", [], ["ep_dice_lat_1"]
    netlists.mkdir()
    if case == "garbled":
        shutil.copy(CASES / "char_garbled_ep_dice_lat_1.spice", netlists / "ep_dice_lat_1.spice")
    elif case == "flip_flop":
        descriptions = tmp_path / "cells.toml"
        descriptions.write_text('[ep_tmr_dfrbp_1]\nkind = "flip_flop"\ninputs = ["CLK", "D"]\noutputs = { Q = "IQ" }\n'
                                '[[ep_tmr_dfrbp_1.state]]\nnames = ["IQ", "IQN"]\nclocked_on = "CLK"\nnext_state = "D"\n')
        extra, cells = ["--descriptions", descriptions], ["ep_tmr_dfrbp_1"]
    out = tmp_path / "lib" / "x.lib"
    done = characterize(*lib_words(netlists, boundary_gds(tmp_path / "gds", "ep_dice_lat_1", 10.56), out, tmp_path / "work", cells, extra))
    assert done.returncode != 0
    assert said.format(netlists=netlists) in done.stderr
    assert done.stderr.startswith("characterize: error: ") and "Traceback" not in done.stderr
    assert not out.exists()


# A library of the latch at tt

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The tt library and extracted netlist that `make lib` made (make test builds them first):
    the tests judge the figures that the library ships, not a second characterisation."""
    out, netlists = ROOT / "build" / "lib" / "tt" / "epiguard_tt.lib", ROOT / "build" / "extracted"
    missing = [str(path) for path in (out, netlists / "ep_dice_lat_1.spice") if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; make lib builds them")
    return {"netlists": netlists, "out": out, "top": tmp_path_factory.mktemp("latch")}


def groups(text):
    library = parse_liberty(text)
    cell = next(group for group in library.get_groups("cell") if verilog.name_of(group) == "ep_dice_lat_1")
    return cell, {verilog.name_of(group): group for group in cell.get_groups("pin")}


def timing(pin, related, kind):
    return next(group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related
                and str(group["timing_type"]) == kind)


def values(group, kind):
    return np.array(group.get_groups(kind)[0].get_array("values"), float)


def test_against_hand_deck(built):
    """D to Q while transparent and GATE to Q, delay and slew, at one grid point within 3% of a separate
    deck; and the hold of D rising at the slowest D and quickest GATE, where the deck must keep Q one
    bisection step above the Liberty's hold and lose it two steps below."""
    folder = spice.prepare(built["top"] / "hand")
    shutil.copy(CASES / "char_lat_point.sp", folder)
    shutil.copy(built["netlists"] / "ep_dice_lat_1.spice", folder)
    ports = netlist.read(folder / "ep_dice_lat_1.spice", describe.load("ep_dice_lat_1")).ports
    assert ports == PORTS, f"char_lat_point.sp connects D GATE Q VDD VSS in that order; the netlist has {' '.join(ports)}"
    _, pins = groups(built["out"].read_text())
    hold = values(timing(pins["D"], "GATE", "hold_falling"), "rise_constraint")[3, 0] * 1e-9
    step = latch.Search("hold", 1, 2.5074e-9, 0.0186e-9).resolution()
    (folder / "hold_point.inc").write_text(f".param hold_pass={hold + step:.6g} hold_fail={hold - 2 * step:.6g}\n")
    said = run_ngspice(folder, "char_lat_point.sp")
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)", said)}
    assert len(found) == 12, said[-2000:]
    at = (grid.SLEWS_NS.index(0.0966), grid.LOADS_PF.index(0.0234))
    for related, kind_type, prefix in (("D", "combinational", "d"), ("GATE", "rising_edge", "gate")):
        arc = timing(pins["Q"], related, kind_type)
        for kind, name in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew"), ("cell_fall", "fall_delay"), ("fall_transition", "fall_slew")):
            stated = values(arc, kind)[at] * 1e-9
            assert stated == pytest.approx(found[f"{prefix}_{name}"], rel=0.03), f"{related} {kind}: Liberty {stated:.4g} s, hand deck {found[f'{prefix}_{name}']:.4g} s"
    assert found["pass_end"] < 0.12 and found["pass_peak"] < 0.6, f"Q is not held with D {(hold + step) * 1e12:.1f} ps after GATE: {found}"
    assert found["fail_end"] > 0.12 or found["fail_peak"] > 0.6, f"Q is still held with D {(hold - 2 * step) * 1e12:.1f} ps after GATE: {found}"


def edge(time, slew, start, end):
    """A straight ramp between start and end volts whose middle is at time."""
    ramp = grid.ramp_s(slew)
    return f"pwl(0 {start} {time - ramp / 2:.6g} {start} {time + ramp / 2:.6g} {end})"


def test_setup_and_hold_hold_up(built):
    """At the fastest slews the cell stores at each setup and hold plus 2 ps, and not at 30% (or 10 ps) short."""
    _, pins = groups(built["out"].read_text())
    folder = spice.prepare(built["top"] / "limits")
    shutil.copy(built["netlists"] / "ep_dice_lat_1.spice", folder)
    slew, vdd, close = 0.0186e-9, 1.2, 3e-9
    lines = ["* setup and hold of ep_dice_lat_1 at tt, fastest slews, 1 fF on Q", ".lib cornerMOSlv.lib mos_tt",
             ".include ep_dice_lat_1.spice", ".temp 25", ".option klu method=gear reltol=1e-4", "vvdd vdd 0 1.2",
             f"vgate gate 0 {edge(close, slew, vdd, 0)}"]
    cases = []
    for kind in ("setup", "hold"):
        for level, table in ((1, "rise_constraint"), (0, "fall_constraint")):
            stated = values(timing(pins["D"], "GATE", f"{kind}_falling"), table)[0, 0] * 1e-9
            for gap, works in ((stated + 2e-12, True), (stated - max(0.3 * abs(stated), 10e-12), False)):
                at = close - gap if kind == "setup" else close + gap
                copy = len(cases)
                lines += [f"vd{copy} d{copy} 0 {edge(at, slew, (1 - level) * vdd, level * vdd)}", f"x{copy} d{copy} gate q{copy} vdd 0 ep_dice_lat_1",
                          f"c{copy} q{copy} 0 1f"]
                cases.append((kind, level, gap, works))
    names = " ".join(f"v(q{copy})" for copy in range(len(cases)))
    lines += [".control", "set wr_singlescale", "tran 1p 6n 0 5p", f"wrdata waves.txt {names}", "quit", ".endc", ".end"]
    (folder / "limits.sp").write_text("\n".join(lines) + "\n")
    said = run_ngspice(folder, "limits.sp")
    assert (folder / "waves.txt").is_file(), said[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    for copy, (kind, level, gap, works) in enumerate(cases):
        q = data[:, 1 + copy]
        wanted = level if kind == "setup" else 1 - level
        kept = abs(q[-1] - wanted * vdd) < 0.1 * vdd and (kind == "setup" or np.abs(q - wanted * vdd).max() < 0.5 * vdd)
        assert kept == works, f"{kind} of D {'rising' if level else 'falling'} at {gap * 1e12:.1f} ps: the cell {'fails' if works else 'still works'}"


def test_latch_library_reads(built):
    text = built["out"].read_text()
    cell, pins = groups(text)
    assert float(cell["area"]) == pytest.approx(23 * 0.48 * 3.78)  # the built cell, 23 sites
    assert sorted(pins) == ["D", "GATE", "Q"] and str(pins["Q"]["function"]).strip('"') == "IQ"
    state = cell.get_groups("latch")[0]
    assert str(state["enable"]).strip('"') == "GATE" and str(state["data_in"]).strip('"') == "D"
    assert len(cell.get_groups("leakage_power")) == 6
    assert str(pins["GATE"]["clock"]) == "true" and all(float(pins[pin]["capacitance"]) > 0 for pin in ("D", "GATE"))
    for related, kind in (("D", "combinational"), ("GATE", "rising_edge")):
        arc = timing(pins["Q"], related, kind)
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found = values(arc, table)
            assert found.shape == (7, 7) and (found > 0).all() and (np.diff(found, axis=1) > 0).all(), f"{related} {table}"
    for kind in ("setup_falling", "hold_falling"):
        for table in ("rise_constraint", "fall_constraint"):
            assert values(timing(pins["D"], "GATE", kind), table).shape == (4, 4)
    setup, hold = (values(timing(pins["D"], "GATE", kind), "rise_constraint") for kind in ("setup_falling", "hold_falling"))
    assert (setup + hold > 0).all(), "the window in which D must stand has no width"
    assert values(timing(pins["GATE"], "GATE", "min_pulse_width"), "rise_constraint").size == 4
    # the header, whose text the writer makes; the tables hold numbers such as 2096
    header = text.split("library (", 1)[0]
    assert not re.search(r"(?i)\b(19|20)\d\d\b|date|elapsed", header), "the file must not depend on when it was made"
    copy = built["top"] / "epiguard_tt.lib"
    shutil.copy(built["out"], copy)
    read_by_tools(copy, len(re.findall(r"(?m)^\s*cell \(", text)))
    record = json.loads((ROOT / "build" / "char" / "tt" / "ep_dice_lat_1" / "measured.json").read_text())
    assert record["constraint searches"] == 72, "two kinds by two D edges on 4 x 4 entries, and 2 x 4 pulses"
    assert record["constraint search transients"] >= 3 * 72
    assert record["constraint search ngspice CPU, s"] > 0


def test_latch_verilog_model(built):
    out = built["top"] / "verilog"
    done = characterize("verilog", "--lib", built["out"], "--cells", "ep_dice_lat_1", "--src", ROOT / "cells", "--out", out)
    assert done.returncode == 0, done.stderr
    text = (out / "ep_dice_lat_1.v").read_text()
    assert "module ep_dice_lat_1 (Q, D, GATE);" in text and "VDD" not in text
    _, pins = groups(built["out"].read_text())
    at = (grid.SLEWS_NS.index(0.0966), grid.LOADS_PF.index(0.0234))
    for pattern, related, kind in ((r"\(D => Q\)", "D", "combinational"), (r"\(posedge GATE => \(Q : D\)\)", "GATE", "rising_edge")):
        match = re.search(pattern + r" = \(([\d.]+), ([\d.]+)\);", text)
        assert match, text
        arc = timing(pins["Q"], related, kind)
        assert float(match[1]) == pytest.approx(values(arc, "cell_rise")[at], abs=0.0005)
        assert float(match[2]) == pytest.approx(values(arc, "cell_fall")[at], abs=0.0005)
    for edge_word, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        match = re.search(rf"\$setuphold \(negedge GATE, {edge_word} D, ([-\d.]+), ([-\d.]+), notifier\);", text)
        assert match, text
        for found, kind in zip(match.groups(), ("setup_falling", "hold_falling")):
            table_values = values(timing(pins["D"], "GATE", kind), table)
            assert table_values.min() - 0.0005 <= float(found) <= table_values.max() + 0.0005
    width = re.search(r"\$width \(posedge GATE, ([\d.]+), 0, notifier\);", text)
    assert width and float(width[1]) > 0, text
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(out / "model.vvp"), str(out / "ep_dice_lat_1.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
