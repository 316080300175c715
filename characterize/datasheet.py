"""Writes doc/datasheet.rst from our Liberty and LEF files, beside the kit cells each cell replaces."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from epiguard import kit
from epiguard import library as cell_list
from epiguard.lef import read_sizes

from . import verilog
from .errors import CharacteriseError

SLEW_NS = 0.0186
LOAD_PF = 0.0234
POINT = {"input_net_transition": SLEW_NS, "input_transition_time": SLEW_NS, "constrained_pin_transition": SLEW_NS,
         "related_pin_transition": SLEW_NS, "total_output_net_capacitance": LOAD_PF}
CORNERS = ("tt", "ss", "ff")
KIT_LEF = ("lef", "sg13g2_stdcell.lef")
DASH = "–"

TIME_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
CAPACITANCE_FF = {"ff": 1.0, "pf": 1e3}
POWER_PW = {"pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}
VOLTAGE_V = {"mv": 1e-3, "v": 1.0}


@dataclasses.dataclass
class Library:
    path: Path
    group: object
    corner: str
    conditions: str
    time_ps: float
    capacitance_ff: float
    power_pw: float
    voltage_v: float
    between: set = dataclasses.field(default_factory=set)  # tables read between their entries

    @property
    def name(self):
        return verilog.name_of(self.group)

    @property
    def energy_fj(self):
        """fJ in one unit of an internal_power table: capacitive_load_unit times voltage_unit squared."""
        return self.capacitance_ff * self.voltage_v ** 2


@dataclasses.dataclass
class Figures:
    """One cell of one library, in ps, fF and pW."""

    pins: dict  # {pin: (direction, capacitance or None)}
    leakage: float
    delays: dict  # {label: (rise, fall)}
    limits: dict  # {label: (rise, fall) or (value,)}
    energies: dict = dataclasses.field(default_factory=dict)  # {label: (rise, fall)} in fJ


@dataclasses.dataclass(frozen=True)
class Macro:
    width: float
    height: float
    site: str


# units

def unit(group, path, key, scales):
    value = group.get(key)
    if value is None:
        raise CharacteriseError(f"{path} states no {key}")
    if isinstance(value, list):
        count, name = value
    else:
        match = re.fullmatch(r"\s*([\d.]+)\s*([A-Za-z]+)\s*", str(value).strip('"'))
        if not match:
            raise CharacteriseError(f"{path}: cannot read {key} {value}")
        count, name = match.groups()
    if str(name).lower() not in scales:
        raise CharacteriseError(f"{path}: {key} {value} is not one of {', '.join(scales)}")
    return float(count) * scales[str(name).lower()]


def read(path, kind="the"):
    """A Liberty file with its corner and units."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{kind} Liberty file {path} is missing")
    group = verilog.read_library(path)
    conditions = str(group.get("default_operating_conditions") or "").strip('"')
    if not conditions:
        found = group.get_groups("operating_conditions")
        conditions = verilog.name_of(found[0]) if len(found) == 1 else ""
    if not conditions:
        raise CharacteriseError(f"{path} names no operating conditions")
    corner = verilog.name_of(group).removeprefix("epiguard_")
    library = Library(path, group, corner, conditions, unit(group, path, "time_unit", TIME_PS),
                      unit(group, path, "capacitive_load_unit", CAPACITANCE_FF), unit(group, path, "leakage_power_unit", POWER_PW),
                      unit(group, path, "voltage_unit", VOLTAGE_V))
    return library


def ours(paths):
    """Our libraries by corner, tt first."""
    found = {}
    for path in paths:
        library = read(path)
        if not verilog.name_of(library.group).startswith("epiguard_"):
            raise CharacteriseError(f"{path} holds the library {library.name}, not an epiguard_CORNER library")
        if library.corner in found:
            raise CharacteriseError(f"{found[library.corner].path} and {path} are both corner {library.corner}")
        found[library.corner] = library
    if not found:
        raise CharacteriseError("no Liberty file was given")
    return dict(sorted(found.items(), key=lambda item: (CORNERS.index(item[0]) if item[0] in CORNERS else len(CORNERS), item[0])))


