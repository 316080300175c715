"""The quick strike bench of ep_dice_lat_1 against the cell's group file, and the strike pulse of both benches."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from epiguard import groups, kit, spice

BENCHES = ROOT / "seu" / "benches"
STRIKE = BENCHES / "strike.inc"
PULSE_CONSTANTS = ("strike_rise", "strike_delay", "strike_fall")
PULSE = "{td} {strike_rise} {td+strike_delay} {strike_fall})"
ASSIGNMENT = re.compile(r"(\w+)=(\{[^}]*\}|\S+)")
GROUPS = ROOT / "cells" / "ep_dice_lat_1" / "ep_dice_lat_1.groups.toml"
NODES = ("Q1", "Q2", "Q3", "Q4")
# stored D to Q1..Q4 states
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


def strike_pulse(path):
    """{name: text} of strike.inc's .param lines, which must set the pulse's constants and strike_time."""
    if not path.is_file():
        raise AssertionError(f"{path} does not exist")
    found = {}
    for number, line in spice.logical_lines(path.read_text()):
        keyword, _, rest = line.partition(" ")
        if keyword.lower() != ".param" or not rest or ASSIGNMENT.sub("", rest).strip():
            raise AssertionError(f"{path.name}, line {number}: not a .param line of name=value words: {line}")
        found.update((name.lower(), text) for name, text in ASSIGNMENT.findall(rest))
    missing = [name for name in (*PULSE_CONSTANTS, "strike_time") if name not in found]
    if missing:
        raise AssertionError(f"{path.name} does not set {', '.join(missing)}")
    for name in PULSE_CONSTANTS:
        spice.value(found[name])
    return found


def literal_pulses(text):
    """The strike sources of a bench that do not take their pulse from strike.inc."""
    if not re.search(r"^\.include strike\.inc$", text, re.M):
        raise AssertionError("the bench does not include strike.inc")
    if not re.search(r"^\.param i0=\{qfc\*1e-15/strike_time\}$", text, re.M):
        raise AssertionError("the bench does not set i0 = Q / strike_time")
    sources = [line for line in text.splitlines() if re.match(r"is\w+ .* EXP\(", line)]
    if len(sources) != 8:
        raise AssertionError(f"{len(sources)} strike sources, not two on each of four nodes")
    return [line for line in sources if not line.endswith(PULSE)]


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
    # the quick bench strikes the storage nodes only; the pairs with an inverted clock are the study's
    _, rows, _ = parse(logs[corner])
    written = [pair for pair in groups.load(GROUPS).pairs if set(pair.nodes) <= set(NODES)]
    expected = {frozenset(pair.nodes): set(pair.states) for pair in written}
    assert len(written) == 6 and upsetting_pairs(rows) == expected
    for pair in written:
        same_value = STATES["0"][NODES.index(pair.nodes[0])] == STATES["0"][NODES.index(pair.nodes[1])]
        assert pair.interlocked == same_value, pair.nodes


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_strike_charge_is_the_struck_charge(logs, corner):
    # ratio: struck charge over 100 fC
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


# strike pulse of strike.inc
def test_strike_time_is_the_pulse_charge_relation():
    pulse = strike_pulse(STRIKE)
    assert pulse["strike_time"] == "{strike_delay+strike_fall-strike_rise}"


@pytest.mark.parametrize("bench", ["ep_dice_lat_1_quick.inc", "dice_core_pairs.sp"])
def test_benches_take_the_pulse_from_strike_inc(bench):
    assert literal_pulses((BENCHES / bench).read_text()) == []


def test_literal_pulse_is_found():
    text = (BENCHES / "ep_dice_lat_1_quick.inc").read_text()
    line = next(line for line in text.splitlines() if line.startswith("is2up "))
    literal = line.replace("{strike_fall})", "3p)")
    assert literal_pulses(text.replace(line, literal)) == [literal]


@pytest.mark.parametrize("change, message", [
    ((".include strike.inc\n", ""), "does not include strike.inc"),
    (("/strike_time}", "/9p}"), "i0 = Q / strike_time"),
    (("is4up ", "* is4up "), "7 strike sources"),
])
def test_bench_without_the_pulse_fails(change, message):
    text = (BENCHES / "ep_dice_lat_1_quick.inc").read_text()
    assert change[0] in text
    with pytest.raises(AssertionError, match=re.escape(message)):
        literal_pulses(text.replace(*change))


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    (".param strike_rise=1p strike_delay=2p\n.param strike_time={strike_delay-strike_rise}\n", "does not set strike_fall"),
    (".param strike_rise=1p strike_delay=2p strike_fall=3p\nvx a 0 1\n", "not a .param line"),
    (".param strike_rise=1p strike_delay=2p strike_fall=3q strike_time={1}\n", "not a SPICE number"),
])
def test_garbled_strike_inc_fails(tmp_path, text, message):
    path = tmp_path / "strike.inc"
    if text is not None:
        path.write_text(text)
    with pytest.raises((AssertionError, ValueError), match=re.escape(message)):
        strike_pulse(path)
