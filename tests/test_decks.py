"""The spacing deck and its command line on drawn cases and on the kit's cells."""

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from epiguard import __main__ as deck
from epiguard import crosscheck, groups, netlist, spacing
from epiguard.kit import stdcell
from epiguard.netlist import DeckError

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import draw_cases  # noqa: E402


def run_deck(tmp_path, gds, cell, schematic, group_file, rules=None, unjudged=None):
    argv = ["--path", str(gds), "--topcell", cell, "--schematic", str(schematic),
            "--groups", str(group_file), "--run_dir", str(tmp_path / "run")]
    if rules:
        argv += ["--rules", str(rules)]
    if unjudged is not None:
        argv += ["--unjudged", unjudged]
    code = deck.main(argv)
    report = tmp_path / "run" / f"{cell}.json"
    return code, json.loads(report.read_text()) if code != 2 else None


def pair_case(tmp_path, gap):
    return draw_cases.pair(tmp_path / f"pair_{gap}.gds", gap)


# pair minimum, 1 dbu either side
@pytest.mark.parametrize("gap, code, verdict", [(999, 1, "fail"), (1000, 0, "pass"), (1001, 0, "pass")])
def test_pair_minimum_edges(tmp_path, gap, code, verdict):
    found, report = run_deck(tmp_path, pair_case(tmp_path, gap), "pair", CASES / "pair.spice",
                             CASES / "pair.groups.toml", CASES / "rules_1um.toml")
    assert found == code
    (measure,) = report["spacing"]["pairs"]
    assert measure["distance_dbu"] == gap
    assert measure["minimum_dbu"] == 1000
    assert measure["verdict"] == verdict
    assert report["findings"] == (1 if verdict == "fail" else 0)
    assert all(row.agree for row in crosscheck.check(tmp_path / "run" / "pair.json"))


def test_marker_database_draws_the_segment(tmp_path):
    import klayout.rdb as rdb
    run_deck(tmp_path, pair_case(tmp_path, 999), "pair", CASES / "pair.spice", CASES / "pair.groups.toml",
             CASES / "rules_1um.toml")
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "run" / "pair.lyrdb"))
    assert database.num_items() == 1
    item = next(database.each_item())
    edges = [value.edge() for value in item.each_value() if value.is_edge()]
    assert len(edges) == 1 and abs(edges[0].length() - 0.999) < 1e-9
    texts = [value.string() for value in item.each_value() if value.is_string()]
    assert any("0.999 um" in text and "fail" in text for text in texts)


@pytest.mark.parametrize("near_first", [True, False])
def test_split_node_takes_the_nearer_piece(tmp_path, near_first):
    gds = draw_cases.split(tmp_path / "split.gds", near_first)
    code, report = run_deck(tmp_path, gds, "split", CASES / "split.spice", CASES / "pair.groups.toml",
                            CASES / "rules_1um.toml")
    assert code == 0
    assert len(report["spacing"]["nodes"]["a"]["seeds"]) == 2
    assert report["spacing"]["pairs"][0]["distance_dbu"] == 1200
    assert all(row.agree for row in crosscheck.check(tmp_path / "run" / "split.json"))


def test_l_shaped_drain_against_a_hand_figure(tmp_path):
    # A's upright ends at x = 730 and B's drain starts at x = 830 with their y ranges overlapping
    # (0..500 and 200..700); the arm's top (y = 0) is 200 below B, so 830 - 730 = 100 dbu
    gds = draw_cases.lshape(tmp_path / "lshape.gds")
    code, report = run_deck(tmp_path, gds, "lshape", CASES / "lshape.spice", CASES / "pair.groups.toml",
                            CASES / "rules_1um.toml")
    assert code == 1
    assert report["spacing"]["pairs"][0]["distance_dbu"] == 100
    rows = crosscheck.check(tmp_path / "run" / "lshape.json")
    assert all(row.agree for row in rows)