def kit_library(conditions):
    """The kit's Liberty file of the same conditions, such as sg13g2_stdcell_typ_1p20V_25C.lib."""
    try:
        path = kit.stdcell("lib", f"sg13g2_stdcell_{conditions}.lib")
    except kit.KitError as error:
        raise CharacteriseError(str(error)) from None
    return read(path, "the kit's")


# tables

def at_point(library, table):
    """The table at POINT on each of its axes, interpolated between entries where it must be."""
    templates = [group for kind in ("lu_table_template", "power_lut_template") for group in library.group.get_groups(kind)
                 if verilog.name_of(group) == verilog.name_of(table)]
    if len(templates) != 1:
        raise CharacteriseError(f"{library.path}: the template {verilog.name_of(table)} of a {table.group_name} table is not defined once")
    axes = []
    for at in (1, 2, 3):
        variable = templates[0].get(f"variable_{at}")
        if variable is None:
            break
        if str(variable) not in POINT:
            raise CharacteriseError(f"{library.path}: the template {verilog.name_of(table)} varies {variable}, which the datasheet does not set")
        index = table.get(f"index_{at}") if table.get(f"index_{at}") is not None else templates[0].get(f"index_{at}")
        if index is None:
            raise CharacteriseError(f"{library.path}: a {table.group_name} table has no index_{at}")
        axes.append((verilog.numbers(index), POINT[str(variable)]))
    if not axes or len(axes) > 2:
        raise CharacteriseError(f"{library.path}: a {table.group_name} table has {len(axes)} axes")
    values = np.array(table.get_array("values"), float).reshape(-1)
    sizes = [len(index) for index, _ in axes]
    if values.size != int(np.prod(sizes)):
        raise CharacteriseError(f"{library.path}: a {table.group_name} table has {values.size} values for a {' x '.join(map(str, sizes))} index")
    for index, point in axes:
        if (np.diff(index) <= 0).any() or not index[0] <= point <= index[-1]:
            raise CharacteriseError(f"{library.path}: a {table.group_name} table's index {', '.join(map(str, index))} does not hold {point:g}")
        if point not in index:
            library.between.add(table.group_name)
    grid = values.reshape(sizes)
    for index, point in reversed(axes):
        grid = np.apply_along_axis(lambda line: np.interp(point, index, line), -1, grid) if len(index) > 1 else grid[..., 0]
    return float(grid)


def one_table(library, timing, kind, cell_name, label):
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise CharacteriseError(f"{library.path}: {cell_name} {label} has {len(tables)} {kind} tables")
    return at_point(library, tables[0])


# figures of one cell

def related_of(timing):
    return str(timing.get("related_pin") or "").strip('"')


def cell_of(library, cell_name):
    try:
        return verilog.cell_group(library.group, cell_name)
    except CharacteriseError:
        raise CharacteriseError(f"the Liberty file {library.path} has no cell {cell_name}") from None


