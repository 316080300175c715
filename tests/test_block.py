"""The block ep_cfgreg8: copies that share only their declared nets and sit in bands of their own,
and its testbench in Icarus as written and as routed."""

import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from epiguard import kit, placement

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "ep_cfgreg8" / "ep_cfgreg8.v"
ROUTED = ROOT / "build" / "block" / "6_final.v"
ROUTED_DEF = ROOT / "build" / "block" / "6_final.def"
CONFIG = ROOT / "block" / "ep_cfgreg8" / "config.mk"
KIT_LEF = kit.stdcell("lef", "sg13g2_stdcell.lef")
BENCH = ROOT / "tests" / "cases" / "tb_ep_cfgreg8.v"
STATEMENT = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*$", re.S)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
COPY = re.compile(r"bit(\d)_([abc])_(\w+)$")
SHARED_PORTS = {"load_a", "load_b", "load_c", "rst_n"}
WRITTEN_COUNT = 8 * (3 * 5 + 2 + 4)


def instances(path):
    """{instance: (cell, {pin: net})} of a structural netlist, one statement at a time."""
    if not path.is_file():
        pytest.fail(f"{path} does not exist (the routed netlist comes from `make block`)")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    found = {}
    for statement in text.split(";"):
        match = STATEMENT.match(statement)
        if match and match.group(1) not in ("module", "input", "output", "wire"):
            found[match.group(2)] = (match.group(1), dict(PIN.findall(match.group(3))))
    return found


@pytest.mark.parametrize("netlist", [NETLIST, ROUTED], ids=["written", "routed"])
def test_every_copy_holds_its_own_voters_mux_filter_and_flop(netlist):
    """As written, and after routing, where no filter (X = A) may have been removed as a buffer."""
    found = instances(netlist)
    if netlist == NETLIST:
        assert len(found) == WRITTEN_COUNT, sorted(found)
    roles = defaultdict(dict)
    for name, (cell, _) in found.items():
        match = COPY.match(name)
        if match:
            roles[match.group(1, 2)][match.group(3)] = cell
    assert len(roles) == 24
    for copy, cells in roles.items():
        assert cells == {"ldv": "ep_maj3_1", "fbv": "ep_maj3_1", "mux": "sg13g2_mux2_1", "rstf": "ep_tfilt_1",
                         "ff": "sg13g2_dfrbp_1"}, copy


@pytest.mark.parametrize("netlist", [NETLIST, ROUTED], ids=["written", "routed"])
def test_only_declared_nets_reach_more_than_one_copy(netlist):
    found = instances(netlist)
    added = {cell for name, (cell, _) in found.items() if not re.match(r"bit\d_", name)}
    # the flow adds clock buffers, and CTS dummy loads (clkloadN) that are buffers or inverters
    assert len(found) >= WRITTEN_COUNT and added <= {"sg13g2_buf_4", "sg13g2_buf_1", "sg13g2_inv_1"}, sorted(added)
    reach = defaultdict(set)
    for name, (_, pins) in found.items():
        match = COPY.match(name)
        if match:
            for net in pins.values():
                if net:
                    reach[net].add(match.group(1, 2))

    # each clock tree, buffers included, ends at its own copy's flops
    for clock in ("clk_a", "clk_b", "clk_c"):
        sinks = {letter for net, copies in reach.items() if net == clock or net.endswith("_" + clock) for _, letter in copies}
        assert sinks == {clock[-1]}, f"{clock} reaches copies {sorted(sinks)}"

    # a copy's Q feeds the other copies' feedback voters of its own bit
    for net, copies in reach.items():
        letters = {letter for _, letter in copies}
        bits = {bit for bit, _ in copies}
        if len(letters) > 1:
            declared = SHARED_PORTS | {f"din[{bit}]" for bit in bits} | {f"bit{bit}_{k}_q" for bit in bits for k in "abc"}
            assert net in declared, f"{net} reaches copies {sorted(copies)}"
            assert len(bits) == 1 or net in SHARED_PORTS, net


@pytest.mark.parametrize("netlist", [NETLIST, ROUTED], ids=["written", "routed"])
def test_testbench_passes_in_icarus(tmp_path, netlist):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    models = kit.stdcell("verilog")
    sources = [models / "sg13g2_udp.v", models / "sg13g2_stdcell.v", ROOT / "verilog" / "ep_maj3_1.v",
               ROOT / "verilog" / "ep_dice_lat_1.v", ROOT / "verilog" / "ep_tfilt_1.v",
               ROOT / "verilog" / "ep_tmr_dfrbp_1.v", netlist, BENCH]
    for source in sources:
        assert source.is_file(), f"{source} does not exist (the routed netlist comes from `make block`)"

    # Icarus cannot read the kit models' ifnone edge paths, so their specify blocks are left out
    compiled = tmp_path / "tb.vvp"
    done = subprocess.run(["iverilog", "-gno-specify", "-o", str(compiled), "-s", "tb_ep_cfgreg8", *map(str, sources)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    assert "PASS" in run.stdout.splitlines(), run.stdout



def judge_placement(path):
    if not path.is_file():
        pytest.fail(f"{path} does not exist (the routed DEF comes from `make block`)")
    sizes = placement.macro_sizes([KIT_LEF, *sorted((ROOT / "build" / "lef").glob("ep_*.lef"))])
    return placement.judge(placement.read_def(path), sizes, placement.strip_width(CONFIG))


def test_each_copy_and_its_clock_tree_sit_in_their_own_band():
    figures, findings = judge_placement(ROUTED_DEF)
    assert findings == []
    strip = placement.strip_width(CONFIG)
    assert figures["cells"][0] >= strip and figures["buffers"][0] >= strip, figures
    trees = placement.clock_trees(placement.read_def(ROUTED_DEF))
    assert all(len(cells) >= 1 for cells in trees.values()), trees


def moved(tmp_path, name, band_of_y):
    """A copy of the routed DEF with `name` moved to the first row that band_of_y(bands) gives."""
    design = placement.read_def(ROUTED_DEF)
    y = band_of_y(placement.bands(placement.core_box(design), placement.strip_width(CONFIG)))
    lines = ROUTED_DEF.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if line.strip().startswith(f"- {name} ")]
    assert len(found) == 1, name
    line = lines[found[0]]
    place = re.search(r"PLACED \( (-?\d+) (-?\d+) \) (\w+)", line)
    lines[found[0]] = line[:place.start()] + f"PLACED ( {place.group(1)} {y} ) {place.group(3)}" + line[place.end():]
    path = tmp_path / "6_final.def"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name, band_of_y, finding", [
    ("bit3_a_ff", lambda bands: bands["b"][1], "bit3_a_ff of copy a lies outside band a, in band b"),
    ("bit3_a_ff", lambda bands: bands["a"][3], "bit3_a_ff of copy a lies outside band a, in a strip"),
    ("clkbuf_0_clk_b", lambda bands: bands["b"][3], "clkbuf_0_clk_b of copy b lies outside band b, in a strip"),
], ids=["flop-into-band-b", "flop-into-strip", "clock-buffer-out-of-band"])
def test_a_cell_moved_out_of_its_band_fails(tmp_path, name, band_of_y, finding):
    _, findings = judge_placement(moved(tmp_path, name, band_of_y))
    assert finding in findings, findings
