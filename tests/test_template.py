"""The template deck on the kit's cells and on drawn row cells, and its rule table."""

import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import ROOT
from epiguard import __main__ as deck
from epiguard import template
from epiguard.kit import stdcell

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import draw_template  # noqa: E402

TABLE = ROOT / "rules" / "sg13g2_template.toml"
GRID = 5


def run(tmp_path, gds, table=TABLE, cell="tcell", extra=()):
    argv = ["--path", str(gds), "--topcell", cell, "--template", str(table), "--run_dir", str(tmp_path / "run"),
            *extra]
    code = deck.main(argv)
    if code == 2:
        return code, None, None
    report = json.loads((tmp_path / "run" / f"{cell}.json").read_text())
    failed = {entry["name"] for entry in report["template"]["checks"] if entry["verdict"] == "fail"}
    return code, failed, report


def texts_of(report):
    return {entry["name"]: entry["text"] for entry in report["template"]["checks"]}


def drawn(tmp_path, **changes):
    return draw_template.write(tmp_path / "tcell.gds", **changes)


def table_dbu():
    return template.read_table(TABLE, 0.001)


# the kit's own cells
def test_every_kit_cell_passes(tmp_path, capsys):
    gds = stdcell("gds", "sg13g2_stdcell.gds")
    layout = db.Layout()
    layout.read(str(gds))
    names = sorted(cell.name for cell in layout.top_cells())
    failing = {}
    for name in names:
        code, failed, _ = run(tmp_path, gds, cell=name)
        if code != 0:
            failing[name] = (code, failed)
    capsys.readouterr()
    with capsys.disabled():
        print(f"\ntemplate deck: {len(names) - len(failing)} of {len(names)} sg13g2_stdcell cells pass")
    assert len(names) == tomllib.loads(TABLE.read_text())["row"]["cells"]
    assert not failing


# the drawn cell at the values most kit cells use
def test_drawn_cell_passes(tmp_path):
    code, failed, report = run(tmp_path, drawn(tmp_path))
    assert code == 0 and failed == set()
    assert report["template"]["findings"] == 0 and report["findings"] == 0


def _edge_cases():
    table = table_dbu()
    cases = []
    for name, (low, high) in table.ranges.items():
        for value, verdict in ((low - GRID, "fail"), (low, "pass"), (high, "pass"), (high + GRID, "fail")):
            # a rail short of the side is no stretch at all: test_rail_short_of_the_side
            if name.startswith("rails.") and name.endswith(".reach") and value < 0:
                continue
            cases.append((name, value, verdict))
    return cases


def _changes(name, value):
    """The drawing that puts the figure `name` at `value` dbu and leaves the rest at the defaults,
    and the check that reports it."""
    default = draw_template.DEFAULT
    parts = name.split(".")
    if name == "rails.width":
        return {"VSS_rail": (-220, -220 + value)}, "rails.VSS.width"
    if name in ("rails.VSS.centre", "rails.VDD.centre"):
        return {f"{parts[1]}_rail": (value - 220, value + 220)}, name
    if parts[0] == "rails":
        # rails.SIDE.INDEX.WHAT: stretch 0 is the VSS rail, stretch 1 the VDD rail
        side, net, what = parts[1], ("VSS", "VDD")[int(parts[2])], parts[3]
        if what == "reach":
            reach = list(default["rail_reach"][net])
            reach[("left", "right").index(side)] = value
            return {"rail_reach": {net: tuple(reach)}}, name
        bottom, top = default[f"{net}_rail"]
        return {f"{net}_rail": (value, top) if what == "bottom" else (bottom, value)}, name
    key = parts[0]
    if len(parts) == 2:
        # the extent: the core box moves, and so does every side piece that would hide it
        end = parts[1]
        change = {end: value}
        for side in ("left", "right"):
            change[side] = [(max(bottom, value), top, reach) if end == "bottom" else (bottom, min(top, value), reach)
                            for bottom, top, reach in default[key][side]]
        return {key: change}, name
    side, index, what = parts[1], int(parts[2]), parts[3]
    stretches = [list(stretch) for stretch in default[key][side]]
    stretches[index][("bottom", "top", "reach").index(what)] = value
    return {key: {side: [tuple(stretch) for stretch in stretches]}}, name


# one grid step outside each end fails, the end itself passes; the other figures that the
# drawing moves with it are judged by their own ranges
@pytest.mark.parametrize("name, value, verdict", _edge_cases())
def test_range_ends(tmp_path, name, value, verdict):
    changes, key = _changes(name, value)
    table = table_dbu()
    expected = {check for check, (figure, allowed) in draw_template.figures(**changes).items()
                if not table.ranges[allowed][0] <= figure <= table.ranges[allowed][1]}
    code, failed, report = run(tmp_path, drawn(tmp_path, **changes))
    checked = {entry["name"]: entry for entry in report["template"]["checks"]}
    assert (key in expected) == (verdict == "fail")
    assert failed == expected
    assert checked[key]["value_dbu"] == value
    assert code == (1 if expected else 0)