# least distance, both orders
def _region(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region


@pytest.mark.parametrize("order", [0, 1])
def test_least_distance_is_the_smaller_of_two_pieces(order):
    near, far = (0, 0, 100, 100), (0, 700, 100, 800)
    node = _region(*((near, far) if order == 0 else (far, near)))
    other = _region((400, 0, 500, 100))
    assert spacing.least_distance(node, other)[0] == 300
    assert spacing.least_distance(other, node)[0] == 300


def test_least_distance_corner_to_corner():
    distance, (first, second) = spacing.least_distance(_region((0, 0, 100, 100)), _region((400, 500, 500, 600)))
    assert distance == 500
    assert first == (100, 100) and second == (400, 500)


def test_seeds_lie_inside_an_l():
    region = db.Region(db.Polygon([db.Point(0, 0), db.Point(0, 1000), db.Point(100, 1000), db.Point(100, 100),
                                   db.Point(1000, 100), db.Point(1000, 0)]))
    (seed,) = netlist.seeds(region)
    assert region.interacting(db.Region(db.Box(int(seed[0]), int(seed[1]), int(seed[0]) + 1,
                                               int(seed[1]) + 1))).count() == 1


# inputs the deck cannot run on
@pytest.mark.parametrize("group_file, schematic, rules, message", [
    ("nodrain.groups.toml", "pair.spice", "rules_1um.toml", "node G1 has no drain diffusion"),
    ("missing_node.groups.toml", "pair.spice", "rules_1um.toml", "node z is not a net of the schematic"),
    ("garbled.groups.toml", "pair.spice", "rules_1um.toml", "does not parse"),
    ("pair.groups.toml", "pair_extra.spice", "rules_1um.toml", "cross-reference with"),
    ("pair.groups.toml", "pair.spice", "rules_garbled.toml", "rules file"),
    ("pair.groups.toml", "pair.spice", "no_such.toml", "rules file"),
    ("pair.groups.toml", "no_such.spice", "rules_1um.toml", "does not exist"),
    ("pair.groups.toml", "pair_noends.spice", "rules_1um.toml", ".subckt pair of line 2 has no .ends"),
    ("pair.groups.toml", "binary.spice", "rules_1um.toml", "is a binary file, not SPICE text: byte 3 is NUL"),
])
def test_cannot_run_exits_2(tmp_path, capsys, group_file, schematic, rules, message):
    code, _ = run_deck(tmp_path, pair_case(tmp_path, 1000), "pair", CASES / schematic, CASES / group_file,
                       CASES / rules if rules else None)
    assert code == 2
    err = capsys.readouterr().err
    assert message in err
    # the message names the cause, not the KLayout method that met it
    assert not err.rstrip().endswith((".read", "Netlist.read", "Layout.read"))


def test_unreadable_gds_is_named_without_klayout_internals(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a GDS file")
    code, _ = run_deck(tmp_path, gds, "pair", CASES / "pair.spice", CASES / "pair.groups.toml",
                       CASES / "rules_1um.toml")
    err = capsys.readouterr().err
    assert code == 2
    assert err == f"epiguard: pair: cannot read GDS {gds}: Stream has unknown format: {gds}\n"


# a run that stops leaves no report of an earlier run behind
def test_failed_run_leaves_no_earlier_report(tmp_path, capsys):
    gds = pair_case(tmp_path, 1000)
    code, _ = run_deck(tmp_path, gds, "pair", CASES / "pair.spice", CASES / "pair.groups.toml",
                       CASES / "rules_1um.toml")
    names = ["pair.lyrdb", "pair.json", "pair.txt"]
    assert code == 0 and all((tmp_path / "run" / name).is_file() for name in names)
    assert (tmp_path / "run" / "pair.txt").read_text().endswith("pair: exit status 0\n")
    code, _ = run_deck(tmp_path, tmp_path / "missing.gds", "pair", CASES / "pair.spice",
                       CASES / "pair.groups.toml", CASES / "rules_1um.toml")
    assert code == 2 and "missing.gds does not exist" in capsys.readouterr().err
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == []


# garbled rules files
@pytest.mark.parametrize("text, message", [
    ("[spacing]\npair_min_um = 0.0\n", "must be a positive number"),
    ("[spacing]\npair_min_um = -1.0\n", "must be a positive number"),
    ('[spacing]\npair_min_um = "1.0"\n', "must be a positive number"),
    ("[spacing]\npair_min_um = true\n", "must be a positive number"),
    ("[spacing]\npair_min_um = nan\n", "must be a positive number"),
    ("[spacing]\ncopy_min_um = inf\n", "must be a positive number"),
    ("[spacing]\npair_min_um = 0.0004\n", "below one database unit"),
    ("[spacing]\npair_min_um = 1.0004\n", "spacing.pair_min_um = 1.0004 um is not a whole number of database units"),
    ("[spacing]\ncopy_min_um = 0.9996\n", "spacing.copy_min_um = 0.9996 um is not a whole number of database units"),
    ("[spacing]\npair_min = 1.0\n", "unknown key pair_min in [spacing]"),
    ("[spacing]\npair_min_um = 1.0\npair_min_dbu = 1001\n", "spacing.pair_min_dbu = 1001 is not spacing.pair_min_um"),
    ("[spacing]\npair_min_dbu = 1000\n", "spacing.pair_min_dbu is given without spacing.pair_min_um"),
    ("[spacing]\npair_min_um = 1.0\npair_min_dbu = 1000.0\n", "spacing.pair_min_dbu = 1000.0 is not"),
    ("spacing = 1.0\n", "spacing must be a table"),
])
def test_garbled_rules_exit_2(tmp_path, capsys, text, message):
    rules = tmp_path / "rules.toml"
    rules.write_text(text)
    code, _ = run_deck(tmp_path, pair_case(tmp_path, 1000), "pair", CASES / "pair.spice", CASES / "pair.groups.toml",
                       rules)
    assert code == 2
    assert message in capsys.readouterr().err


# unjudged spacings, exit 3
def test_unjudged_pair_is_measured_and_reported(tmp_path):
    code, report = run_deck(tmp_path, pair_case(tmp_path, 999), "pair", CASES / "pair.spice",
                            CASES / "pair.groups.toml", unjudged="no minimum yet")
    assert code == 3 and report["status"] == 3
    (measure,) = report["spacing"]["pairs"]
    assert (measure["distance_dbu"], measure["minimum_dbu"], measure["verdict"]) == (999, None, "report")
    assert report["unjudged"] == [{"kind": "pair", "count": 1, "reason": "no minimum yet"}]
    assert report["notes"] == ["1 pair spacing unjudged: no minimum yet"]
    assert "note: 1 pair spacing unjudged: no minimum yet" in (tmp_path / "run" / "pair.txt").read_text()


def test_no_rules_file_and_no_reason_exits_3(tmp_path):
    code, report = run_deck(tmp_path, pair_case(tmp_path, 999), "pair", CASES / "pair.spice",
                            CASES / "pair.groups.toml")
    assert code == 3 and report["status"] == 3
    assert report["notes"] == ["1 pair spacing unjudged: no rules file was given"]


def test_rules_without_the_pair_minimum_leave_the_pair_unjudged(tmp_path):
    code, report = run_deck(tmp_path, pair_case(tmp_path, 999), "pair", CASES / "pair.spice",
                            CASES / "pair.groups.toml", CASES / "rules_no_pair.toml")
    assert code == 3
    assert report["notes"] == [f"1 pair spacing unjudged: rules file {CASES / 'rules_no_pair.toml'} "
                               f"has no spacing.pair_min_um"]


def test_marker_database_states_what_is_unjudged(tmp_path):
    import klayout.rdb as rdb
    run_deck(tmp_path, pair_case(tmp_path, 999), "pair", CASES / "pair.spice", CASES / "pair.groups.toml",
             unjudged="no minimum yet")
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "run" / "pair.lyrdb"))
    assert database.description == "status 3; 1 pair spacing unjudged: no minimum yet"
    texts = [value.string() for value in next(database.each_item()).each_value() if value.is_string()]
    assert texts == ["a to b: 0.999 um, unjudged, no minimum yet"]


