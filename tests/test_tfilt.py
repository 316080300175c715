"""The filter bench of ep_tfilt_1 (characterize/benches/tfilt.sp): its reject figure against single
pulses in a deck of their own, the delay element against a hand-written deck, both windows
printed for a model whose windows differ, and inputs that must fail."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from characterize import corners, filter, spice
from characterize.errors import CharacteriseError
from conftest import extracted_copy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "epiguard.limits.toml"
MODEL = CASES / "tfilt_model.spice"
DELAY_ELEMENT = CASES / "tfilt_delay_element.sp"
TT = corners.read(LIMITS, "tt")


def spec_row(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tfilt_netlist")
    extracted_copy("ep_tfilt_1", folder)
    return folder / "ep_tfilt_1.spice"


@pytest.fixture(scope="module")
def bench_tt(netlist, tmp_path_factory):
    return filter.run_bench(netlist, TT, tmp_path_factory.mktemp("tfilt_bench_tt"))


# the bench on the cell

def test_bench_meets_both_rows_at_tt(bench_tt):
    """The figures that signoff judges, at tt where the window is narrowest (ss is judged by signoff)."""
    assert min(bench_tt["reject_ps"]) >= spec_row("tfilt_reject")["min"], bench_tt
    assert bench_tt["delay_ps"] <= spec_row("tfilt_delay")["max"], bench_tt


@pytest.mark.parametrize("rest", [0, 1], ids=["rests-low-high-pulse", "rests-high-low-pulse"])
def test_reject_figure_against_single_pulses_10ps_either_side(bench_tt, netlist, tmp_path, rest):
    """A second simulation, one pulse a run in a deck of its own: 10 ps narrower than the bench's
    figure leaves X within 10% of its rail, 10 ps wider moves it further."""
    window_s = bench_tt["reject_ps"][rest] * 1e-12
    inside = filter.pulse(netlist, TT, tmp_path / "inside", rest, window_s - 10e-12)
    outside = filter.pulse(netlist, TT, tmp_path / "outside", rest, window_s + 10e-12)
    assert filter.rejected(inside), (rest, window_s, inside)
    assert not filter.rejected(outside), (rest, window_s, outside)


def delay_element_deck(corner):
    """The hand-written deck with the corner's lines in front of it."""
    if not DELAY_ELEMENT.is_file():
        pytest.fail(f"{DELAY_ELEMENT} is missing")
    body = DELAY_ELEMENT.read_text().rstrip("\n").split("\n")
    return [body[0], f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", *body[1:]]


def extracted_ad_deck(corner, netlist_name):
    """A to the delayed copy AD inside the extracted cell, by the net name that the extraction keeps."""
    return ["* A to AD of the extracted ep_tfilt_1", f".lib cornerMOSlv.lib {corner.models}", f'.include "{netlist_name}"',
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".option method=gear", "vvdd vdd 0 {vdd}",
            "va a 0 pulse(0 {vdd} 1n 31p 31p 3n 100n)", "xdut a x vdd 0 ep_tfilt_1", "cload x 0 23.4f",
            ".control", "tran 1p 8n",
            f"meas tran ad_rise trig v(a) val={corner.vdd / 2:g} rise=1 targ v(xdut.ad) val={corner.vdd / 2:g} rise=1",
            f"meas tran ad_fall trig v(a) val={corner.vdd / 2:g} fall=1 targ v(xdut.ad) val={corner.vdd / 2:g} fall=1",
            "quit", ".endc"]


def measured(text, names):
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M) if name in names}
    assert set(found) == set(names), text[-2000:]
    return found


def test_delay_element_against_a_hand_written_deck(bench_tt, netlist, tmp_path):
    """The delay element of tests/cases/tfilt_delay_element.sp, written from the schematic's sizes
    and loaded by the guard gate's AD transistors, against A to AD in the extracted cell: within
    20%, which a factor of 2 breaks. The window that the bench finds for each resting level is
    then the delay of the edge that starts its pulse (A rising for a high pulse) plus the time the
    guard gate needs to move X by 10%: between 1.0 and 1.4 times it."""
    hand = spice.run(spice.prepare(tmp_path / "hand"), "delay_element.sp", delay_element_deck(TT))
    hand = measured(hand, ("ad_rise", "ad_fall"))
    folder = spice.prepare(tmp_path / "cell")
    (folder / netlist.name).write_text(netlist.read_text())
    cell = measured(spice.run(folder, "ad.sp", extracted_ad_deck(TT, netlist.name)), ("ad_rise", "ad_fall"))
    for edge in ("ad_rise", "ad_fall"):
        assert cell[edge] == pytest.approx(hand[edge], rel=0.2), (edge, cell, hand)
    low, high = bench_tt["reject_ps"]
    assert 1.0 <= low * 1e-12 / cell["ad_rise"] <= 1.4, (low, cell)
    assert 1.0 <= high * 1e-12 / cell["ad_fall"] <= 1.4, (high, cell)