def figures(library, cell_name, timed=True):
    """The cell's figures; without timed, its pins and leakage only. Arcs with a when are left out,
    so a kit cell gives its default arcs."""
    cell = cell_of(library, cell_name)
    states = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    if not states:
        raise CharacteriseError(f"{library.path}: {cell_name} lists no leakage_power state")
    pins, delays, limits, energies = {}, {}, {}, {}
    for pin in cell.get_groups("pin"):
        name = verilog.name_of(pin)
        capacitance = pin.get("capacitance")
        pins[name] = (str(pin.get("direction") or "").strip('"'), None if capacitance is None else float(capacitance) * library.capacitance_ff)
        # the switching energy of the output's arcs: its internal_power groups without a when
        for power in pin.get_groups("internal_power") if timed else ():
            related = related_of(power)
            if power.get("when") is not None or not related:
                continue
            label = f"{related} to {name}"
            # a clear or preset arc moves its output one way, and has that edge's table alone
            present = [table for table in ("rise_power", "fall_power") if power.get_groups(table)] or ["rise_power", "fall_power"]
            if len(present) == 1:
                label = f"{label}, {present[0].removesuffix('_power')}"
            if label in energies:
                raise CharacteriseError(f"{library.path}: {cell_name} has more than one internal_power {label}; the datasheet reads one")
            energies[label] = tuple(one_table(library, power, table, cell_name, f"internal_power {label}") * library.energy_fj
                                    for table in present)
        for timing in pin.get_groups("timing") if timed else ():
            kind, related = verilog.timing_type(timing), related_of(timing)
            if timing.get("when") is not None:
                continue
            if kind in ("combinational", "rising_edge", "falling_edge"):
                label = f"{related} to {name}" if kind == "combinational" else f"{related} {kind.removesuffix('_edge')} to {name}"
                where = delays
                pair = [one_table(library, timing, table, cell_name, label) * library.time_ps for table in ("cell_rise", "cell_fall")]
            elif kind in ("clear", "preset"):
                table = "cell_fall" if kind == "clear" else "cell_rise"
                label = f"{related} {kind} to {name}, {table.removeprefix('cell_')}"
                where = delays
                pair = [one_table(library, timing, table, cell_name, label) * library.time_ps]
            elif kind.startswith(("setup_", "hold_", "recovery_", "removal_")):
                check, edge = kind.split("_")
                tables = [table for table in ("rise_constraint", "fall_constraint") if timing.get_groups(table)] or ["rise_constraint", "fall_constraint"]
                label = f"{check} of {name} {'rising ' if tables == ['rise_constraint'] else ''}to {related} {edge}"
                where = limits
                pair = [one_table(library, timing, table, cell_name, label) * library.time_ps for table in tables]
            elif kind == "min_pulse_width":
                for table, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    if timing.get_groups(table):
                        label = f"least width of a {name} {level} pulse"
                        if label in limits:
                            raise CharacteriseError(f"{library.path}: {cell_name} has more than one {label}")
                        limits[label] = (one_table(library, timing, table, cell_name, label) * library.time_ps,)
                continue
            else:
                continue
            if label in where:
                raise CharacteriseError(f"{library.path}: {cell_name} has more than one arc {label}; the datasheet reads one")
            where[label] = tuple(pair)
    for label in delays:
        # "A to X" and "GATE rising to Q" both draw their energy from the internal_power "... to OUTPUT"
        arc = f"{label.split(' ')[0]} to {label.split(' to ')[-1]}"
        if arc not in energies:
            raise CharacteriseError(f"{library.path}: {cell_name} has the arc {label} but no internal_power for it")
    return Figures(pins, sum(states) / len(states) * library.power_pw, delays, limits, energies)