@pytest.mark.parametrize("reason", ["", " "])
def test_unjudged_needs_a_reason(tmp_path, capsys, reason):
    code, _ = run_deck(tmp_path, pair_case(tmp_path, 1000), "pair", CASES / "pair.spice", CASES / "pair.groups.toml",
                       unjudged=reason)
    assert code == 2
    assert "--unjudged needs the reason" in capsys.readouterr().err


@pytest.mark.parametrize("gap, code", [(999, 1), (1000, 0)])
def test_unjudged_with_rules_that_hold_every_minimum(tmp_path, gap, code):
    found, report = run_deck(tmp_path, pair_case(tmp_path, gap), "pair", CASES / "pair.spice",
                             CASES / "pair.groups.toml", CASES / "rules_1um.toml", unjudged="no minimum yet")
    assert found == code
    assert report["unjudged"] == [] and report["notes"] == []


# copies without their minimum
def tmr_case(tmp_path, gap, rules, unjudged=None):
    gds = draw_cases.copies(tmp_path / f"tmr_{gap}.gds", gap)
    return run_deck(tmp_path, gds, "tmr", CASES / "tmr.spice", CASES / "tmr.groups.toml", rules, unjudged)


def test_copies_without_their_minimum_exit_3(tmp_path):
    code, report = tmr_case(tmp_path, 1000, CASES / "rules_pair_only.toml")
    assert code == 3
    verdicts = [(pair["kind"], pair["verdict"]) for pair in report["spacing"]["pairs"]]
    assert verdicts == [("pair", "pass"), ("copy", "report"), ("copy", "report"), ("copy", "report")]
    assert report["unjudged"] == [{"kind": "copy", "count": 3, "reason": f"rules file {CASES / 'rules_pair_only.toml'} "
                                                                          f"has no spacing.copy_min_um"}]
    assert all(row.agree for row in crosscheck.check(tmp_path / "run" / "tmr.json"))


