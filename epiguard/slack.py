"""Worst setup and hold slack of a routed block, per corner and clock, from the ends that block/*/timing.tcl writes."""

import argparse
import sys
import textwrap
from decimal import Decimal, InvalidOperation

CORNERS = ("tt", "ss")
CLOCKS = ("clk_a", "clk_b", "clk_c")
CHECKS = ("setup", "hold")
KEYS = tuple((corner, clock, check) for corner in CORNERS for clock in CLOCKS for check in CHECKS)
CLEAN, VIOLATED, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    """A missing, garbled or incomplete ends file."""


def read(path):
    """({(corner, clock, check): (slack ns, pin)} of the worst end, [unconstrained pins])."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CannotRun(f"cannot read {path}: {error.strerror}") from error

    worst = {}
    loose = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) == 2 and fields[0] == "unconstrained":
            loose.append(fields[1])
            continue
        if len(fields) != 6 or fields[0] != "end":
            raise CannotRun(f"{path}:{number}: cannot read the line {line!r}")
        _, corner, clock, check, text, pin = fields
        if corner not in CORNERS or clock not in CLOCKS or check not in CHECKS:
            raise CannotRun(f"{path}:{number}: unknown corner, clock or check in {line!r}")
        try:
            slack = Decimal(text)
        except InvalidOperation as error:
            raise CannotRun(f"{path}:{number}: the slack {text!r} is not a number") from error
        if not slack.is_finite():
            raise CannotRun(f"{path}:{number}: the slack {text!r} is not finite")
        key = (corner, clock, check)
        if key not in worst or slack < worst[key][0]:
            worst[key] = (slack, pin)

    missing = [" ".join(key) for key in KEYS if key not in worst]
    if missing:
        raise CannotRun(f"{path}: no timed end for {', '.join(missing)}")
    return worst, loose


def table(worst, loose):
    rows = ["corner  clock  check   slack (ns)  end"]
    for corner, clock, check in KEYS:
        slack, pin = worst[(corner, clock, check)]
        rows.append(f"{corner:<7} {clock:<6} {check:<7} {slack:>10.3f}  {pin}")
    rows.append(f"ends that no clock times: {len(loose)}")
    if loose:
        rows.extend(textwrap.wrap(" ".join(loose), width=100, initial_indent="  ", subsequent_indent="  "))
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epiguard.slack", description=__doc__)
    parser.add_argument("ends", help="the file of worst ends written by timing.tcl")
    args = parser.parse_args(argv)
    try:
        worst, loose = read(args.ends)
    except CannotRun as error:
        print(f"slack: {error}", file=sys.stderr)
        return CANNOT_RUN
    print(table(worst, loose))
    negative = [(key, value) for key, value in worst.items() if value[0] < 0]
    for (corner, clock, check), (slack, pin) in negative:
        print(f"slack: {check} violated at {corner} on {clock}: {slack} ns at {pin}", file=sys.stderr)
    return VIOLATED if negative else CLEAN


if __name__ == "__main__":
    sys.exit(main())