def function_text(library, cell_name):
    """One sentence of what the cell does, from its Liberty function or latch group."""
    cell = cell_of(library, cell_name)
    outputs = {verilog.name_of(pin): str(pin.get("function") or "").strip('"') for pin in cell.get_groups("pin")
               if str(pin.get("direction")).strip('"') == "output"}
    flops = cell.get_groups("ff")
    if flops:
        states = []
        for group in flops:
            names = [str(name).strip('"') for name in group.args]
            clock, data = (str(group.get(key) or "").strip('"') for key in ("clocked_on", "next_state"))
            clear = str(group.get("clear") or "").strip('"').replace(" ", "")
            if not re.fullmatch(r"\w+", clock) or not re.fullmatch(r"\w+", data) or (clear and not re.fullmatch(r"!\w+", clear)) or group.get("preset"):
                raise CharacteriseError(f"{library.path}: {cell_name} is not a flip-flop the datasheet can describe "
                                        f"(clocked_on {clock!r}, next_state {data!r}, clear {clear!r})")
            states.append((names[0], clock, data, clear[1:]))
        data, clears = {state[2] for state in states}, {state[3] for state in states}
        if len(data) != 1 or len(clears) != 1:
            raise CharacteriseError(f"{library.path}: {cell_name}'s ff groups take different data or clears")
        taken = listed(f"{name} on {clock}" for name, clock, _, _ in states)
        clear = next(iter(clears))
        count = "one state" if len(states) == 1 else f"{counted(len(states))} states"
        return (f"Positive-edge D flip-flop: {count} ({taken}) take {next(iter(data))} at their clock's rising edge"
                + (f", and {clear} low clears {'it' if len(states) == 1 else 'them all'}" if clear else "")
                + ". " + ", ".join(f"``{pin} = {function}``" for pin, function in outputs.items()) + " (Liberty's function).")
    latches = cell.get_groups("latch")
    if latches:
        names = [str(name).strip('"') for name in latches[0].args]
        enable = str(latches[0].get("enable") or "").strip('"')
        data = str(latches[0].get("data_in") or "").strip('"')
        shown = [pin for pin, function in outputs.items() if function == names[0]]
        plain = re.fullmatch(r"(!?)\s*(\w+)|(\w+)'", enable)
        if len(latches) != 1 or not shown or not plain or not re.fullmatch(r"\w+", data):
            raise CharacteriseError(f"{library.path}: {cell_name} is not a latch the datasheet can describe (enable {enable!r}, data_in {data!r})")
        pin = plain[2] or plain[3]
        level, other = ("low", "high") if plain[1] or plain[3] else ("high", "low")
        return f"Transparent-{level} D latch: {shown[0]} follows {data} while {pin} is {level}, and holds while {pin} is {other}."
    if not outputs or not all(outputs.values()):
        raise CharacteriseError(f"{library.path}: {cell_name} has an output without a function")
    return "Combinational: " + ", ".join(f"``{pin} = {function}``" for pin, function in outputs.items()) + " (Liberty's function)."


# LEF

def macros(path, names, kind="the"):
    """{name: Macro} of the named MACROs of a LEF file."""
    _, found = read_sizes(path, CharacteriseError, f"{kind} LEF file")
    result = {}
    for name in names:
        width, height, site = found.get(name, (None, None, None))
        if width is None or site is None:
            raise CharacteriseError(f"{path} has no MACRO {name} with a SIZE and a SITE")
        result[name] = Macro(_size(width, path, name), _size(height, path, name), site)
    return result


def site_width(path, name):
    sites, _ = read_sizes(path, CharacteriseError)
    if name not in sites:
        raise CharacteriseError(f"{path} defines no SITE {name} with a SIZE")
    return tuple(_size(value, path, name) for value in sites[name])


def _size(text, path, name):
    try:
        return float(text)
    except ValueError:
        raise CharacteriseError(f"{path}: the SIZE of {name} holds {text!r}, not a number") from None


def sites(macro, width, cell_name):
    count = macro.width / width
    if abs(count - round(count)) > 1e-6:
        raise CharacteriseError(f"{cell_name} is {macro.width:g} um wide, not a whole number of {width:g} um sites")
    return round(count)


# the page

def number(value, digits=1):
    return DASH if value is None else f"{value:.{digits}f}"


def pair_text(values, digits=1):
    return DASH if values is None else " / ".join(number(value, digits) for value in values)


def counted(count):
    return ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine")[count] if count < 10 else str(count)


def list_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines + [""]