def test_a_finding_outranks_unjudged_copies(tmp_path):
    code, report = tmr_case(tmp_path, 999, CASES / "rules_pair_only.toml")
    assert code == 1 and report["status"] == 1
    assert report["findings"] == 1
    assert [entry["kind"] for entry in report["unjudged"]] == ["copy"]


def test_unjudged_reason_goes_with_the_minimum_the_rules_lack(tmp_path):
    code, report = tmr_case(tmp_path, 1000, CASES / "rules_pair_only.toml", unjudged="no copy minimum yet")
    assert code == 3
    assert report["notes"] == [f"3 copy spacings unjudged: no copy minimum yet (rules file "
                               f"{CASES / 'rules_pair_only.toml'} has no spacing.copy_min_um)"]


def test_copies_with_both_minima_exit_0(tmp_path):
    code, report = tmr_case(tmp_path, 1000, CASES / "rules_1um.toml")
    assert code == 0
    assert [pair["distance_dbu"] for pair in report["spacing"]["pairs"]] == [1000, 1000, 2730, 1430]


# least pair of the DICE latch
def test_least_pair_of_the_dice_latch_against_a_minimum_either_side(tmp_path):
    cell = "ep_dice_lat_1"
    files = (Path(f"build/gds/{cell}.gds"), cell, Path(f"cells/{cell}/{cell}.spice"),
             Path(f"cells/{cell}/{cell}.groups.toml"))
    code, report = run_deck(tmp_path / "measure", *files, unjudged="measuring")
    assert code == 3
    distances = [pair["distance_dbu"] for pair in report["spacing"]["pairs"]]
    least = min(distances)
    assert least == round(least) and len(set(distances)) > 1
    for minimum, expected in ((least - 1, 0), (least + 1, 1)):
        rules = tmp_path / f"rules_{minimum:.0f}.toml"
        rules.write_text(f"[spacing]\npair_min_um = {minimum / 1000:.3f}\n")
        code, report = run_deck(tmp_path / f"judge_{minimum:.0f}", *files, rules)
        assert code == expected and report["status"] == expected
        failed = [pair["distance_dbu"] for pair in report["spacing"]["pairs"] if pair["verdict"] == "fail"]
        assert failed == ([least] * distances.count(least) if expected else [])


