"""The latch model's notifier and timing checks in iverilog, and the writer's constraint reading."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from characterize import verilog
from characterize.errors import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = CASES / "tb_dice_lat_checks.v"
COMMITTED = ROOT / "verilog" / "ep_dice_lat_1.v"
SLEW_NS = 0.0966
MARGIN_NS = 0.002  # past a limit, a step the bench's 1 ps resolution keeps
LONG_NS = 5.0


def characterize(*words):
    return subprocess.run([sys.executable, "-m", "characterize", *map(str, words)], cwd=ROOT, capture_output=True, text=True)


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not on PATH")
    return found


def limits(model):
    """({"posedge": (setup, hold), "negedge": ...} of D against GATE falling, GATE's least high pulse), from the specify block."""
    text = model.read_text()
    block = re.search(r"(?s)\bspecify\b(.*?)\bendspecify\b", text)
    assert block, f"{model} has no specify block"
    windows = {edge: (float(setup), float(hold)) for edge, setup, hold in
               re.findall(r"\$setuphold \(negedge GATE, (posedge|negedge) D, ([-\d.]+), ([-\d.]+), notifier\);", block[1])}
    width = re.findall(r"\$width \(posedge GATE, ([\d.]+), 0, notifier\);", block[1])
    assert sorted(windows) == ["negedge", "posedge"] and len(width) == 1, block[1]
    return windows, float(width[0])


@pytest.fixture(scope="module", params=["committed", "ss"])
def model(request, tmp_path_factory):
    """(the model, its compiled bench): verilog/ep_dice_lat_1.v, and one written from lib/epiguard_ss.lib."""
    folder = tmp_path_factory.mktemp(request.param)
    path = COMMITTED
    if request.param == "ss":
        done = characterize("verilog", "--lib", ROOT / "lib" / "epiguard_ss.lib", "--cells", "ep_dice_lat_1", "--src", ROOT / "cells", "--out", folder)
        assert done.returncode == 0, done.stderr
        path = folder / "ep_dice_lat_1.v"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(folder / "bench.vvp"), str(BENCH), str(path)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return path, folder / "bench.vvp"


def run(bench, old, width, data_at, *extra):
    done = subprocess.run([tool("vvp"), "-n", str(bench), f"+old={old}", f"+width={width:.3f}", f"+data_at={data_at:.3f}", *extra],
                          capture_output=True, text=True)
    found = re.findall(r"(?m)^Q (\w)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return found[0]


def functional(old, data_at):
    """Q after the bench with no timing check: D moved before the fall is taken, after it is not."""
    return str(1 - old) if data_at < 0 else str(old)


@pytest.mark.parametrize("old", [0, 1])
def test_window(model, old):
    """A D edge inside the setup-hold window gives x; just outside either end, or long after GATE falls, it does not."""
    windows, _ = limits(model[0])
    setup, hold = windows["posedge" if old == 0 else "negedge"]
    assert setup + hold >= 2 * MARGIN_NS, f"the window of D {'rising' if old == 0 else 'falling'} is {setup + hold:.3f} ns wide"
    assert run(model[1], old, LONG_NS, (hold - setup) / 2) == "x"
    for data_at in (-setup - MARGIN_NS, hold + MARGIN_NS, 1.0):
        assert run(model[1], old, LONG_NS, data_at) == functional(old, data_at), f"D at {data_at:+.3f} ns"


def test_pulse_width(model):
    """A GATE pulse just short of the least width gives x, and one just past it stores D."""
    _, width = limits(model[0])
    early = -LONG_NS / 2
    assert run(model[1], 0, width - MARGIN_NS, early) == "x"
    assert run(model[1], 0, width + MARGIN_NS, early) == "1"


def test_checks_can_be_turned_off(model):
    windows, _ = limits(model[0])
    setup, hold = windows["posedge"]
    assert run(model[1], 0, LONG_NS, (hold - setup) / 2, "+notimingchecks") == functional(0, (hold - setup) / 2)


def test_yosys_reads_the_models():
    """Plain read_verilog takes both committed models (-specify would stop at $width)."""
    for name in ("ep_dice_lat_1", "ep_maj3_1"):
        done = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {ROOT / 'verilog' / f'{name}.v'}; proc; check -assert"],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr


# constraints read from 2 x 2 and 4 x 4 tables

def bilinear(table, at):
    """The first cell of a table at `at` on both axes, by the textbook formula."""
    (low, high), (v00, v01), (v10, v11) = table["index"][:2], table["values"][0][:2], table["values"][1][:2]
    share = (at - low) / (high - low)
    return (1 - share) ** 2 * v00 + (1 - share) * share * (v01 + v10) + share ** 2 * v11


def constraint(path, kind, edge):
    """(index, values) of D's table, read with a regular expression from the file's text."""
    text = path.read_text()
    timing = re.search(rf"timing_type : {kind};(.*?)\n      }}", text, re.S)
    block = re.search(rf"{edge}_constraint \(\w+\) {{\s*index_1 \(\"([^\"]+)\"\);.*?values \((.*?)\);", timing[1], re.S)
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]+)"', block[2])]
    return {"index": [float(word) for word in block[1].split(",")], "values": rows}


