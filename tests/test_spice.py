"""Tests of the one SPICE reader, epiguard.spice."""

from decimal import Decimal

import pytest

from epiguard import spice

CELL = """* a test input of epiguard.spice
.subckt inv A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w = 0.8u l=0.13u
.ends inv
"""


def elements(text):
    return [element.words for element in spice.parse(text).subckt("inv").elements]


@pytest.mark.parametrize("line", [
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
    "XN0\tY\tA\tVSS\tVSS\tsg13_lv_nmos\tw=0.5u\tl=0.13u",
    "  XN0 Y A  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ",
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ a dollar comment",
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\t$ after a tab",
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; a semicolon comment",
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u;right after",
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u // a slash comment",
    "XN0 Y A VSS VSS\n* a comment between\n+ sg13_lv_nmos w=0.5u\n+ l=0.13u",
])
def test_spacing_comments_and_continuations(line):
    text = CELL.replace("XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u", line)
    assert elements(text)[0] == ["XN0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "w=0.5u", "l=0.13u"]
    assert elements(text)[1][-2:] == ["w=0.8u", "l=0.13u"]


def test_dollar_inside_a_name_is_kept():
    text = CELL.replace("XN0 Y A VSS", "XN0 n$1 A VSS").replace(".ends", "XN1 Y n$1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends")
    assert elements(text)[0][1] == "n$1" and elements(text)[2][2] == "n$1"


def test_full_line_comments_are_dropped():
    netlist = spice.parse("* title\n  * indented\n" + CELL)
    assert [line for _, line in netlist.lines][0] == ".subckt inv A Y VDD VSS"
    assert netlist.subckt("INV").ports == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (".ends\n", ".ends with no .subckt open"),
    (".subckt inv A Y\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "has no .ends"),
    (CELL + CELL.replace("* a test", "* again"), "defined twice"),
    ("+ w=1u\n" + CELL, "continuation line with nothing before it"),
    (".subckt inv A Y\n.subckt buf A Y\n.ends\n.ends\n", "nested subcircuits are not read"),
    (".subckt inv A Y\n.include other.spice\n.ends\n", ".include inside .subckt inv"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text, "case.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, wanted", [
    ("0.64u", "6.4e-7"), ("130.00n", "1.3e-7"), ("1e-6", "1e-6"), ("2meg", "2e6"), ("10kohm", "1e4"),
    ("1.5pF", "1.5e-12"), ("80f", "8e-14"), ("1m", "1e-3"), ("1M", "1e-3"), ("-3", "-3"), (".5", "0.5"),
])
def test_values(text, wanted):
    assert spice.value(text) == Decimal(wanted)


@pytest.mark.parametrize("text", ["0.5q", "", "u", "1..2", "1e"])
def test_bad_values_fail(text):
    with pytest.raises(ValueError):
        spice.value(text)


def test_flat_devices_through_instances():
    text = CELL + ".subckt buf A Y VDD VSS\nX1 A n VDD VSS inv m=2\nX2 n Y VDD VSS INV\n.ends\n"
    ports, devices = spice.flat_devices(spice.parse(text), "buf")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [device[1:5] for device in devices] == [("n", "A", "VSS", "VSS"), ("n", "A", "VDD", "VDD"),
                                                   ("Y", "n", "VSS", "VSS"), ("Y", "n", "VDD", "VDD")]
    assert [device[7] for device in devices] == [2, 2, 1, 1]
    assert devices[0][5:7] == (Decimal("0.5"), Decimal("0.13"))