def test_incomplete_cross_reference_names_the_net(tmp_path, capsys):
    run_deck(tmp_path, pair_case(tmp_path, 1000), "pair", CASES / "pair_extra.spice", CASES / "pair.groups.toml",
             CASES / "rules_1um.toml")
    err = capsys.readouterr().err
    assert "without a layout net" in err, err
    named = err.split("without a layout net:")[1].split("\n")[0].split(";")[0]
    assert "C" in [name.strip() for name in named.split(",")], err


# N2 10 nm off its schematic
@pytest.mark.parametrize("length, width, layout_size", [(140, 500, "W 0.5 L 0.14 um"), (130, 510, "W 0.51 L 0.13 um")])
def test_size_mismatch_names_the_device_and_both_sizes(tmp_path, capsys, length, width, layout_size):
    gds = draw_cases.pair(tmp_path / "pair.gds", 1000, length=length, width=width)
    assert run_deck(tmp_path, gds, "pair", CASES / "pair.spice", CASES / "pair.groups.toml",
                    CASES / "rules_1um.toml")[0] == 2
    err = capsys.readouterr().err
    assert f"device N2 is {layout_size} in the layout at (" in err
    assert "and W 0.5 L 0.13 um in the schematic" in err
    assert "device N1" not in err


def test_symmetric_layout_is_not_guessed(tmp_path, capsys):
    gds = draw_cases.pair(tmp_path / "pair.gds", 1000, gate_labels=False)
    assert run_deck(tmp_path, gds, "pair", CASES / "pair_unlabelled.spice", CASES / "pair.groups.toml",
                    CASES / "rules_1um.toml")[0] == 2
    err = capsys.readouterr().err
    assert "paired A, B by symmetry only" in err


def test_missing_gds_and_wrong_top_cell(tmp_path, capsys):
    assert run_deck(tmp_path, tmp_path / "none.gds", "pair", CASES / "pair.spice", CASES / "pair.groups.toml")[0] == 2
    assert "does not exist" in capsys.readouterr().err
    gds = pair_case(tmp_path, 1000)
    assert run_deck(tmp_path, gds, "nocell", CASES / "pair.spice", CASES / "pair.groups.toml")[0] == 2
    assert "has no cell nocell" in capsys.readouterr().err


# group files
def _write(tmp_path, text):
    path = tmp_path / "cell.groups.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ('kind = "nokind"\n', "kind must be one of"),
    ('kind = "dice"\n', "needs at least one interlocked"),
    ('kind = "tmr"\n', "needs a [copies] section"),
    ('kind = "reference"\n', "needs a [storage] section"),
    ('kind = "logic"\nspare = 1\n', "unknown key spare"),
    ('kind = "dice"\n[[pair]]\nnodes = ["a"]\ninterlocked = true\n', "must name two nodes"),
    ('kind = "dice"\n[[pair]]\nnodes = ["a", "b"]\ninterlocked = true\n[[pair]]\nnodes = ["a", "c"]\n',
     "names no state"),
    ('kind = "dice"\n[[pair]]\nnodes = ["a", "b"]\ninterlocked = true\nstates = ["01x1"]\n', "written as 0 and 1"),
    ('kind = "tmr"\n[copies]\na = ["xa."]\nb = ["xb."]\nnodes = ["m1"]\n', "[copies] has no c"),
    ('kind = "logic"\n[[pair]]\nnodes = ["a", "b"]\ninterlocked = true\n', "has no [[pair]] or [copies]"),
])
def test_group_file_shape(tmp_path, text, message):
    with pytest.raises(DeckError, match=message.replace("[", r"\[").replace("]", r"\]")):
        groups.load(_write(tmp_path, text))


