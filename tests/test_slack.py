"""epiguard.slack: the worst end per corner, clock and check, and its verdict."""

from decimal import Decimal
from pathlib import Path

import pytest

from epiguard import slack

CASES = Path(__file__).parent / "cases"


def test_clean_file_passes_with_a_zero_slack(capsys):
    assert slack.main([str(CASES / "slack_clean.txt")]) == slack.CLEAN
    out = capsys.readouterr().out
    assert "ss      clk_c  hold         0.000  bit2_c_ff/D" in out
    assert "ends that no clock times: 1\n  rb[0]" in out


@pytest.mark.parametrize("case", ["slack_hold_violated.txt", "slack_setup_violated.txt"])
def test_just_below_zero_fails(case, capsys):
    assert slack.main([str(CASES / case)]) == slack.VIOLATED
    assert "-0.0001 ns" in capsys.readouterr().err


def test_worst_is_the_least_in_either_order(tmp_path):
    lines = ["end tt clk_a setup 0.5 first", "end tt clk_a setup 0.2 second"]
    rest = [f"end {corner} {clock} {check} 1.0 x" for corner, clock, check in slack.KEYS]
    for order in (lines, lines[::-1]):
        path = tmp_path / "ends.txt"
        path.write_text("\n".join(order + rest) + "\n")
        worst, _ = slack.read(path)
        assert worst[("tt", "clk_a", "setup")] == (Decimal("0.2"), "second")


@pytest.mark.parametrize("case", ["slack_missing.txt", "slack_garbled.txt", "slack_infinite.txt", "no_such_file.txt"])
def test_missing_or_garbled_input_cannot_run(case, capsys):
    assert slack.main([str(CASES / case)]) == slack.CANNOT_RUN
    assert "slack: " in capsys.readouterr().err


def test_empty_file_cannot_run(tmp_path):
    path = tmp_path / "ends.txt"
    path.write_text("")
    with pytest.raises(slack.CannotRun, match="no timed end"):
        slack.read(path)
