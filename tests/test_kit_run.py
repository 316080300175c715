"""The kit run: all fourteen kit cells through the deck and the gdstk cross-check, and its results block."""

import json
import shutil
from pathlib import Path

import pytest

from epiguard import kitrun

RESULTS = Path("doc/results.rst")


def _block(text):
    start = text.index(kitrun.BEGIN)
    end = text.index(kitrun.END, start) + len(kitrun.END)
    return text[start:end] + "\n"


def test_kit_run_agrees_with_gdstk_and_with_the_committed_results(tmp_path, capsys):
    assert kitrun.main(["--run_dir", str(tmp_path)]) == 0
    fresh = (tmp_path / "results.rst").read_text()
    assert _block(RESULTS.read_text()) == fresh, "doc/results.rst is stale: run `make kit-decks`"
    for cell in kitrun.CELLS:
        assert (tmp_path / f"{cell}.lyrdb").is_file()


def test_a_missing_group_file_stops_the_run(tmp_path, capsys):
    folder = tmp_path / "kit"
    shutil.copytree("kit", folder)
    (folder / "sg13g2_dlhq_1.groups.toml").unlink()
    assert kitrun.main(["--kit-groups", str(folder), "--run_dir", str(tmp_path / "run")]) == 2
    assert "missing ['sg13g2_dlhq_1']" in capsys.readouterr().err


def test_a_node_the_cdl_lacks_stops_the_run(tmp_path, capsys):
    folder = tmp_path / "kit"
    shutil.copytree("kit", folder)
    path = folder / "sg13g2_dlhq_1.groups.toml"
    path.write_text(path.read_text().replace('"qint_b"', '"qint_c"'))
    assert kitrun.main(["--kit-groups", str(folder), "--run_dir", str(tmp_path / "run")]) == 2
    assert "could not run on sg13g2_dlhq_1" in capsys.readouterr().err


def _forced(monkeypatch, cell, code, status=None):
    """The deck as usual, except that `cell` exits `code` with `status` (default `code`) in its report."""
    real = kitrun.deck.main

    def main(argv):
        found = real(argv)
        if argv[argv.index("--topcell") + 1] != cell:
            return found
        path = Path(argv[argv.index("--run_dir") + 1]) / f"{cell}.json"
        report = json.loads(path.read_text())
        report["status"] = code if status is None else status
        path.write_text(json.dumps(report))
        return code

    monkeypatch.setattr(kitrun.deck, "main", main)


@pytest.mark.parametrize("code, result", [(0, 0), (1, 0), (3, 0), (2, 2), (4, 2)])
def test_the_run_fails_on_a_cell_that_could_not_run(tmp_path, capsys, monkeypatch, code, result):
    _forced(monkeypatch, "sg13g2_sdfrbp_1", code)
    assert kitrun.main(["--run_dir", str(tmp_path)]) == result
    err = capsys.readouterr().err
    assert (f"could not run on sg13g2_sdfrbp_1 (exit {code})" in err) == (result == 2)


def test_a_report_of_another_status_stops_the_run(tmp_path, capsys, monkeypatch):
    _forced(monkeypatch, "sg13g2_dlhq_1", 3, status=0)
    assert kitrun.main(["--run_dir", str(tmp_path)]) == 2
    assert "sg13g2_dlhq_1.json holds status 0, and the deck exited 3" in capsys.readouterr().err


def test_kit_cells_exit_3_for_their_unjudged_storage_spacings(tmp_path):
    report, _ = kitrun.run_cell("sg13g2_dlhq_1", Path("kit/sg13g2_dlhq_1.groups.toml"), tmp_path)
    assert report["status"] == 3
    assert [entry["kind"] for entry in report["unjudged"]] == ["storage"]


# A kit cell outside a tightened table is a finding that the run reports and accepts.
def test_template_findings_on_kit_cells_are_listed(tmp_path, capsys):
    table = tmp_path / "table.toml"
    text = Path("rules/sg13g2_template.toml").read_text()
    table.write_text(text.replace("bottom_um = [1.595, 1.75]", "bottom_um = [1.6, 1.75]"))
    assert kitrun.main(["--run_dir", str(tmp_path / "run"), "--template", str(table)]) == 0
    block = (tmp_path / "run" / "results.rst").read_text()
    assert "sg13g2_dlhq_1       0.795                 -           -                0.0    1" in block
    assert "* sg13g2_dlhq_1: nwell.bottom, NWell bottom 1.595 um, outside [1.6, 1.75]" in block
    assert block.count("\n* ") == 1


def test_update_replaces_only_the_block(tmp_path):
    doc = tmp_path / "results.rst"
    doc.write_text(f"Results\n=======\n\n{kitrun.BEGIN}: old\n\nold table\n\n{kitrun.END}\n\nLater section\n")
    kitrun.update(doc, f"{kitrun.BEGIN}: new\n\nnew table\n\n{kitrun.END}\n")
    text = doc.read_text()
    assert "new table" in text and "old table" not in text
    assert text.endswith("\nLater section\n") and text.startswith("Results\n")


def test_update_refuses_a_block_without_its_end(tmp_path):
    doc = tmp_path / "results.rst"
    doc.write_text(f"{kitrun.BEGIN}: old\n")
    with pytest.raises(kitrun.KitRunError, match="no end marker"):
        kitrun.update(doc, "x")
