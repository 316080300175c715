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
            cases.append((name, value, verdict))
    return cases


def _changes(name, value):
    """The drawing that puts the figure `name` at `value` dbu and leaves the rest at the defaults."""
    parts = name.split(".")
    if parts[0] in ("nwell", "psd"):
        return {parts[0]: {parts[1]: value}}
    if name == "rails.width":
        return {"VSS_rail": (-220, -220 + value)}
    if name == "rails.VSS.centre":
        return {"VSS_rail": (value - 220, value + 220)}
    if name == "rails.VDD.centre":
        return {"VDD_rail": (value - 220, value + 220)}
    raise KeyError(name)


# one grid step outside each end fails, the end itself passes
@pytest.mark.parametrize("name, value, verdict", _edge_cases())
def test_range_ends(tmp_path, name, value, verdict):
    code, failed, report = run(tmp_path, drawn(tmp_path, **_changes(name, value)))
    checked = {entry["name"]: entry for entry in report["template"]["checks"]}
    if name == "rails.width":
        # the width moves the top edge only, so the centre line moves by half a step too
        key = "rails.VSS.width"
        assert failed - {"rails.VSS.centre"} == ({key} if verdict == "fail" else set())
    else:
        key = name
        assert failed == ({key} if verdict == "fail" else set())
    assert checked[key]["value_dbu"] == value
    assert code == (1 if verdict == "fail" else 0)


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
    ({"labels": ("VSS",)}, {"rails.VDD.label", "taps.VDD", "taps.nwell"}),
    ({"taps": ("VSS",)}, {"taps.VDD", "taps.nwell"}),
    ({"taps": ("VDD",)}, {"taps.VSS", "taps.pwell"}),
    ({"VSS_tap_on": "A"}, {"taps.VSS", "taps.pwell"}),
])
def test_broken_template_is_found(tmp_path, changes, expected):
    code, failed, _ = run(tmp_path, drawn(tmp_path, **changes))
    assert code == 1
    assert failed == expected


# An edge is the extent of every piece of the layer, whichever piece reaches further.
@pytest.mark.parametrize("tap_past, pmos_past", [(70, 305), (305, 70)])
def test_edge_takes_the_piece_that_reaches_further(tmp_path, tap_past, pmos_past):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_template.draw(layout, "tcell")
    psd = layout.layer(14, 0)
    cell.shapes(psd).clear()
    cell.shapes(psd).insert(db.Box(-tap_past, -180, 1990, 180))
    cell.shapes(psd).insert(db.Box(-pmos_past, 1760, 1990, 3600))
    gds = tmp_path / "tcell.gds"
    layout.write(str(gds))
    code, failed, report = run(tmp_path, gds)
    checked = {entry["name"]: entry for entry in report["template"]["checks"]}
    assert code == 1 and failed == {"psd.past_left"}
    assert checked["psd.past_left"]["value_dbu"] == 305


def test_wrong_tap_net_is_named(tmp_path):
    _, _, report = run(tmp_path, drawn(tmp_path, VSS_tap_on="A"))
    texts = {entry["name"]: entry["text"] for entry in report["template"]["checks"]}
    assert texts["taps.VSS"] == "p-tap under the VSS rail on A"
    assert texts["taps.pwell"] == "substrate on A"


def test_no_rail_is_a_finding(tmp_path):
    code, failed, _ = run(tmp_path, drawn(tmp_path, VDD_rail=(3560, 3700)))
    assert code == 1 and "rails.VDD" in failed


def test_marker_gives_the_value_and_the_range(tmp_path):
    run(tmp_path, drawn(tmp_path, nwell={"bottom": 1755}))
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "run" / "tcell.lyrdb"))
    assert database.num_items() == 1
    item = next(database.each_item())
    assert database.category_by_id(item.category_id()).name() == "nwell.bottom"
    strings = [value.string() for value in item.each_value() if value.is_string()]
    assert strings == ["NWell bottom 1.755 um, outside [1.595, 1.75]"]
    boxes = [value.box() for value in item.each_value() if value.is_box()]
    assert boxes and abs(boxes[0].bottom - 1.755) < 1e-9


# a table that cannot be read stops the deck
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("bottom_um = [1.595", "#"), "nwell.bottom_um is missing"),
    (lambda text: text.replace("[psd]", "[implant]"), "unknown table [implant]"),
    (lambda text: text.replace("width_um = [0.44, 0.44]", "width_um = [0.44]"), "a list of two numbers"),
    (lambda text: text.replace("bottom_um = [1.595, 1.75]", "bottom_um = [1.75, 1.595]"), "minimum is above"),
    (lambda text: text.replace("label_layer = [8, 25]", 'label_layer = ["8", 25]'), "[layer, datatype]"),
    (lambda text: text.replace("site_width_um = 0.48", "site_width_um = 0.0"), "must be positive"),
    (lambda text: text.replace("height_um = 3.78", 'height_um = "3.78"'), "must be a number"),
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
    assert len(report["spacing"]["pairs"]) == 6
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
