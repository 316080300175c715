"""The critical-charge study (seu/qcrit.py, seu/bench.py): its search, its strike, its inputs,
the group file against the committed study, and a subset of the study rerun against it."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from characterize import corners, spice
from seu import bench, qcrit
from seu.bench import LATCHES, BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLISTS = ROOT / "build" / "extracted"
RESULTS = ROOT / "seu" / "results"
DICE = "ep_dice_lat_1"
KIT = "sg13g2_dlhq_1"


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` before pytest")
    return path


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    for cell in (DICE, KIT):
        netlist(cell)
    return qcrit.Runner(NETLISTS, tmp_path_factory.mktemp("qcrit"), workers=2)


# the search
def test_search_to_the_resolution():
    found, runs = qcrit.search_charge(lambda charge: charge >= 12.34)
    assert 12.34 <= found <= 12.34 + qcrit.RESOLUTION_FC and runs <= qcrit.RUN_LIMIT


def test_search_from_a_bracket_that_misses_widens_it():
    for threshold in (5.0, 40.0):
        found, _ = qcrit.search_charge(lambda charge: charge >= threshold, bracket=(15.0, 20.0))
        assert threshold <= found <= threshold + qcrit.RESOLUTION_FC


def test_a_charge_just_past_1000_fc_counts_as_no_upset():
    found, runs = qcrit.search_charge(lambda charge: charge > 1000.05)
    assert found is None and runs == 1 + len(qcrit.LADDER_FC)
    assert qcrit.search_charge(lambda charge: charge >= 999.95)[0] == pytest.approx(1000.0, abs=0.1)


def test_the_run_count_is_bounded():
    with pytest.raises(qcrit.RunLimit):
        qcrit.search_charge(lambda charge: charge >= 12.34, limit=5)


@pytest.mark.parametrize("values", [{"a": 19.3, "b": 22.1}, {"b": 22.1, "a": 19.3}])
def test_least_and_greatest_in_either_order(values):
    assert qcrit.least(values) == ("a", 19.3)
    assert qcrit.greatest(values) == ("b", 22.1)


def test_no_upset_ranks_above_every_charge():
    assert qcrit.least({"a": None, "b": 30.0}) == ("b", 30.0)
    assert qcrit.greatest({"a": None, "b": 30.0}) == ("a", None)
    assert qcrit.least({"a": None}) == (None, None)


# the strike
def test_strike_charge_is_i0_times_220_ps():
    assert bench.STRIKE_TIME == pytest.approx(220e-12)
    # 1 mA peak, the paper's figure, is 220 fC here; its closed-form integral agrees
    assert bench.strike_charge(1e-3) == pytest.approx(220.0)
    assert bench.exp_integral(1e-3) == pytest.approx(220.0, rel=1e-3)


def test_the_bench_delivers_the_strike_charge(runner, tmp_path):
    result = bench.run(LATCHES[KIT], netlist(KIT), qcrit.CORNERS["tt"], 1, {"qint": 8.0}, qcrit.STEP_S,
                       tmp_path, runner.spiceinit, runner.environment)
    assert result.charges["qint"] == pytest.approx(8.0, rel=bench.CHARGE_TOLERANCE)
    assert not result.upset


# inputs the bench refuses
def test_a_node_the_netlist_lacks_fails(runner, tmp_path):
    with pytest.raises(BenchError, match="has no inner net q9 to strike"):
        bench.deck(LATCHES[DICE], netlist(DICE), qcrit.CORNERS["tt"], 1, {"q9": 10.0}, qcrit.STEP_S)
    cut = tmp_path / f"{DICE}.spice"
    cut.write_text("\n".join(line for line in netlist(DICE).read_text().splitlines() if " q3 " not in line) + "\n")
    with pytest.raises(BenchError, match="has no net q3"):
        bench.deck(LATCHES[DICE], cut, qcrit.CORNERS["tt"], 1, {"q3": 10.0}, qcrit.STEP_S)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "has no .subckt ep_dice_lat_1"),
    (".subckt ep_dice_lat_1 D GATE Q VDD\nX0 q1 d q2 VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "not D GATE Q VDD VSS"),
    (".subckt ep_dice_lat_1 D GATE Q VDD VSS\nX0 q1 d q2 VSS sg13_lv_nmos w=1u l=0.13u\n", "has no .ends"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench.deck(LATCHES[DICE], path, qcrit.CORNERS["tt"], 1, {"q1": 10.0}, qcrit.STEP_S)
    with pytest.raises(BenchError, match="does not exist"):
        bench.deck(LATCHES[DICE], tmp_path / "none.spice", qcrit.CORNERS["tt"], 1, {"q1": 10.0}, qcrit.STEP_S)


# the other inner nets: each one has a level, and a strike pulls it as its diffusions can
def test_every_other_inner_net_of_the_latch_is_struck():
    latch = LATCHES[DICE]
    others = bench.other_nets(latch, netlist(DICE))
    names, nets, _ = bench.ports(netlist(DICE), DICE)
    assert set(others) == nets - {name.lower() for name in names} - set(latch.nodes)
    assert others and not set(others) & set(latch.nodes)


def test_an_inner_net_without_a_level_fails(tmp_path):
    path = tmp_path / f"{DICE}.spice"
    path.write_text(netlist(DICE).read_text().replace(" b1 ", " b9 "))
    with pytest.raises(BenchError, match="inner nets b9 with no level"):
        bench.other_nets(LATCHES[DICE], path)
    with pytest.raises(BenchError, match="has no inner net b9"):
        LATCHES[DICE].holds("b9", 1)


def test_a_level_whose_net_is_missing_fails(tmp_path):
    path = tmp_path / f"{DICE}.spice"
    path.write_text("\n".join(line for line in netlist(DICE).read_text().splitlines() if " a3 " not in line) + "\n")
    with pytest.raises(BenchError, match="has no net a3"):
        bench.other_nets(LATCHES[DICE], path)


@pytest.mark.parametrize("node, diffusions, st, down", [
    ("q1", {"nmos", "pmos"}, 0, True), ("q1", {"nmos", "pmos"}, 1, False),
    ("dn", {"nmos", "pmos"}, 1, True), ("dn", {"nmos", "pmos"}, 0, False),
    ("a1", {"pmos"}, 1, False), ("a1", {"pmos"}, 0, False),
    ("b1", {"nmos"}, 1, True), ("b1", {"nmos"}, 0, True),
])
def test_the_strike_pulls_as_the_diffusions_can(node, diffusions, st, down):
    assert bench.pulls_down(LATCHES[DICE], node, st, diffusions) is down


def test_a_net_without_a_diffusion_cannot_be_struck():
    with pytest.raises(BenchError, match="no diffusion"):
        bench.pulls_down(LATCHES[DICE], "a1", 1, set())


def test_the_stack_nodes_have_one_diffusion_and_the_others_both():
    _, _, diffusions = bench.ports(netlist(DICE), DICE)
    for node in bench.other_nets(LATCHES[DICE], netlist(DICE)):
        expected = {"a": {"pmos"}, "b": {"nmos"}}.get(node[0], {"nmos", "pmos"})
        assert diffusions[node] == expected, node


def test_a_strike_on_a_stack_node_comes_through_its_own_diffusion():
    # a1 holds 1 with D = 0 stored and b1 holds 0 with D = 1, but a PMOS diffusion can only pull up
    # and an NMOS one only down
    lines = bench.deck(LATCHES[DICE], netlist(DICE), qcrit.CORNERS["tt"], 0, {"a1": 10.0}, qcrit.STEP_S)
    assert "vs0 s0 xl.a1 0" in lines and any(line.startswith("is0 vdd s0 ") for line in lines)
    lines = bench.deck(LATCHES[DICE], netlist(DICE), qcrit.CORNERS["tt"], 1, {"b1": 10.0}, qcrit.STEP_S)
    assert "vs0 xl.b1 s0 0" in lines and any(line.startswith("is0 s0 0 ") for line in lines)


def test_the_study_strikes_every_inner_net_and_pairs_the_inverted_clocks():
    found = qcrit.searches(DICE)
    assert {search.nodes[0] for search in found if search.kind == "node"} == set(LATCHES[DICE].struck)
    pairs = {search.nodes for search in found if search.kind == "pair"}
    assert len(pairs) == 15 and ("gn1", "gn3") in pairs and ("q1", "gn1") in pairs
    assert not any("a1" in pair or "dn" in pair for pair in pairs)


# the bisection against a hand-written deck just below and just above its result
def _hand_deck(folder, charge):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist(KIT), folder)
    shutil.copy(corners.kit_root() / "libs.tech/ngspice/.spiceinit", folder)
    deck = folder / "point.sp"
    deck.write_text((CASES / "qcrit_dlhq_point.sp").read_text().replace("QFC", f"{charge:.3f}"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=spice.environment(), capture_output=True, text=True)
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    assert {"final", "delivered"} <= set(values), done.stdout[-2000:] + done.stderr[-2000:]
    assert abs(values["delivered"]) * 1e15 == pytest.approx(charge, rel=0.01)
    return values["final"]


def test_bisection_against_a_hand_deck(runner, tmp_path):
    search = qcrit.Search(KIT, "node", ("qint",), (1.0,), 1)
    found, _ = runner.one(qcrit.CORNERS["tt"], search, (10.0, 20.0), tmp_path / "search")
    below = _hand_deck(tmp_path / "below", found - 0.15)
    above = _hand_deck(tmp_path / "above", found + 0.05)
    print(f"{KIT} qint holding 1 at tt: bisected {found} fC; Q {below:.3f} V at {found - 0.15:.2f} fC, "
          f"{above:.3f} V at {found + 0.05:.2f} fC")
    assert below > 0.9 * 1.2 and above < 0.1 * 1.2


# the group file against the committed study
def test_group_file_agrees_with_the_study():
    pairs, interlocked = qcrit.group_pairs(ROOT / "cells" / DICE / f"{DICE}.groups.toml")
    for corner in qcrit.CORNERS:
        table = qcrit.read_csv(RESULTS / f"qcrit_{corner}.csv")
        found = qcrit.study_pairs(table, DICE)
        assert {tuple(pair): states for pair, states in found.items()} == \
            {tuple(pair): states for pair, states in pairs.items()}, corner
    # the same-value pairs, Q1 = Q3 and Q2 = Q4 in every state, are the interlocked ones
    latch = LATCHES[DICE]
    same = {tuple(sorted((a.upper(), b.upper()))) for a in latch.nodes for b in latch.nodes
            if a < b and all(latch.holds(a, st) == latch.holds(b, st) for st in (0, 1))}
    assert interlocked == same


def test_a_group_file_that_disagrees_is_found(tmp_path):
    text = (ROOT / "cells" / DICE / f"{DICE}.groups.toml").read_text()
    changed = text.replace('nodes = ["Q1", "Q2"]\nstates = ["0101"]', 'nodes = ["Q1", "Q2"]\nstates = ["1010"]')
    assert changed != text
    path = tmp_path / "changed.groups.toml"
    path.write_text(changed)
    pairs, _ = qcrit.group_pairs(path)
    found = qcrit.study_pairs(qcrit.read_csv(RESULTS / "qcrit_ss.csv"), DICE)
    assert found != pairs


def test_a_garbled_csv_fails(tmp_path):
    path = tmp_path / "qcrit.csv"
    path.write_text("cell,corner,kind,nodes,ratio,state,d,qcrit_fc,runs\nep_dice_lat_1,ss,node,Q1,1,1010,0,lots,1\n")
    with pytest.raises(BenchError, match="cannot be read"):
        qcrit.read_csv(path)
    with pytest.raises(BenchError, match="does not exist"):
        qcrit.read_csv(tmp_path / "none.csv")


# a fixed subset of the study at ss, against the committed csv within 0.2 fC
SUBSET = [qcrit.Search(KIT, "node", ("qint",), (1.0,), 1),
          qcrit.Search(DICE, "pair", ("q2", "q3"), (1.0, 1.0), 0),
          qcrit.Search(DICE, "pair", ("q1", "q3"), (1.0, 1.0), 0)]


def test_subset_against_the_committed_study(runner):
    committed = qcrit.read_csv(RESULTS / "qcrit_ss.csv")
    keys = {search: (search.cell, search.kind, "+".join(node.upper() for node in search.nodes),
                     qcrit.ratio_text(search.ratio), qcrit.state_text(search)) for search in SUBSET}
    brackets = {search.key: qcrit.bracket_of(committed[keys[search]]) for search in SUBSET}
    results = runner.all(qcrit.CORNERS["ss"], SUBSET, brackets)
    for search in SUBSET:
        found, expected = results[search][0], committed[keys[search]]
        print(f"{keys[search]}: {found} fC against the committed {expected} fC")
        assert found is not None and abs(found - expected) <= 0.2, keys[search]