def test_missing_group_file(tmp_path):
    with pytest.raises(DeckError, match="does not exist"):
        groups.load(tmp_path / "none.toml")


def test_names_map_as_the_spice_reader_maps_them():
    assert groups.schematic_name("xa.m1") == "A.M1"
    assert groups.schematic_name("net6") == "NET6"
    assert groups.device_name("mn1") == "N1"
    assert groups.device_name("xa.xp0") == "A.P0"
    assert groups.prefix_name("xa.") == "A."


TMR = '''kind = "tmr"
[copies]
a = ["xa."]
b = ["xb."]
c = ["xc."]
nodes = ["m1"]
inputs = ["D"]
'''


def _extraction(nets, devices):
    return SimpleNamespace(nets={name: name for name in nets}, devices={name: name for name in devices})


def test_copies_resolve_by_prefix(tmp_path):
    loaded = groups.load(_write(tmp_path, TMR))
    extraction = _extraction(["D", "A.M1", "B.M1", "C.M1"], ["A.N1", "B.N1", "C.N1"])
    assert groups.resolve(loaded, extraction) == {"xa.m1": "A.M1", "xb.m1": "B.M1", "xc.m1": "C.M1"}


@pytest.mark.parametrize("nets, devices, message", [
    (["D", "A.M1", "B.M1", "C.M1"], ["A.N1", "A.N2", "B.N1", "C.N1"], "copies of unequal size"),
    (["D", "A.M1", "B.M1", "C.M1"], ["A.N1", "B.N1"], "prefix xc. of copy c matches no device"),
    (["A.M1", "B.M1", "C.M1"], ["A.N1", "B.N1", "C.N1"], "input D is not a net"),
    (["D", "A.M1", "B.M1"], ["A.N1", "B.N1", "C.N1"], "node xc.m1 is not a net"),
])
def test_copies_that_cannot_resolve(tmp_path, nets, devices, message):
    loaded = groups.load(_write(tmp_path, TMR))
    with pytest.raises(DeckError, match=message):
        groups.resolve(loaded, _extraction(nets, devices))


def test_hierarchical_schematic_flattens_with_reader_names():
    loaded = netlist.read_schematic(CASES / "copies.spice", "copies")
    top = loaded.circuit_by_name("COPIES")
    assert [circuit.name for circuit in loaded.each_circuit()] == ["COPIES"]
    assert {"A.M1", "B.M1", "C.M1"} <= {net.name for net in top.each_net()}
    assert {"A.N1", "B.P1"} <= {device.name for device in top.each_device()}


def test_port_of_a_copy_names_the_outer_net():
    """A copy's node that is one of its ports (xa's Q on QA) flattens to the outer name; the alias
    keeps the copy's name for it, and a cell without such an instance has none."""
    aliases = netlist.port_aliases(CASES / "copies.spice", "copies")
    assert aliases["A.Q"] == "QA" and aliases["C.Q"] == "QC" and aliases["B.D"] == "D"
    assert netlist.port_aliases(CASES / "copies.spice", "stage") == {}
    with pytest.raises(DeckError, match="has no subcircuit nocell"):
        netlist.port_aliases(CASES / "copies.spice", "nocell")


# kit cells
def test_sdfbbp_1_cross_references_fully_with_d_on_metal2():
    gds, cdl = stdcell("gds", "sg13g2_stdcell.gds"), stdcell("cdl", "sg13g2_stdcell.cdl")
    extraction = netlist.extract(str(gds), "sg13g2_sdfbbp_1")
    labels = extraction.layout.find_layer(10, 25)
    assert labels is not None
    assert "D" in [shape.text_string for shape in extraction.cell.shapes(labels).each() if shape.is_text()]
    netlist.cross_reference(extraction, str(cdl))
    reference = netlist.read_schematic(cdl, "sg13g2_sdfbbp_1")
    assert {net.name for net in reference.circuit_by_name("SG13G2_SDFBBP_1").each_net()} == set(extraction.nets)
    assert "D" in extraction.nets