@pytest.mark.parametrize("changes, expected", [
    ({"height": 3780 + GRID}, {"row.height"}),
    ({"height": 3780 - GRID}, {"row.height"}),
    ({"width": 1920 + GRID}, {"row.width"}),
    ({"width": 1920 - GRID}, {"row.width"}),
    ({"origin": (GRID, 0)}, {"row.origin"}),
    ({"origin": (0, GRID)}, {"row.origin"}),
    ({"pins": ("VSS",)}, {"rails.VDD.pin"}),
    ({"pins": ("VDD",)}, {"rails.VSS.pin"}),
    # without its label the VDD net has no name, so its tap and NWell are on no rail net
    ({"labels": ("VSS",)}, {"rails.VDD.label", "taps.VDD", "wells.nwell"}),
    ({"taps": ("VSS",)}, {"taps.VDD", "wells.nwell"}),
    ({"taps": ("VDD",)}, {"taps.VSS", "wells.substrate"}),
    ({"VSS_tap_on": "A"}, {"taps.VSS", "wells.substrate"}),
])
def test_broken_template_is_found(tmp_path, changes, expected):
    code, failed, _ = run(tmp_path, drawn(tmp_path, **changes))
    assert code == 1
    assert failed == expected


# edges along the side, stretch by stretch (review 4: notches at the seam passed)
def _edited(tmp_path, layer, remove=(), add=(), **changes):
    """The drawn cell with boxes cut from and added to one layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_template.draw(layout, "tcell", **changes)
    index = layout.layer(*draw_template.LAYERS[layer])
    region = db.Region(cell.shapes(index))
    for box in remove:
        region -= db.Region(db.Box(*box))
    for box in add:
        region += db.Region(db.Box(*box))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region.merged())
    gds = tmp_path / "tcell.gds"
    layout.write(str(gds))
    return gds


def test_nwell_notch_at_the_seam(tmp_path):
    # 0.1 um high, cut back to 10 nm inside the right side
    gds = _edited(tmp_path, "NWell", remove=[(1910, 2500, 2300, 2600)])
    code, failed, report = run(tmp_path, gds)
    texts = texts_of(report)
    assert code == 1 and failed == {"nwell.right.0"}
    assert texts["nwell.right.0"] == ("NWell leaves the right side open from y 2.5 to 2.6 um "
                                      "inside its stretch y 1.75 to 4.17 um")


@pytest.mark.parametrize("notch", [(1800, 1900), (4000, 4100)])
def test_reach_cut_short_along_a_stretch(tmp_path, notch):
    # past the side the NWell reaches 0.1 um over 0.1 um of its height and 0.24 um elsewhere
    gds = _edited(tmp_path, "NWell", remove=[(2020, notch[0], 2300, notch[1])])
    code, failed, report = run(tmp_path, gds)
    checked = {entry["name"]: entry for entry in report["template"]["checks"]}
    assert code == 1 and failed == {"nwell.right.0.reach"}
    assert checked["nwell.right.0.reach"]["value_dbu"] == 100
    assert checked["nwell.right.0.reach"]["text"].startswith("NWell reaches 0.1 to 0.24 um past the right side")


def test_tap_psd_short_of_the_side(tmp_path):
    # the tap piece stops 0.1 um inside the right side while the PMOS piece reaches past it
    gds = _edited(tmp_path, "pSD", remove=[(1820, -180, 2100, 180)])
    code, failed, report = run(tmp_path, gds)
    texts = texts_of(report)
    assert code == 1 and failed == {"psd.right.0"}
    assert texts["psd.right.0"] == "no pSD along the right side inside its stretch y -0.18 to 0.18 um"


def test_rail_short_of_the_side(tmp_path):
    code, failed, _ = run(tmp_path, drawn(tmp_path, rail_reach={"VSS": (0, -GRID)}))
    assert code == 1 and failed == {"rails.VSS", "rails.right.0"}


def test_metal1_along_the_side_outside_the_rails(tmp_path):
    gds = _edited(tmp_path, "Metal1", add=[(0, 1500, 300, 1700)])
    code, failed, report = run(tmp_path, gds)
    texts = texts_of(report)
    assert code == 1 and failed == {"rails.left.other"}
    assert texts["rails.left.other"] == ("Metal1 lies along the left side from y 1.5 to 1.7 um, "
                                         "where the kit's cells have none")


# wells and substrate, and gates that make no device
PMOS = {"x": 1200, "y": 2300}
SCHEMATIC = ["--schematic", str(CASES / "tcell_pmos.spice"), "--groups", str(CASES / "tcell.groups.toml")]


def test_drawn_pmos_passes_with_and_without_its_schematic(tmp_path):
    gds = drawn(tmp_path, pmos=PMOS)
    assert run(tmp_path, gds)[:2] == (0, set())
    code, failed, report = run(tmp_path, gds, extra=SCHEMATIC)
    assert (code, failed, report["status"]) == (0, set(), 0)


def test_pmos_gate_out_of_nwell(tmp_path, capsys):
    # moved down with a pSD box of its own, below the NWell
    gds = drawn(tmp_path, pmos={"x": 960, "y": 700, "psd": True, "z": False})
    code, failed, report = run(tmp_path, gds)
    texts = texts_of(report)
    assert code == 1 and failed == {"gates.psd_outside_nwell"}
    assert texts["gates.psd_outside_nwell"] == ("1 gate under pSD outside NWell, which the extraction makes "
                                                "no device of: at (0.96, 1) um")
    # With the schematic the cross-reference finds no twin for its PMOS: exit 2, and the
    # finding stays in the report files and the printed table.
    capsys.readouterr()
    code = deck.main(["--path", str(gds), "--topcell", "tcell", "--template", str(TABLE),
                      "--run_dir", str(tmp_path / "run"), *SCHEMATIC])
    out, err = capsys.readouterr()
    assert code == 2 and "could not be paired" in err
    report = json.loads((tmp_path / "run" / "tcell.json").read_text())
    assert report["status"] == 2 and report["error"] == ("the spacing deck could not run: the schematic's tcell "
                                                         "could not be paired with the layout's")
    assert [entry["name"] for entry in report["template"]["checks"] if entry["verdict"] == "fail"] == \
        ["gates.psd_outside_nwell"]
    table = (tmp_path / "run" / "tcell.txt").read_text()
    assert out == table and "gates.psd_outside_nwell" in table and table.endswith("tcell: exit status 2\n")


def test_gate_in_nwell_outside_psd(tmp_path):
    # the PMOS half's pSD cut away over the gate; its Activ then reads as n-tap, tied to the well
    gds = _edited(tmp_path, "pSD", remove=[(640, 1760, 1280, 3600)], pmos={"x": 960, "y": 2300, "z": False})
    code, failed, _ = run(tmp_path, gds)
    assert code == 1 and failed == {"gates.nwell_outside_psd"}


# NWell split in two, 0.2 um apart; the VDD tap lies in the left piece only
SPLIT = {"nwell_pieces": [(-240, 860), (1060, 2160)], "VDD_tap_span": (0, 860)}


def test_nwell_piece_with_a_pmos_and_no_tap(tmp_path):
    code, failed, report = run(tmp_path, drawn(tmp_path, pmos={"x": 1500, "y": 2300}, **SPLIT))
    texts = texts_of(report)
    assert code == 1 and failed == {"wells.nwell"}
    assert texts["wells.nwell"] == "the NWell piece at (1.61, 2.96) um holds 1 PMOS gate and no n-tap"


def test_two_tapped_nwell_pieces_pass(tmp_path):
    code, failed, report = run(tmp_path, drawn(tmp_path, pmos={"x": 1500, "y": 2300},
                                                nwell_pieces=SPLIT["nwell_pieces"]))
    texts = texts_of(report)
    assert code == 0 and failed == set()
    assert texts["wells.nwell"] == "2 NWell pieces, each on VDD through its n-taps"


def test_wrong_tap_net_is_named(tmp_path):
    _, _, report = run(tmp_path, drawn(tmp_path, VSS_tap_on="A"))
    texts = texts_of(report)
    assert texts["taps.VSS"] == "p-tap under the VSS rail on A"
    assert texts["wells.substrate"] == "substrate on A through 1 p-tap"


def test_no_rail_is_a_finding(tmp_path):
    code, failed, _ = run(tmp_path, drawn(tmp_path, VDD_rail=(3560, 3700)))
    assert code == 1 and "rails.VDD" in failed


def test_marker_gives_the_value_and_the_range(tmp_path):
    run(tmp_path, drawn(tmp_path, nwell={"bottom": 1590}))
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "run" / "tcell.lyrdb"))
    assert database.num_items() == 1
    item = next(database.each_item())
    assert database.category_by_id(item.category_id()).name() == "nwell.bottom"
    strings = [value.string() for value in item.each_value() if value.is_string()]
    assert strings == ["NWell bottom 1.59 um, outside [1.595, 1.75]"]
    boxes = [value.box() for value in item.each_value() if value.is_box()]
    assert boxes and abs(boxes[0].bottom - 1.59) < 1e-9


# a table that cannot be read stops the deck
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("bottom_um = [1.595", "#"), "nwell.bottom_um is missing"),
    (lambda text: text.replace("[psd]", "[implant]"), "unknown table [implant]"),
    (lambda text: text.replace("width_um = [0.44, 0.44]", "width_um = [0.44]"), "a list of two numbers"),
    (lambda text: text.replace("bottom_um = [1.595, 1.75]", "bottom_um = [1.75, 1.595]"), "minimum is above"),
    (lambda text: text.replace("label_layer = [8, 25]", 'label_layer = ["8", 25]'), "[layer, datatype]"),
    (lambda text: text.replace("site_width_um = 0.48", "site_width_um = 0.0"), "must be positive"),
    (lambda text: text.replace("site_width_um = 0.48", "site_width_um = 0.4805"),
     "row.site_width_um = 0.4805 um is not a whole number of database units (0.001 um)"),
    (lambda text: text.replace("height_um = 3.78", 'height_um = "3.78"'), "must be a number"),
    (lambda text: text.replace("reach_um = [0.24, 0.3]", "reach = [0.24, 0.3]", 1), "unknown key nwell.left.0.reach"),
    (lambda text: text.replace("[[nwell.left]]", "[nwell.left]"), "nwell.left must be a list of stretch tables"),
    (lambda text: text.replace("bottom_um = [1.76, 1.76]", "bottom_um = [0.1, 0.1]", 1), "does not lie above"),
])
def test_table_without_a_key_exits_2(tmp_path, capsys, edit, message):
    table = tmp_path / "table.toml"
    text = TABLE.read_text()
    changed = edit(text)
    assert changed != text
    table.write_text(changed)
    code, _, _ = run(tmp_path, drawn(tmp_path), table=table)
    assert code == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("table, message", [
    (CASES / "template_garbled.toml", "does not parse"),
    (CASES / "no_such_table.toml", "does not exist"),
])
def test_table_that_cannot_be_read_exits_2(tmp_path, capsys, table, message):
    code, _, _ = run(tmp_path, drawn(tmp_path), table=table)
    assert code == 2
    assert message in capsys.readouterr().err


# the command line
@pytest.mark.parametrize("argv, message", [
    ([], "nothing to run"),
    (["--template", str(TABLE), "--rules", str(CASES / "rules_1um.toml")], "go with the spacing deck"),
    (["--groups", str(CASES / "pair.groups.toml")], "needs --schematic"),
])
def test_command_line_without_a_deck_exits_2(tmp_path, capsys, argv, message):
    code = deck.main(["--path", str(drawn(tmp_path)), "--topcell", "tcell", "--run_dir", str(tmp_path), *argv])
    assert code == 2
    assert message in capsys.readouterr().err


def test_both_decks_on_the_dice_latch(tmp_path):
    gds = ROOT / "build" / "gds" / "ep_dice_lat_1.gds"
    if not gds.is_file():
        pytest.fail("build/gds/ep_dice_lat_1.gds is missing: run `make gds` before pytest")
    cell = "ep_dice_lat_1"
    extra = ["--schematic", str(ROOT / "cells" / cell / f"{cell}.spice"),
             "--groups", str(ROOT / "cells" / cell / f"{cell}.groups.toml"), "--unjudged", "no minimum in this test"]
    code, failed, report = run(tmp_path, gds, cell=cell, extra=extra)
    assert code == 3 and failed == set()
    assert len(report["spacing"]["pairs"]) == 15
    text = (tmp_path / "run" / f"{cell}.txt").read_text()
    assert "spacing deck on ep_dice_lat_1" in text and "template deck on ep_dice_lat_1" in text
    assert text.endswith("ep_dice_lat_1: exit status 3\n")


def test_a_template_finding_outranks_unjudged_pairs(tmp_path):
    gds = ROOT / "build" / "gds" / "ep_dice_lat_1.gds"
    if not gds.is_file():
        pytest.fail("build/gds/ep_dice_lat_1.gds is missing: run `make gds` before pytest")
    table = tmp_path / "table.toml"
    table.write_text(TABLE.read_text().replace("bottom_um = [1.595, 1.75]", "bottom_um = [1.595, 1.745]"))
    cell = "ep_dice_lat_1"
    extra = ["--schematic", str(ROOT / "cells" / cell / f"{cell}.spice"),
             "--groups", str(ROOT / "cells" / cell / f"{cell}.groups.toml"), "--unjudged", "no minimum in this test"]
    code, failed, _ = run(tmp_path, gds, table=table, cell=cell, extra=extra)
    assert code == 1 and failed == {"nwell.bottom"}
