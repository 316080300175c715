"""The routed ep_cfgreg8's worst hold path into clk_a, recomputed by hand from the Liberty tables."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from characterize import datasheet, verilog

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block"
SCRIPT = ROOT / "tests" / "cases" / "block_hold_path.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
LIBRARIES = {"tt": (KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib", ROOT / "build" / "lib" / "tt" / "epiguard_tt.lib"),
             "ss": (KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib", ROOT / "build" / "lib" / "ss" / "epiguard_ss.lib")}
ROW = re.compile(r"^\s*(?:(?P<cap>-?[\d.]+)\s+)?(?P<slew>-?[\d.]+)\s+(?P<delay>-?[\d.]+)\s+(?P<time>-?[\d.]+)\s+"
                 r"(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)$")
FIGURES = {"library hold time": "hold", "clock reconvergence pessimism": "pessimism", "data arrival time": "arrival",
           "data required time": "required", "slack (MET)": "slack", "slack (VIOLATED)": "slack"}
FIGURE = re.compile(r"^\s*(-?[\d.]+)(?:\s+-?[\d.]+)?\s+(" + "|".join(map(re.escape, FIGURES)) + r")$")


def tolerance(figure):
    return max(0.03 * abs(figure), 0.003)


def run_report(folder):
    if not (BLOCK / "6_final.odb").is_file():
        pytest.fail(f"{BLOCK.relative_to(ROOT)}/6_final.odb is missing: run `make block` before pytest")
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on PATH")
    out = folder / "hold.rpt"
    env = {**os.environ, "PDK_ROOT": str(PDK_ROOT), "BLOCK_RESULTS": str(BLOCK),
           "EPIGUARD_TT_LIB": str(LIBRARIES["tt"][1]), "HOLD_REPORT": str(out)}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(SCRIPT)], env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and out.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return parse(out.read_text())


def parse(text):
    """{rows: [launch rows, capture rows], hold, pessimism, arrival, required, slack}, in ns and pF."""
    found, sides = {}, [[]]
    for line in text.splitlines():
        if row := ROW.match(line):
            sides[-1].append(row.groupdict())
        elif figure := FIGURE.match(line):
            name = FIGURES[figure[2]]
            if name == "arrival" and name not in found:
                sides.append([])
            found.setdefault(name, float(figure[1]))
    missing = set(FIGURES.values()) - set(found)
    if "Path Group: clk_a" not in text or len(sides) != 2 or not all(sides) or missing:
        pytest.fail(f"cannot read the hold report (missing {sorted(missing)}):\n{text}")
    for row in sides[0] + sides[1]:
        row.update({key: float(row[key]) for key in ("slew", "delay", "time")}, cap=row["cap"] and float(row["cap"]))
    found["rows"] = sides
    return found


def split(rows):
    """([(cell, input pin, output pin, input edge, output edge, input slew, load, increment)], [wire increments])."""
    arcs, wires = [], []
    for before, row in zip([None, *rows], rows):
        instance, _, pin = row["pin"].rpartition("/")
        if before and instance and before["pin"].rpartition("/")[0] == instance:
            if row["cap"] is None:
                pytest.fail(f"the hold report gives no load at {row['pin']}")
            arcs.append((row["cell"], before["pin"].rpartition("/")[2], pin, before["edge"], row["edge"], before["slew"], row["cap"], row["delay"]))
        else:
            wires.append(row["delay"])
    return arcs, wires


def timing_of(libraries, cell, pin, related, kinds):
    if not cell.startswith(("sg13g2_", "ep_")):
        pytest.fail(f"{cell} is neither a kit cell nor ours")
    library = libraries[cell.startswith("ep_")]
    pins = [group for group in datasheet.cell_of(library, cell).get_groups("pin") if verilog.name_of(group) == pin]
    found = [timing for group in pins for timing in group.get_groups("timing")
             if datasheet.related_of(timing) == related and timing.get("when") is None and verilog.timing_type(timing) in kinds]
    assert len(found) == 1, f"{library.path}: {cell} has {len(found)} default arcs from {related} to {pin}"
    return library, found[0]


def lookup(library, timing, kind, point):
    """The arc's table kind at point {variable: ns or pF}, bilinear, and extrapolated beyond the table as STA does."""
    table = timing.get_groups(kind)[0]
    template = next(group for group in library.group.get_groups("lu_table_template") if verilog.name_of(group) == verilog.name_of(table))
    axes = []
    for at in (1, 2):
        variable = str(template[f"variable_{at}"])
        scale = 1e3 / library.capacitance_ff if variable == "total_output_net_capacitance" else 1e3 / library.time_ps
        axes.append((np.array(verilog.numbers(table[f"index_{at}"])), point[variable] * scale))
    grid = np.array(table.get_array("values"), float).reshape(len(axes[0][0]), len(axes[1][0]))
    for index, value in reversed(axes):
        at = int(np.clip(np.searchsorted(index, value) - 1, 0, len(index) - 2))
        share = (value - index[at]) / (index[at + 1] - index[at])
        grid = grid[..., at] * (1 - share) + grid[..., at + 1] * share
    return float(grid) * library.time_ps / 1e3


