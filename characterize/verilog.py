"""Writes build/verilog/CELL.v: the functional model with specify delays from the Liberty tables."""

import dataclasses
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .errors import CharacteriseError

# 1 ps, because a latch's setup-hold window can be a few ps wide and 10 ps would round it shut.
TIMESCALE = "`timescale 1ns/1ps"
# path delay entry (0.0966 ns, 0.0234 pF)
ENTRY = (1, 1)
NOTIFIER = "notifier"


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the Liberty file {path} is missing (make it with `python -m characterize lib ...`)")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:  # liberty-parser raises several kinds
        raise CharacteriseError(f"cannot read the Liberty file {path}: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None


def name_of(group):
    return str(group.args[0]).strip('"') if group.args else ""


def strings(value):
    return value if isinstance(value, list) else [value]


def numbers(attribute):
    return [float(word) for text in strings(attribute) for word in re.split(r"[,\s]+", str(text).strip('"')) if word]


EDGES = {"rising": "posedge", "falling": "negedge"}
CHECKS = {"setup": "hold", "recovery": "removal"}  # the two limits of one window


def cell_group(library, cell_name):
    cells = [group for group in library.get_groups("cell") if name_of(group) == cell_name]
    if not cells:
        raise CharacteriseError(f"the Liberty file has no cell {cell_name}")
    return cells[0]


def stored_from(cell, cell_name):
    """The pin that a latch or flip-flop stores, for the data side of an edge path."""
    for group in cell.get_groups("latch") + cell.get_groups("ff"):
        data = str(group.get("data_in") or group.get("next_state") or "").strip('"')
        if re.fullmatch(r"\w+", data):
            return data
    raise CharacteriseError(f"{cell_name}: an edge arc needs a latch or ff whose data_in or next_state is one pin")


def timing_type(timing):
    return str(timing.get("timing_type") or "combinational").strip('"')


def paths(library, cell_name):
    """[(input, output, rise delay ns, fall delay ns, slew ns, load pF, edge, data)] at ENTRY of each
    delay arc; edge and data are empty but for an edge arc such as GATE rising to Q, whose data is
    ": D", or "-: D" for an inverted output."""
    cell = cell_group(library, cell_name)
    found = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            if timing.get("when") is not None:
                raise CharacteriseError(f"{cell_name}: the arc {related} to {name_of(pin)} has a when, which the writer does not map yet")
            arc_type = timing_type(timing)
            if arc_type.split("_")[0] in (*CHECKS, *CHECKS.values()) or arc_type == "min_pulse_width":
                continue
            if arc_type not in ("combinational", "rising_edge", "falling_edge", "clear", "preset"):
                raise CharacteriseError(f"{cell_name}: the arc {related} to {name_of(pin)} is {arc_type}, which the writer does not map yet")
            edge = EDGES[arc_type.removesuffix("_edge")] if arc_type.endswith("_edge") else ""
            data = stored_from(cell, cell_name) if edge else ""
            if data and str(pin.get("function") or "").strip('"').startswith("!"):
                data = f"-: {data}"
            elif data:
                data = f": {data}"
            delays = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(kind)
                if tables:
                    values = tables[0].get_array("values")
                    slews, loads = numbers(tables[0]["index_1"]), numbers(tables[0]["index_2"])
                    delays[kind] = float(values[ENTRY])
            # A clear or preset arc moves its output one way only, and that delay serves both.
            if arc_type in ("clear", "preset") and delays:
                delays = dict.fromkeys(("cell_rise", "cell_fall"), next(iter(delays.values())))
            if missing := [kind for kind in ("cell_rise", "cell_fall") if kind not in delays]:
                raise CharacteriseError(f"{cell_name}: the arc {related} to {name_of(pin)} has no {missing[0]}")
            delays = [delays["cell_rise"], delays["cell_fall"]]
            found.append((related, name_of(pin), delays[0], delays[1], slews[ENTRY[0]], loads[ENTRY[1]], edge, data))
    if not found:
        raise CharacteriseError(f"the Liberty file's {cell_name} has no timing arc")
    return found


def at_slew(table, slew):
    """A constraint table at this slew on each of its axes, interpolated between its entries."""
    if table.get("index_1") is None:
        raise CharacteriseError(f"a {table.group_name} table has no index_1 of its own")
    first = numbers(table["index_1"])
    second = numbers(table["index_2"]) if table.get("index_2") is not None else [first[0]]
    values = np.array(table.get_array("values"), float).reshape(-1)
    if values.size != len(first) * len(second):
        raise CharacteriseError(f"a {table.group_name} table has {values.size} values for its index")
    for index in (first, second):
        if len(index) > 1 and (np.diff(index) <= 0).any():
            raise CharacteriseError(f"a {table.group_name} table's index {', '.join(map(str, index))} does not grow")
        if len(index) > 1 and not index[0] <= slew <= index[-1]:
            raise CharacteriseError(f"a {table.group_name} table covers {index[0]:g} to {index[-1]:g} ns, not the slew {slew:g} ns")
    values = values.reshape(len(first), len(second))
    rows = [np.interp(slew, second, line) if len(second) > 1 else line[0] for line in values]
    return float(np.interp(slew, first, rows)) if len(first) > 1 else float(rows[0])


@dataclasses.dataclass(frozen=True)
class Window:
    """$setuphold (or $recrem) of data against a clock edge, in ns: data must not move between the
    clock edge less setup (recovery) and the clock edge plus hold (removal)."""

    clock_edge: str
    clock: str
    data_edge: str
    data: str
    setup: float
    hold: float
    check: str = "setup"


@dataclasses.dataclass(frozen=True)
class Width:
    """$width: a pulse that starts with edge on pin lasts at least limit ns."""

    edge: str
    pin: str
    limit: float


def checks(library, cell_name, slew):
    """([Window], [Width]) of the cell's constraints, each table at slew on every axis and rounded to 1 ps."""
    cell = cell_group(library, cell_name)
    pairs, widths = {}, []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind, related = timing_type(timing), str(timing["related_pin"]).strip('"')
            if not (kind.split("_")[0] in (*CHECKS, *CHECKS.values()) or kind == "min_pulse_width"):
                continue
            if timing.get("when") is not None:
                raise CharacteriseError(f"{cell_name}: the {kind} of {name_of(pin)} has a when, which the writer does not map yet")
            for edge in ("rise", "fall"):
                tables = timing.get_groups(f"{edge}_constraint")
                if not tables:
                    continue
                value = round(at_slew(tables[0], slew), 3)
                if kind == "min_pulse_width":
                    widths.append(Width("posedge" if edge == "rise" else "negedge", name_of(pin), value))
                    continue
                check, clock_edge = kind.split("_")
                key = (EDGES[clock_edge], related, "posedge" if edge == "rise" else "negedge", name_of(pin))
                pairs.setdefault(key, {})[check] = value
    windows = []
    for (clock_edge, clock, data_edge, data), limits in pairs.items():
        lead = next((lead for lead, lag in CHECKS.items() if set(limits) == {lead, lag}), None)
        if lead is None:
            raise CharacteriseError(f"{cell_name}: {data} against {clock_edge} {clock} has a {', '.join(limits)} table, "
                                    f"not one pair of {' and '.join(f'{lead}, {lag}' for lead, lag in CHECKS.items())}")
        windows.append(Window(clock_edge, clock, data_edge, data, limits[lead], limits[CHECKS[lead]], lead))
    return windows, widths


def specify_lines(windows, widths):
    lines = []
    for window in windows:
        clock, data = f"{window.clock_edge} {window.clock}", f"{window.data_edge} {window.data}"
        # $recrem takes the released control as its reference and the clock as its data event.
        task, first, second = ("setuphold", clock, data) if window.check == "setup" else ("recrem", data, clock)
        lines.append(f"    ${task} ({first}, {second}, {window.setup:.3f}, {window.hold:.3f}, {NOTIFIER});")
    return lines + [f"    $width ({width.edge} {width.pin}, {width.limit:.3f}, 0, {NOTIFIER});" for width in widths]


def last(edge, pin):
    """The real that holds the time of the pin's last such edge."""
    return f"{pin}_{'rose' if edge == 'posedge' else 'fell'}"


def shifted(time, value):
    return f"{time} {'-' if value < 0 else '+'} {abs(value):.3f}"


def icarus_lines(windows, widths):
    """The same checks as plain Verilog, for Icarus, which parses timing checks and ignores them."""
    events, tests = {}, []
    for window in windows:
        clock, data = last(window.clock_edge, window.clock), last(window.data_edge, window.data)
        test = f"{shifted(clock, -window.setup)} < {data} && {data} < {shifted(clock, window.hold)}"
        for event in ((window.clock_edge, window.clock), (window.data_edge, window.data)):
            events.setdefault(event, []).append(test)
    for width in widths:
        start, end = (width.edge, width.pin), ("negedge" if width.edge == "posedge" else "posedge", width.pin)
        events.setdefault(start, [])
        events.setdefault(end, []).append(f"0 < {last(*end)} - {last(*start)} && {last(*end)} - {last(*start)} < {width.limit:.3f}")
    names = [last(*event) for event in events]
    lines = ["", "`ifdef __ICARUS__",
             "  // Icarus Verilog does not run timing checks, so under Icarus the model times the same",
             "  // windows itself and toggles the notifier. Run vvp with +notimingchecks to turn this off.",
             f"  real {', '.join(names)};",
             "  reg timed;",
             "",
             "  initial begin",
             '    timed = !$test$plusargs("notimingchecks");',
             *[f"    {name} = -1.0e9;" for name in names],
             "  end",
             "",
             "  task violated;",
             "    if (timed)",
             f"      {NOTIFIER} = ({NOTIFIER} === 1'b0);",
             "  endtask"]
    for (edge, pin), found in events.items():
        lines += ["", f"  always @({edge} {pin}) begin", f"    {last(edge, pin)} = $realtime;"]
        for test in found:
            lines += [f"    if ({test})", "      violated;"]
        lines.append("  end")
    return lines + ["`endif"]


def model(source, cell_name):
    """(the first comment line, the module text without its own timescale and celldefine lines)."""
    source = Path(source)
    if not source.is_file():
        raise CharacteriseError(f"the functional model {source} is missing")
    text = source.read_text()
    module = re.search(rf"(?ms)^\s*module\s+{re.escape(cell_name)}\b.*?^\s*endmodule\b", text)
    if not module:
        raise CharacteriseError(f"{source} holds no module {cell_name}")
    if re.search(r"\bspecify\b", module[0]):
        raise CharacteriseError(f"{source} already has a specify block; the functional model has none")
    first = re.match(r"\s*//([^\n]*)", text)
    return (first[1].strip() if first else ""), module[0].strip("\n")


def write(library_path, cell_name, source, out):
    library = read_library(library_path)
    about, module = model(source, cell_name)
    arcs = paths(library, cell_name)
    slew, load = arcs[0][4], arcs[0][5]
    windows, widths = checks(library, cell_name, slew)
    if (windows or widths) and not re.search(rf"(?m)^\s*reg\b[^;]*\b{NOTIFIER}\b", module):
        raise CharacteriseError(f"{source}: {cell_name} has timing checks, so its module must declare `reg {NOTIFIER}` "
                                f"and make the stored value x when it changes")
    lines = [f"// {about}" if about else f"// {cell_name}",
             f"// Generated by `python -m characterize verilog` from {Path(source).as_posix()} and the Liberty file",
             f"// {Path(library_path).as_posix()} (library {name_of(library)}). Do not edit: rebuild it.",
             f"// Each path delay is (cell_rise, cell_fall) of its arc, in ns, at the table entry index_1 = {slew:g} ns",
             f"// input slew and index_2 = {load:g} pF load (row {ENTRY[0] + 1}, column {ENTRY[1] + 1})."]
    if windows or widths:
        lines += [f"// Setup, hold, recovery, removal and pulse width are their tables at a slew of {slew:g} ns on both pins, in ns.",
                  f"// A violation toggles {NOTIFIER}, which makes the stored value x."]
    lines += [TIMESCALE, "`celldefine"]
    specify = ["", "  specify"]
    for related, output, rise, fall, _, _, edge, data in arcs:
        target = f"({output} {data})" if edge else output
        specify.append(f"    ({edge + ' ' if edge else ''}{related} => {target}) = ({rise:.3f}, {fall:.3f});")
    specify += specify_lines(windows, widths) + ["  endspecify"]
    if windows or widths:
        specify += icarus_lines(windows, widths)
    body = module.split("\n")
    end = max(at for at, line in enumerate(body) if re.match(r"\s*endmodule\b", line))
    lines += body[:end] + specify + body[end:] + ["`endcelldefine", ""]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{cell_name}.v"
    target.write_text("\n".join(lines))
    return target