@pytest.mark.parametrize("size", [2, 4])
def test_constraints_at_the_slew(tmp_path, size):
    case = CASES / f"verilog_lat_{size}x{size}.lib"
    library = parse_liberty(case.read_text())
    windows, widths = verilog.checks(library, "ep_dice_lat_1", SLEW_NS)
    found = {(window.data_edge, kind): getattr(window, kind) for window in windows for kind in ("setup", "hold")}
    for kind, liberty_kind in (("setup", "setup_falling"), ("hold", "hold_falling")):
        for edge, word in (("posedge", "rise"), ("negedge", "fall")):
            table = constraint(case, liberty_kind, word)
            assert len(table["values"]) == size and len(table["index"]) == size
            assert found[edge, kind] == pytest.approx(round(bilinear(table, SLEW_NS), 3), abs=1e-9)
    pulse = re.search(r'mpw_CONSTRAINT_\d\) {\s*index_1 \("([^"]+)"\);\s*values \( \\\s*"([^"]+)"', case.read_text())
    index, values = ([float(word) for word in part.split(",")] for part in pulse.groups())
    share = (SLEW_NS - index[0]) / (index[1] - index[0])
    assert widths[0].limit == pytest.approx(round(values[0] + share * (values[1] - values[0]), 3), abs=1e-9)
    done = characterize("verilog", "--lib", case, "--cells", "ep_dice_lat_1", "--src", ROOT / "cells", "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "ep_dice_lat_1.v").read_text()
    for window in windows:
        assert f"$setuphold (negedge GATE, {window.data_edge} D, {window.setup:.3f}, {window.hold:.3f}, notifier);" in text
    assert f"$width (posedge GATE, {widths[0].limit:.3f}, 0, notifier);" in text


def test_table_interpolation_is_exact():
    """Unrounded, the 4 x 4 table at the slew is the bilinear value of its first cell."""
    case = CASES / "verilog_lat_4x4.lib"
    cell = verilog.cell_group(parse_liberty(case.read_text()), "ep_dice_lat_1")
    pin = next(group for group in cell.get_groups("pin") if verilog.name_of(group) == "D")
    timing = next(group for group in pin.get_groups("timing") if verilog.timing_type(group) == "setup_falling")
    assert verilog.at_slew(timing.get_groups("rise_constraint")[0], SLEW_NS) == pytest.approx(
        bilinear(constraint(case, "setup_falling", "rise"), SLEW_NS), rel=1e-12)


def test_slew_outside_the_table_fails(tmp_path):
    case = tmp_path / "narrow.lib"
    case.write_text((CASES / "verilog_lat_4x4.lib").read_text().replace('("0.0186, 0.51636, 1.263, 2.5074")', '("0.1, 0.51636, 1.263, 2.5074")'))
    done = characterize("verilog", "--lib", case, "--cells", "ep_dice_lat_1", "--src", ROOT / "cells", "--out", tmp_path / "out")
    assert done.returncode != 0 and "covers 0.1 to 2.5074 ns, not the slew 0.0966 ns" in done.stderr, done.stderr
    with pytest.raises(CharacteriseError, match="not the slew 2.6 ns"):
        verilog.checks(parse_liberty((CASES / "verilog_lat_2x2.lib").read_text()), "ep_dice_lat_1", 2.6)


def test_model_without_notifier_fails(tmp_path):
    source = tmp_path / "src" / "ep_dice_lat_1"
    source.mkdir(parents=True)
    text = (ROOT / "cells" / "ep_dice_lat_1" / "ep_dice_lat_1.v").read_text()
    (source / "ep_dice_lat_1.v").write_text(text.replace("reg IQ, notifier;", "reg IQ;"))
    done = characterize("verilog", "--lib", CASES / "verilog_lat_2x2.lib", "--cells", "ep_dice_lat_1", "--src", tmp_path / "src", "--out", tmp_path / "out")
    assert done.returncode != 0 and "must declare `reg notifier`" in done.stderr, done.stderr
    assert not (tmp_path / "out" / "ep_dice_lat_1.v").exists()


def test_committed_model_has_the_notifier():
    text = COMMITTED.read_text()
    assert re.search(r"(?m)^\s*reg IQ, notifier;", text) and "always @(notifier)" in text
    checks = re.findall(r"\$(setuphold|width) \(.*\);", text)
    assert len(checks) == 3 and all(line.endswith(", notifier);") for line in re.findall(r"\$(?:setuphold|width) \(.*\);", text))
