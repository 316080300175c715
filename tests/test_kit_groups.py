"""The storage-node groups of the kit's flip-flops and latches, held against the kit's own CDL."""

import tomllib
from pathlib import Path

import pytest

from epiguard import kit, spice

KIT_DIR = Path(__file__).resolve().parents[1] / "kit"
FLIP_FLOPS = ("dfrbp_1", "dfrbp_2", "dfrbpq_1", "dfrbpq_2", "sdfbbp_1",
              "sdfrbp_1", "sdfrbp_2", "sdfrbpq_1", "sdfrbpq_2")
LATCHES = ("dlhq_1", "dlhr_1", "dlhrq_1", "dllr_1", "dllrq_1")
GROUPS = {f"sg13g2_{name}": ("master", "slave") for name in FLIP_FLOPS}
GROUPS.update({f"sg13g2_{name}": ("latch",) for name in LATCHES})


def kit_cdl():
    try:
        path = kit.stdcell("cdl", "sg13g2_stdcell.cdl")
    except kit.KitError as missing:
        pytest.fail(f"the kit's CDL cannot be found: {missing}")
    if not path.is_file():
        pytest.fail(f"the kit's CDL {path} does not exist: PDK_ROOT must hold a complete {kit.NAME}")
    return path


@pytest.fixture(scope="module")
def netlist():
    return spice.read(kit_cdl())


def load(cell):
    with open(KIT_DIR / f"{cell}.groups.toml", "rb") as handle:
        return tomllib.load(handle)


# channel graph
def transistors(subckt):
    """(drain, gate, source) of every MOS of the subcircuit."""
    found = []
    for element in subckt.elements:
        if element.positional and element.positional[-1].lower() in spice.DEVICE_MODELS:
            drain, gate, source = element.positional[:3]
            found.append((drain, gate, source))
    return found


def channel_group(devices, net):
    """The nets reached from `net` through MOS channels, the rails left out."""
    if net in kit.RAILS:
        return set()
    seen, todo = {net}, [net]
    while todo:
        here = todo.pop()
        for drain, _, source in devices:
            for end, other in ((drain, source), (source, drain)):
                if end == here and other not in kit.RAILS and other not in seen:
                    seen.add(other)
                    todo.append(other)
    return seen


def drives(subckt, a, b):
    """True when `a` gates a MOS whose drain or source is channel-connected to `b`."""
    devices = transistors(subckt)
    return any(b in channel_group(devices, drain) | channel_group(devices, source)
               for drain, gate, source in devices if gate == a)


def is_loop(subckt, a, b):
    return a != b and drives(subckt, a, b) and drives(subckt, b, a)


# files
def test_exactly_the_fourteen_cells():
    assert sorted(path.name for path in KIT_DIR.glob("*.groups.toml")) == \
        sorted(f"{cell}.groups.toml" for cell in GROUPS)


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_schema(cell):
    groups = load(cell)
    assert groups.get("kind") == "reference"
    storage = groups.get("storage")
    assert isinstance(storage, dict), f"{cell} has no [storage] table"
    assert sorted(storage) == sorted(GROUPS[cell])
    for name, nets in storage.items():
        assert isinstance(nets, list) and len(nets) == 2, f"{cell} {name} must list two nets"
        assert all(isinstance(net, str) for net in nets), f"{cell} {name}: {nets}"
        assert nets[0] != nets[1], f"{cell} {name} names {nets[0]} twice"


# against the CDL
@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_nets_are_internal(netlist, cell):
    subckt = netlist.subckt(cell)
    nets = {node for element in subckt.elements for node in element.positional[:-1]}
    for name, pair in load(cell)["storage"].items():
        for net in pair:
            assert net in nets, f"{cell} {name}: {net} is not a net of {subckt.name} in the kit's CDL"
            assert net not in kit.RAILS, f"{cell} {name}: {net} is a rail"
            assert net not in subckt.ports, f"{cell} {name}: {net} is a port of {subckt.name}"


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_pairs_are_feedback_loops(netlist, cell):
    subckt = netlist.subckt(cell)
    for name, (a, b) in load(cell)["storage"].items():
        assert drives(subckt, a, b), f"{cell} {name}: {a} does not drive {b}"
        assert drives(subckt, b, a), f"{cell} {name}: {b} does not drive {a}"


# pairs that must be refused
@pytest.mark.parametrize("cell, a, b", [
    ("sg13g2_dlhq_1", "D", "Q"),
    # qint never drives Db
    ("sg13g2_dlhq_1", "Db", "qint"),
    ("sg13g2_dlhq_1", "GATE_B", "qint"),
    # master to slave, one way only
    ("sg13g2_dfrbp_1", "net4", "net5"),
    ("sg13g2_dfrbp_1", "net6", "net2"),
    ("sg13g2_sdfbbp_1", "DbLatchM", "DbbLatch2"),
])
def test_not_a_loop(netlist, cell, a, b):
    subckt = netlist.subckt(cell)
    assert not is_loop(subckt, a, b)
    assert not is_loop(subckt, b, a)


def test_loop_on_a_small_latch():
    subckt = spice.parse("""* two inverters in a ring, and a third hung on the ring
.subckt ring A VDD VSS
MN0 y x VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 y x VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 x y VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 x y VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 z y VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 z y VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN3 x A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends ring
""").subckt("ring")
    assert is_loop(subckt, "x", "y") and is_loop(subckt, "y", "x")
    assert not is_loop(subckt, "y", "z")
    assert not is_loop(subckt, "A", "x")
    assert not is_loop(subckt, "x", "x")


def test_missing_cdl_is_named(tmp_path, monkeypatch):
    (tmp_path / kit.NAME).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="sg13g2_stdcell.cdl does not exist"):
        kit_cdl()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match="cannot be found"):
        kit_cdl()
