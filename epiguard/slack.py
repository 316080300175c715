"""Worst setup and hold slack of a routed block, per corner and clock and per launching and
capturing clock, from the ends that block/*/timing.tcl writes."""

import argparse
import sys
import textwrap
from decimal import Decimal, InvalidOperation

CORNERS = ("tt", "ss")
REGISTER_CLOCKS = ("clk_a", "clk_b", "clk_c")
CLOCKS = REGISTER_CLOCKS + ("rdbk",)
CHECKS = ("setup", "hold")
KEYS = tuple((corner, clock, check) for corner in CORNERS for clock in CLOCKS for check in CHECKS)
# register-to-register paths: between the copies, and from each copy into the readback latches
PAIRS = tuple((corner, launch, capture, check) for corner in CORNERS for launch in REGISTER_CLOCKS
              for capture in CLOCKS for check in CHECKS)
# output ports: the voted value, the readback and the ep_tmr_dfrbp_1 bank
OUTPUTS = tuple((corner, ports, check) for corner in CORNERS for ports in ("q", "rb", "qt") for check in CHECKS)
CLEAN, VIOLATED, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    """A missing, garbled or incomplete ends file."""


def _slack(text, path, number):
    try:
        slack = Decimal(text)
    except InvalidOperation as error:
        raise CannotRun(f"{path}:{number}: the slack {text!r} is not a number") from error
    if not slack.is_finite():
        raise CannotRun(f"{path}:{number}: the slack {text!r} is not finite")
    return slack


def _keep_worst(table, key, slack, pin):
    if key not in table or slack < table[key][0]:
        table[key] = (slack, pin)


def read(path):
    """({(corner, clock, check): (slack ns, pin)} of the worst end,
    {(corner, launch, capture, check): (slack ns, pin)} of the worst register-to-register path,
    {(corner, ports, check): (slack ns, pin)} of the worst path to each group of outputs,
    [unconstrained pins])."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CannotRun(f"cannot read {path}: {error.strerror}") from error

    worst, pairs, outputs, loose = {}, {}, {}, []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) == 2 and fields[0] == "unconstrained":
            loose.append(fields[1])
        elif len(fields) == 6 and fields[0] == "end":
            _, corner, clock, check, text, pin = fields
            if (corner, clock, check) not in KEYS:
                raise CannotRun(f"{path}:{number}: unknown corner, clock or check in {line!r}")
            _keep_worst(worst, (corner, clock, check), _slack(text, path, number), pin)
        elif len(fields) == 7 and fields[0] == "pair":
            _, corner, launch, capture, check, text, pin = fields
            if (corner, launch, capture, check) not in PAIRS:
                raise CannotRun(f"{path}:{number}: unknown corner, clock pair or check in {line!r}")
            _keep_worst(pairs, (corner, launch, capture, check), _slack(text, path, number), pin)
        elif len(fields) == 6 and fields[0] == "out":
            _, corner, ports, check, text, pin = fields
            if (corner, ports, check) not in OUTPUTS:
                raise CannotRun(f"{path}:{number}: unknown corner, outputs or check in {line!r}")
            _keep_worst(outputs, (corner, ports, check), _slack(text, path, number), pin)
        else:
            raise CannotRun(f"{path}:{number}: cannot read the line {line!r}")

    missing = [" ".join(key) for key in KEYS if key not in worst]
    if missing:
        raise CannotRun(f"{path}: no timed end for {', '.join(missing)}")
    missing = [" ".join(key) for key in PAIRS if key not in pairs]
    if missing:
        raise CannotRun(f"{path}: no timed path for {', '.join(missing)}")
    missing = [" ".join(key) for key in OUTPUTS if key not in outputs]
    if missing:
        raise CannotRun(f"{path}: no timed output for {', '.join(missing)}")
    return worst, pairs, outputs, loose


def table(worst, pairs, outputs, loose):
    rows = ["corner  clock  check   slack (ns)  end"]
    for corner, clock, check in KEYS:
        slack, pin = worst[(corner, clock, check)]
        rows.append(f"{corner:<7} {clock:<6} {check:<7} {slack:>10.3f}  {pin}")
    rows.append("")
    rows.append("corner  launch  capture  check   slack (ns)  end")
    for corner, launch, capture, check in PAIRS:
        slack, pin = pairs[(corner, launch, capture, check)]
        rows.append(f"{corner:<7} {launch:<7} {capture:<8} {check:<7} {slack:>10.3f}  {pin}")
    rows.append("")
    rows.append("corner  outputs  check   slack (ns)  end")
    for corner, ports, check in OUTPUTS:
        slack, pin = outputs[(corner, ports, check)]
        rows.append(f"{corner:<7} {ports:<8} {check:<7} {slack:>10.3f}  {pin}")
    rows.append(f"ends that no clock times: {len(loose)}")
    if loose:
        rows.extend(textwrap.wrap(" ".join(loose), width=100, initial_indent="  ", subsequent_indent="  "))
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epiguard.slack", description=__doc__)
    parser.add_argument("ends", help="the file of worst ends written by timing.tcl")
    args = parser.parse_args(argv)
    try:
        worst, pairs, outputs, loose = read(args.ends)
    except CannotRun as error:
        print(f"slack: {error}", file=sys.stderr)
        return CANNOT_RUN
    print(table(worst, pairs, outputs, loose))
    negative = [(f"on {clock}", corner, check, value) for (corner, clock, check), value in worst.items()]
    negative += [(f"from {launch} to {capture}", corner, check, value)
                 for (corner, launch, capture, check), value in pairs.items()]
    negative += [(f"on the outputs {ports}", corner, check, value) for (corner, ports, check), value in outputs.items()]
    negative = [row for row in negative if row[3][0] < 0]
    for where, corner, check, (slack, pin) in negative:
        print(f"slack: {check} violated at {corner} {where}: {slack} ns at {pin}", file=sys.stderr)
    return VIOLATED if negative else CLEAN


if __name__ == "__main__":
    sys.exit(main())