def delay(libraries, arc, edge=None):
    cell, pin_in, pin_out, edge_in, edge_out, slew, load, _ = arc
    library, timing = timing_of(libraries, cell, pin_out, pin_in, ("combinational", "rising_edge", "falling_edge"))
    sense, kind = str(timing.get("timing_sense") or "").strip('"'), verilog.timing_type(timing)
    if kind != "combinational":
        assert edge_in == ("^" if kind == "rising_edge" else "v"), f"{cell} {pin_in} to {pin_out} is {kind}, yet STA starts it {edge_in}"
    elif sense != "non_unate":
        assert (edge_in == edge_out) == (sense == "positive_unate"), f"{cell} {pin_in} to {pin_out} is {sense}, yet STA goes {edge_in} to {edge_out}"
    table = "cell_rise" if (edge or edge_out) == "^" else "cell_fall"
    return lookup(library, timing, table, {"input_net_transition": slew, "total_output_net_capacitance": load})


def hold(libraries, data, clock):
    assert clock["edge"] == "^", f"{clock['pin']} captures on a falling edge"
    library, timing = timing_of(libraries, clock["cell"], data["pin"].rpartition("/")[2], clock["pin"].rpartition("/")[2], ("hold_rising",))
    table = "rise_constraint" if data["edge"] == "^" else "fall_constraint"
    return lookup(library, timing, table, {"constrained_pin_transition": data["slew"], "related_pin_transition": clock["slew"]})


def test_worst_hold_path_into_clk_a_matches_the_liberty_tables(tmp_path):
    report = run_report(tmp_path)
    libraries = {corner: [datasheet.read(path) for path in paths] for corner, paths in LIBRARIES.items()}
    tt = libraries["tt"]
    launch, capture = report["rows"]
    sides = [split(launch), split(capture)]

    # each cell arc
    times = []
    for rows, (arcs, wires) in zip(report["rows"], sides):
        assert arcs, f"no cell arc between {rows[0]['pin']} and {rows[-1]['pin']}"
        figures = [delay(tt, arc) for arc in arcs]
        for arc, figure in zip(arcs, figures):
            assert abs(figure - arc[-1]) <= tolerance(arc[-1]), f"{arc[0]} {arc[1]} to {arc[2]}: STA {arc[-1]:.4f} ns, tables {figure:.4f} ns"
        times.append(rows[0]["time"] - rows[0]["delay"] + sum(wires) + sum(figures))

    # hold and slack
    check = hold(tt, launch[-1], capture[-1])
    assert abs(check - report["hold"]) <= tolerance(report["hold"]), f"hold: STA {report['hold']:.4f} ns, table {check:.4f} ns"
    arrival, required = times[0], times[1] + report["pessimism"] + check
    assert abs(arrival - report["arrival"]) <= 0.005, f"arrival: STA {report['arrival']:.4f} ns, by hand {arrival:.4f} ns"
    assert abs(required - report["required"]) <= 0.005, f"required: STA {report['required']:.4f} ns, by hand {required:.4f} ns"
    assert abs(arrival - required - report["slack"]) <= 0.005, f"slack: STA {report['slack']:.4f} ns, by hand {arrival - required:.4f} ns"

    # a swapped edge or the wrong corner must show
    ours = [arc for arcs, _ in sides for arc in arcs if arc[0].startswith("ep_")]
    assert ours, "the path crosses no ep_* cell"
    for arc in ours:
        swapped = delay(tt, arc, "v" if arc[4] == "^" else "^")
        assert abs(swapped - arc[-1]) > tolerance(arc[-1]), f"{arc[0]} {arc[1]} to {arc[2]}: cell_rise and cell_fall agree within the tolerance"
    slow = [arc for arcs, _ in sides for arc in arcs if abs(delay(libraries["ss"], arc) - arc[-1]) > tolerance(arc[-1])]
    assert slow, "no arc of the path tells the ss tables from the tt ones"
