"""The quick strike bench of ep_dice_lat_1 on its schematic, against the cell's group file."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from epiguard import groups, kit

BENCHES = ROOT / "seu" / "benches"
GROUPS = ROOT / "cells" / "ep_dice_lat_1" / "ep_dice_lat_1.groups.toml"
NODES = ("Q1", "Q2", "Q3", "Q4")
# stored value of D in the bench against the states Q1 Q2 Q3 Q4 of the group file
STATES = {"0": "1010", "1": "0101"}
ROW = re.compile(r"^row (?P<st>[01]) (?P<hit>[01]{4}) (?P<q>\S+) (?P<code>[01x]{5}) (?P<verdict>\w+) (?P<ratio>\S+)$", re.M)


def parse(text):
    """(write-and-hold line, strike rows, strike-charge line) of one bench log."""
    write = re.search(r"^write_hold .*$", text, re.M)
    charge = re.search(r"^strike_charge .*$", text, re.M)
    rows = [match.groupdict() for match in ROW.finditer(text)]
    if not write or not charge or len(rows) != 20:
        raise AssertionError(f"the bench log is incomplete: {len(rows)} of 20 strike rows\n{text[-2000:]}")
    return write.group(0), rows, charge.group(0)


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spiceinit = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    environment = os.environ | {"PDK": kit.NAME, "OMP_NUM_THREADS": "1"}
    runs = {}
    for corner in ("tt", "ss"):
        folder = tmp_path_factory.mktemp(f"seu_{corner}")
        (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
        runs[corner] = subprocess.Popen(["ngspice", "-b", str(BENCHES / f"ep_dice_lat_1_{corner}.sp")], cwd=folder,
                                        env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return {corner: run.communicate()[0] for corner, run in runs.items()}


def upsetting_pairs(rows):
    """{frozenset of two nodes: set of group-file states} over the pair rows that upset."""
    found = {}
    for row in rows:
        struck = frozenset(node for node, bit in zip(NODES, row["hit"]) if bit == "1")
        if len(struck) == 2 and row["verdict"] != "held":
            found.setdefault(struck, set()).add(STATES[row["st"]])
    return found


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_writes_and_holds(logs, corner):
    write, _, _ = parse(logs[corner])
    assert write.endswith("1100 expected 1100 pass"), write


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_single_node_strikes_hold(logs, corner):
    _, rows, _ = parse(logs[corner])
    singles = [row for row in rows if row["hit"].count("1") == 1]
    assert len(singles) == 8
    assert all(row["verdict"] == "held" for row in singles), singles


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_group_file_pairs_are_the_upsetting_pairs(logs, corner):
    _, rows, _ = parse(logs[corner])
    written = groups.load(GROUPS)
    expected = {frozenset(pair.nodes): set(pair.states) for pair in written.pairs}
    assert upsetting_pairs(rows) == expected
    for pair in written.pairs:
        same_value = STATES["0"][NODES.index(pair.nodes[0])] == STATES["0"][NODES.index(pair.nodes[1])]
        assert pair.interlocked == same_value, pair.nodes


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_strike_charge_is_i0_times_220_ps(logs, corner):
    # Each source is EXP(0 I0 td 10p td+30p 200p) with I0 = 100 fC / 220 ps, whose integral is
    # I0 x (30 + 200 - 10) ps = 100 fC; the bench prints the integral over 100 fC for each run.
    _, rows, charge = parse(logs[corner])
    for row in rows:
        assert float(row["q"]) == 100
        assert float(row["ratio"]) == pytest.approx(row["hit"].count("1"), rel=0.01), row
    assert charge.endswith("pass"), charge


def test_group_check_sees_a_missing_pair():
    rows = [{"st": "0", "hit": "1010", "verdict": "upset"}, {"st": "1", "hit": "1010", "verdict": "held"},
            {"st": "1", "hit": "1100", "verdict": "unsettled"}]
    assert upsetting_pairs(rows) == {frozenset({"Q1", "Q3"}): {"1010"}, frozenset({"Q1", "Q2"}): {"0101"}}


def test_incomplete_log_fails():
    with pytest.raises(AssertionError, match="incomplete"):
        parse("write_hold Q at 1.9 3.9 5.9 7.9 ns 1100 expected 1100 pass\nrow 0 1000 100 10100 held 1.0\n")