# the bench on a model whose two windows differ

def model_netlist(folder, win_high, win_low):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.spice"
    path.write_text(f".param win_high={win_high}p win_low={win_low}p\n" + MODEL.read_text())
    return path


@pytest.mark.parametrize("win_high, win_low", [(400, 280), (280, 400), (295, 305)],
                         ids=["narrow-low-pulse", "narrow-high-pulse", "just-below-the-row"])
def test_each_window_is_printed_so_the_narrower_binds(tmp_path, win_high, win_low):
    """The bench prints the copy that rests low (high pulse) first and the one that rests high
    second; signoff judges each printed value, so the narrower window fails the 300 ps row in
    either order, and 295 ps fails it too."""
    figures = filter.run_bench(model_netlist(tmp_path, win_high, win_low), TT, tmp_path / "run")
    low, high = figures["reject_ps"]
    # the model's state moves a little after its timer's crossing, so it reads up to 2% short
    assert low == pytest.approx(win_high, rel=0.02) and high == pytest.approx(win_low, rel=0.02), figures
    row = spec_row("tfilt_reject")
    failing = [value for value in figures["reject_ps"] if value < row["min"]]
    assert len(failing) == 1 and failing[0] == pytest.approx(min(win_high, win_low), rel=0.02), figures


@pytest.mark.parametrize("win_high, win_low, said", [
    (1600, 400, "a pulse of the wide end does not reach X of the copy that rests low"),
    (400, 30, "a pulse of the narrow end reaches X of the copy that rests high"),
], ids=["window-past-the-wide-end", "window-below-the-narrow-end"])
def test_a_bracket_that_judges_wrong_prints_no_reject_figure(tmp_path, win_high, win_low, said):
    with pytest.raises(CharacteriseError, match="printed 0 reject_ps of 2") as caught:
        filter.run_bench(model_netlist(tmp_path, win_high, win_low), TT, tmp_path / "run")
    assert said in str(caught.value)


# inputs that must fail

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        filter.run_bench(tmp_path / "nothing.spice", TT, tmp_path / "run")


def test_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "ep_tfilt_1.spice"
    garbled.write_text(".subckt ep_tfilt_1 A X VDD VSS\nXN0 N1 A VSS VSS sg13_lv_nmos w=0.42u l=\n.ends\n")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        filter.run_bench(garbled, TT, tmp_path / "run")


@pytest.mark.parametrize("text, problem", [
    ("reject_ps = 370\ndelay_ps = 480\n", "printed 1 reject_ps of 2"),
    ("reject_ps = 370\nreject_ps = 384\n", "0 delay_ps of 1"),
    ("reject_ps = 370\nreject_ps = 38x4\ndelay_ps = 480\n", "is no number"),
], ids=["one-window", "no-delay", "garbled-number"])
def test_a_log_without_its_figures_fails(text, problem):
    with pytest.raises(CharacteriseError, match=problem):
        filter.read_figures(text, "a log")


def test_a_pulse_narrower_than_its_ramps_is_refused():
    with pytest.raises(CharacteriseError, match="shorter than its two half ramps"):
        filter.pulse_deck(TT, "x.spice", 0, 20e-12)


def test_the_command_line_compares_with_the_kit_filter(tmp_path):
    """`python -m characterize tfilt` runs the bench on ep_tfilt_1 and on the kit-gate filter."""
    folder = tmp_path / "netlists"
    extracted_copy("ep_tfilt_1", folder)
    done = subprocess.run([sys.executable, "-m", "characterize", "tfilt", "--netlists", str(folder), "--work",
                           str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("tt ")]
    assert [row.split(":")[0] for row in rows] == ["tt ep_tfilt_1", "tt kit_tfilt"], done.stdout