def test_dfrbp_1_master_loop_against_coordinates(tmp_path):
    # PMOS pieces read off the layout: net4 spans x 1620..1960 (y 2160..3160) and net6 spans
    # x 2190..2540 (y 2525..2945); the y ranges overlap, so the gap is 2190 - 1960 = 230 dbu
    gds, cdl = stdcell("gds", "sg13g2_stdcell.gds"), stdcell("cdl", "sg13g2_stdcell.cdl")
    extraction = netlist.extract(str(gds), "sg13g2_dfrbp_1")
    netlist.cross_reference(extraction, str(cdl))
    net4 = [str(p) for p in extraction.diffusion_of(extraction.nets["NET4"]).merged().each()]
    net6 = [str(p) for p in extraction.diffusion_of(extraction.nets["NET6"]).merged().each()]
    assert any(p.startswith("(1620,2160;1620,3160;1960,3160;1960,2160)") for p in net4)
    assert any(p.startswith("(2190,2525;2190,2945;2540,2945;2540,2525)") for p in net6)
    code, report = run_deck(tmp_path, gds, "sg13g2_dfrbp_1", cdl, Path("kit/sg13g2_dfrbp_1.groups.toml"))
    assert code == 3
    assert report["unjudged"][0]["kind"] == "storage"
    measured = {tuple(pair["nodes"]): pair["distance_dbu"] for pair in report["spacing"]["pairs"]}
    assert measured[("net6", "net4")] == 230


def test_ep_maj3_1_stores_nothing(tmp_path):
    code, report = run_deck(tmp_path, Path("build/gds/ep_maj3_1.gds"), "ep_maj3_1",
                            Path("cells/ep_maj3_1/ep_maj3_1.spice"), Path("cells/ep_maj3_1/ep_maj3_1.groups.toml"))
    assert code == 0
    assert report["spacing"] == {"nodes": {}, "pairs": []}


# The branch of the cross-reference for devices left without a twin while every schematic net
# is paired. No drawn case reaches it with KLayout 0.30: an extra or missing device in the
# schematic (tried: a third NMOS on existing nets, a PMOS for an NMOS, an hv model, a device
# shorted to VSS) always leaves a net unpaired first, which the branch before it reports. So
# the comparer's answer is stood in for here.
class _Pair:
    def __init__(self, first, second, status):
        self._first, self._second, self._status = first, second, status

    def first(self):
        return self._first

    def second(self):
        return self._second

    def status(self):
        return self._status


def test_devices_without_a_twin_are_named(monkeypatch):
    match = db.NetlistCrossReference.Match
    net = SimpleNamespace(name="A", expanded_name=lambda: "A")
    layout_device = SimpleNamespace(expanded_name=lambda: "$3", trans=SimpleNamespace(disp=db.DPoint(1.25, 0.5)))
    xref = SimpleNamespace(each_net_pair=lambda circuit: [_Pair(net, net, match)],
                           each_device_pair=lambda circuit: [_Pair(layout_device, None, db.NetlistCrossReference.NoMatch),
                                                             _Pair(None, SimpleNamespace(name="N7"), match)])
    lvs = SimpleNamespace(netlist=lambda: SimpleNamespace(purge=lambda: None), compare=lambda comparer: None,
                          xref=lambda: xref, reference=None)
    extraction = SimpleNamespace(cell=SimpleNamespace(name="pair"), lvs=lvs, nets={}, devices={})
    monkeypatch.setattr(netlist, "read_schematic", lambda path, cell: None)
    monkeypatch.setattr(netlist, "_top_pair", lambda xref, top: None)
    monkeypatch.setattr(netlist, "_size_differences", lambda lvs, top: [])
    with pytest.raises(DeckError) as caught:
        netlist.cross_reference(extraction, "pair.spice")
    assert str(caught.value) == ("the cross-reference with pair.spice is incomplete; devices without a twin: "
                                 "$3 at (1.250, 0.500) um (layout), N7 (schematic)")