def paragraph(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def cell_section(name, replaces, libraries, kits, lef, kit_lef, site, note=""):
    ours_by_corner = {corner: figures(library, name) for corner, library in libraries.items()}
    single = len(replaces) == 1 and replaces[0][0] == 1
    reference = " + ".join(kit_cell if count == 1 else f"{count} x {kit_cell}" for count, kit_cell in replaces)
    theirs = {corner: {kit_cell: figures(kits[corner], kit_cell, single) for _, kit_cell in replaces} for corner in libraries}
    corners = list(libraries)
    first = next(iter(libraries.values()))
    lines = [name, "-" * len(name), ""]
    lines += paragraph(f"{function_text(first, name)} It replaces {reference}." + (f" {note}" if note else "") if single else
                       f"{function_text(first, name)} The kit cells it replaces are {listed(kit_cell for _, kit_cell in replaces)}, "
                       f"so their sites, area and leakage are the sums over those cells. Their delay and switching "
                       f"energy are no single table entry of the kit, so those tables give ours alone."
                       + (f" {note}" if note else ""))

    # pins
    header = ["pin", "direction"]
    for corner in corners:
        header += [f"{name} {corner}"] + [f"{reference} {corner}"] * single
    rows = [header]
    for pin, (direction, _) in ours_by_corner[corners[0]].pins.items():
        row = [pin, direction]
        for corner in corners:
            row.append(number(ours_by_corner[corner].pins.get(pin, (None, None))[1], 2))
            if single:
                row.append(number(theirs[corner][replaces[0][1]].pins.get(pin, (None, None))[1], 2))
        rows.append(row)
    lines += list_table(f"{name} pins, capacitance in fF", rows)

    # size and leakage
    macro = lef[name]
    kit_macros = [(count, kit_lef[kit_cell]) for count, kit_cell in replaces]
    rows = [["figure", name, reference],
            ["sites", str(sites(macro, site, name)), str(sum(count * sites(kit_macro, site, kit_cell) for (count, kit_macro), (_, kit_cell) in zip(kit_macros, replaces)))],
            ["width x height (um)", f"{macro.width:g} x {macro.height:g}",
             " + ".join(f"{kit_macro.width:g} x {kit_macro.height:g}" for _, kit_macro in kit_macros)],
            ["area (um²)", number(macro.width * macro.height, 2), number(sum(count * kit_macro.width * kit_macro.height for count, kit_macro in kit_macros), 2)]]
    for corner in corners:
        rows.append([f"leakage at {corner} (pW)", number(ours_by_corner[corner].leakage),
                     number(sum(count * theirs[corner][kit_cell].leakage for count, kit_cell in replaces))])
    lines += list_table(f"{name} size and leakage", rows)

    # timing
    header = ["figure"]
    for corner in corners:
        header += [f"{name} {corner}"] + [f"{reference} {corner}"] * single
    rows = [header]
    for kind in ("delays", "limits"):
        for label in getattr(ours_by_corner[corners[0]], kind):
            pairs = [getattr(ours_by_corner[corner], kind).get(label) for corner in corners]
            row = [label + (", rise / fall" if any(pair is not None and len(pair) == 2 for pair in pairs) else "")]
            for corner in corners:
                row.append(pair_text(getattr(ours_by_corner[corner], kind).get(label)))
                if single:
                    row.append(pair_text(getattr(theirs[corner][replaces[0][1]], kind).get(label)))
            rows.append(row)
    lines += list_table(f"{name} timing in ps, at an input slew of {SLEW_NS * 1000:g} ps and a load of {LOAD_PF * 1000:g} fF", rows)

    # switching energy
    rows = [header]
    for label in ours_by_corner[corners[0]].energies:
        pairs = [ours_by_corner[corner].energies.get(label) for corner in corners]
        row = [label + (", rise / fall" if any(pair is not None and len(pair) == 2 for pair in pairs) else "")]
        for corner in corners:
            row.append(pair_text(ours_by_corner[corner].energies.get(label), 2))
            if single:
                row.append(pair_text(theirs[corner][replaces[0][1]].energies.get(label), 2))
        rows.append(row)
    lines += list_table(f"{name} switching energy in fJ per output edge, at an input slew of {SLEW_NS * 1000:g} ps "
                        f"and a load of {LOAD_PF * 1000:g} fF", rows)
    return lines


def write(out, lib_paths, lef_dir, command, cells_file=cell_list.LIBRARY):
    """Write the datasheet of the built cells of cells_file; command is the line that made it."""
    try:
        listed_cells = cell_list.load(cells_file)
    except cell_list.LibraryError as error:
        raise CharacteriseError(str(error)) from None
    built = {name: entry["replaces"] for name, entry in listed_cells.items() if entry["built"]}
    notes = {name: listed_cells[name]["note"] for name in built}
    if missing := [name for name, replaces in built.items() if not replaces]:
        raise CharacteriseError(f"{cells_file}: {', '.join(missing)} names no kit cell that it replaces")
    libraries = ours(lib_paths)
    kits = {corner: kit_library(library.conditions) for corner, library in libraries.items()}
    lef_dir = Path(lef_dir)
    lef = {name: macros(lef_dir / f"{name}.lef", [name])[name] for name in built}
    try:
        kit_lef_path = kit.stdcell(*KIT_LEF)
    except kit.KitError as error:
        raise CharacteriseError(str(error)) from None
    kit_lef = macros(kit_lef_path, sorted({kit_cell for replaces in built.values() for _, kit_cell in replaces}), "the kit's")
    site_names = {macro.site for macro in [*lef.values(), *kit_lef.values()]}
    if len(site_names) != 1:
        raise CharacteriseError(f"the cells sit on more than one site: {', '.join(sorted(site_names))}")
    site = site_names.pop()
    width, height = site_width(kit_lef_path, site)

    sections = []
    for name, replaces in built.items():
        sections += cell_section(name, replaces, libraries, kits, lef, kit_lef, width, notes[name])

    corners = list(libraries)
    between = sorted({kind for library in [*libraries.values(), *kits.values()] for kind in library.between})
    # a triple flop's Q follows the second of its three clocks, so its clock arcs hold only with the
    # clocks together
    triples = [name for name in built if len(cell_of(next(iter(libraries.values())), name).get_groups("ff")) == 3]
    revision = str(next(iter(kits.values())).group.get("revision") or "").strip('"').strip("$").replace("Revision:", "").strip()
    lines = [f".. Generated by characterize/datasheet.py with `{command}`. Do not edit: rebuild it.", "",
             "Datasheet", "=========", ""]
    lines += paragraph(f"The epiguard library has {counted(len(built))} built cells: {listed(built)}. Each sits in the kit's rows "
                       f"({site}, {width:g} x {height:g} um) and keeps the pin names of the kit cells it replaces, so a block "
                       f"can take it in their place. Each section below sets a cell's figures beside those kit cells.")
    corner_words = listed(f"{corner} ({library.conditions})" for corner, library in libraries.items())
    pending = [corner for corner in CORNERS if corner not in corners]
    lines += paragraph(f"{counted(len(corners)).capitalize()} corners are characterised, {corner_words}."
                       + "".join(f" The {'fast' if corner == 'ff' else corner} corner {corner} is not characterised yet." for corner in pending))
    lines += paragraph(f"Our figures were read from the Liberty files {listed(library.path.as_posix() for library in libraries.values())} "
                       f"and from the LEF files {listed((lef_dir / f'{name}.lef').as_posix() for name in built)}. The kit's come from "
                       f"{listed(library.path.name for library in kits.values())} and {kit_lef_path.name}, in "
                       f"libs.ref/sg13g2_stdcell of the kit{f' (revision {revision})' if revision else ''}.")
    lines += paragraph(f"Delays are cell_rise and cell_fall at an input slew of {SLEW_NS * 1000:g} ps and a load of "
                       f"{LOAD_PF * 1000:g} fF. Setup, hold and the least pulse width are read with both pins at "
                       f"{SLEW_NS * 1000:g} ps. "
                       + (f"Where that point falls between table entries the figure is interpolated, as it was in the {listed(between)} tables."
                          if between else "That point is an entry of every table read, so no figure is interpolated.")
                       + " Each pair of figures is rise / fall: of the output for a delay, and of the constrained "
                       "pin for setup and hold. Switching energy is rise_power / fall_power of the output's internal_power "
                       "for each arc, at the same point: the supply's energy for one output edge, which on a rising output leaves "
                       "out the C·V² that charges the load, the convention of the kit's files that our characteriser follows. "
                       "Leakage is the mean over the leakage_power states that each Liberty file lists for the cell, "
                       "and sizes are the LEF's SIZE."
                       + (f" The clock arcs of {listed(triples)} are measured with the three clocks rising together. When "
                          f"they rise apart, Q follows the second clock and comes later than these figures." if triples else ""))
    lines += sections
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
    return out
