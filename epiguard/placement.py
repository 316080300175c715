"""Where the copies of a triplicated block sit: each copy and its clock tree in a band of its
own, and the least gaps between copies of one bit, read from the routed DEF and GDS."""

import argparse
import math
import re
import sys
from itertools import combinations
from pathlib import Path

from epiguard import kit, lef, netlist, spacing
from epiguard.gdsio import boundary

COPIES = "abc"
COPY_CELL = re.compile(r"^bit(\d+)_([abc])_\w+$")
SHARED_CELL = re.compile(r"^bit(\d+)_(?:qv|rb|tldv|tmux|trstf|tmr)$")
FLOP = "sg13g2_dfrbp_1"
# pins at which a clock tree ends
SINK_PINS = {"CLK", "CLK_A", "CLK_B", "CLK_C", "GATE"}
RAIL_NETS = {"VDD", "VSS"}
STRIP = re.compile(r"^\s*export\s+EPIGUARD_STRIP_UM\s*=\s*(\S+)\s*$", re.M)
CLEAN, FOUND, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    """A missing, garbled or incomplete input."""


class Design:
    """The parts of a DEF that placement needs, in dbu."""

    def __init__(self):
        self.units = None
        self.rows = []
        self.components = {}
        self.regions = {}
        self.nets = {}


def _section(text, name, path):
    found = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not found:
        raise CannotRun(f"DEF {path} has no {name} section")
    return [item.strip() for item in found.group(1).split(";") if item.strip()]


def _number(text, path):
    try:
        return int(text)
    except ValueError:
        raise CannotRun(f"DEF {path}: {text!r} is not a whole number of dbu") from None


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"DEF {path} does not exist (it comes from `make block`)")
    text = path.read_text(errors="replace")
    design = Design()

    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise CannotRun(f"DEF {path} gives no UNITS DISTANCE MICRONS")
    design.units = int(units.group(1))

    for row in re.finditer(r"^\s*ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)", text, re.M):
        design.rows.append((row.group(1), *map(int, row.groups()[1:])))
    if not design.rows:
        raise CannotRun(f"DEF {path} has no ROW")

    for item in _section(text, "COMPONENTS", path):
        found = re.match(r"^-\s+(\S+)\s+(\S+)(.*)$", item, re.S)
        placed = found and re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", found.group(3))
        if not placed:
            raise CannotRun(f"DEF {path}: cannot read the component {item[:80]!r}")
        region = re.search(r"\+\s+REGION\s+(\S+)", found.group(3))
        design.components[found.group(1)] = (found.group(2), _number(placed.group(1), path),
                                             _number(placed.group(2), path), placed.group(3),
                                             region.group(1) if region else None)

    if re.search(r"^\s*REGIONS\s+\d+\s*;", text, re.M):
        for item in _section(text, "REGIONS", path):
            found = re.match(r"^-\s+(\S+)\s+(.*)$", item, re.S)
            boxes = re.findall(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", found.group(2) if found else "")
            if not boxes:
                raise CannotRun(f"DEF {path}: cannot read the region {item[:80]!r}")
            design.regions[found.group(1)] = [tuple(map(int, box)) for box in boxes]

    for item in _section(text, "NETS", path):
        found = re.match(r"^-\s+(\S+)(.*)$", item, re.S)
        if not found:
            raise CannotRun(f"DEF {path}: cannot read the net {item[:80]!r}")
        head = found.group(2).split("+", 1)[0]
        design.nets[found.group(1)] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
    return design


def macro_sizes(lef_paths):
    """{macro: (width, height)} in dbu from LEF files."""
    sizes = {}
    for path in lef_paths:
        _, macros = lef.read_sizes(path, CannotRun)
        for name, (width, height, _) in macros.items():
            if width is not None:
                sizes[name] = (round(float(width) / kit.DBU_UM), round(float(height) / kit.DBU_UM))
    return sizes


def strip_width(config):
    """EPIGUARD_STRIP_UM of the block's config.mk, in dbu."""
    config = Path(config)
    if not config.is_file():
        raise CannotRun(f"{config} does not exist")
    found = STRIP.findall(config.read_text())
    if len(found) != 1:
        raise CannotRun(f"{config} must set EPIGUARD_STRIP_UM exactly once")
    try:
        value = float(found[0])
    except ValueError:
        raise CannotRun(f"{config}: EPIGUARD_STRIP_UM {found[0]!r} is not a number") from None
    return round(value / kit.DBU_UM)


def core_box(design):
    left = min(row[1] for row in design.rows)
    bottom = min(row[2] for row in design.rows)
    right = max(row[1] + row[3] * row[5] for row in design.rows)
    top = max(row[2] for row in design.rows) + kit.ROW_HEIGHT
    return left, bottom, right, top


def bands(core, strip):
    """{copy: (x1, y1, x2, y2)}: whole rows from the bottom, a strip of `strip` dbu between
    neighbours, and the rows left over to band c."""
    left, bottom, right, top = core
    rows = (top - bottom) // kit.ROW_HEIGHT
    if strip <= 0 or strip % kit.ROW_HEIGHT:
        raise CannotRun(f"the strip width {strip * kit.DBU_UM:.3f} um is not a whole number of rows")
    band_rows = (rows - 2 * strip // kit.ROW_HEIGHT) // 3
    if band_rows < 1:
        raise CannotRun(f"{rows} rows leave no band beside two strips of {strip * kit.DBU_UM:.3f} um")
    found, low = {}, bottom
    for copy in COPIES:
        high = top if copy == "c" else low + band_rows * kit.ROW_HEIGHT
        found[copy] = (left, low, right, high)
        low = high + strip
    return found


def cell_box(design, sizes, name):
    master, x, y, orient, _ = design.components[name]
    if master not in sizes:
        raise CannotRun(f"no LEF gives the size of {master} ({name})")
    width, height = sizes[master]
    if orient in ("E", "W", "FE", "FW"):
        width, height = height, width
    return x, y, x + width, y + height


def gap(first, second):
    """Least distance between two boxes; 0 where they touch or overlap."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def inside(box, band):
    return band[0] <= box[0] and box[2] <= band[2] and band[1] <= box[1] and box[3] <= band[3]


def overlaps(box, band):
    return min(box[2], band[2]) > max(box[0], band[0]) and min(box[3], band[3]) > max(box[1], band[1])


def _where(box, expected):
    found = [f"band {copy}" for copy, band in expected.items() if overlaps(box, band)]
    if not any(inside(box, band) for band in expected.values()):
        found.append("a strip")
    return "in " + " and ".join(found)


def clock_trees(design):
    """{copy: [cells of clk_K's tree between the port and the sinks]}."""
    pins_of = {}
    for net, pins in design.nets.items():
        for instance, pin in pins:
            pins_of.setdefault(instance, []).append((net, pin))
    trees = {}
    for copy in COPIES:
        port = [net for net, pins in design.nets.items() if ("PIN", f"clk_{copy}") in pins]
        if len(port) != 1:
            raise CannotRun(f"the DEF has {len(port)} nets on the port clk_{copy}")
        found, seen, queue = [], set(port), list(port)
        while queue:
            net = queue.pop()
            for instance, pin in design.nets[net]:
                if instance == "PIN" or pin in SINK_PINS or instance in found:
                    continue
                found.append(instance)
                for onward, _ in pins_of[instance]:
                    if onward not in seen:
                        seen.add(onward)
                        queue.append(onward)
        trees[copy] = found
    return trees


def least(rows):
    """The (gap, first, second) row of the least gap, or None; equal gaps go to the first names
    in alphabetical order, so the answer does not depend on the order of the rows."""
    return min(((gap, *sorted(names)) for gap, *names in rows), default=None)


def judge(design, sizes, strip):
    """(figures, findings): the least gaps in dbu with their cells, and every misplaced cell."""
    expected = bands(core_box(design), strip)
    findings = []

    # bands as the floorplan wrote them
    for copy, band in expected.items():
        written = design.regions.get(f"band_{copy}")
        if written != [band]:
            findings.append(f"region band_{copy} is {written or 'missing'}, expected {[band]}")

    members = {copy: [] for copy in COPIES}
    for name in design.components:
        found = COPY_CELL.match(name)
        if found:
            members[found.group(2)].append(name)
    trees = clock_trees(design)
    for copy in COPIES:
        if not members[copy]:
            findings.append(f"copy {copy} has no cells")
        if not trees[copy]:
            findings.append(f"clock tree clk_{copy} has no buffers")
        for name in members[copy] + trees[copy]:
            box = cell_box(design, sizes, name)
            if not inside(box, expected[copy]):
                findings.append(f"{name} of copy {copy} lies outside band {copy}, {_where(box, expected)}")
    for name in design.components:
        if SHARED_CELL.match(name):
            box = cell_box(design, sizes, name)
            if any(overlaps(box, band) for band in expected.values()):
                findings.append(f"{name}, shared by the copies, lies {_where(box, expected)}")

    by_bit = {}
    for copy in COPIES:
        for name in members[copy]:
            by_bit.setdefault(COPY_CELL.match(name).group(1), []).append((copy, name))
    cells = least((gap(cell_box(design, sizes, first), cell_box(design, sizes, second)), first, second)
                  for rows in by_bit.values() for (copy_1, first), (copy_2, second) in combinations(rows, 2)
                  if copy_1 != copy_2)
    buffers = least((gap(cell_box(design, sizes, first), cell_box(design, sizes, second)), first, second)
                    for copy_1, copy_2 in combinations(COPIES, 2)
                    for first in trees[copy_1] for second in trees[copy_2])
    if cells and cells[0] < strip:
        findings.append(f"{cells[1]} and {cells[2]}, copies of one bit, are {cells[0] * kit.DBU_UM:.3f} um apart, "
                        f"less than the strip width {strip * kit.DBU_UM:.3f} um")
    return {"cells": cells, "buffers": buffers}, findings


def flop_drains(gds, design):
    """{instance: Region of its drain diffusions that are not tied to a rail, in the block's dbu}
    for every sg13g2_dfrbp_1 of the routed GDS, named by the DEF component of the same box."""
    try:
        extraction = netlist.extract(gds, FLOP)
    except netlist.DeckError as error:
        raise CannotRun(str(error)) from None
    circuit = extraction.lvs.netlist().circuit_by_name(FLOP)
    nets = [net for net in circuit.each_net() if net.name not in RAIL_NETS]
    if not any(net.name in RAIL_NETS for net in circuit.each_net()):
        raise CannotRun(f"GDS {gds}: {FLOP} has no net labelled VDD or VSS")
    drains = spacing.db.Region()
    for net in nets:
        drains += extraction.diffusion_of(net)
    if drains.is_empty():
        raise CannotRun(f"GDS {gds}: {FLOP} has no drain diffusion off the rails")

    layout = extraction.layout
    flop = layout.cell(FLOP)
    outline = boundary(layout, flop, gds, CannotRun)
    names = {}
    for name, (master, x, y, _, _) in design.components.items():
        if master == FLOP:
            names[(x, y)] = name
    found = {}
    for top in layout.top_cells():
        for instance in top.each_inst():
            if instance.cell_index != flop.cell_index():
                continue
            box = outline.transformed(instance.trans)
            name = names.get((box.left, box.bottom))
            if name is None:
                raise CannotRun(f"GDS {gds}: no DEF component {FLOP} at ({box.left}, {box.bottom})")
            found[name] = drains.transformed(instance.trans)
    missing = sorted(set(names.values()) - set(found))
    if missing:
        raise CannotRun(f"GDS {gds} has no {FLOP} for {', '.join(missing)}")
    return found


def drain_gap(drains):
    """(gap, first, second) of the least distance between the drains of two copies of one bit."""
    by_bit = {}
    for name, region in drains.items():
        found = COPY_CELL.match(name)
        if found:
            by_bit.setdefault(found.group(1), []).append((found.group(2), name, region))
    rows = []
    for members in by_bit.values():
        for (copy_1, first, region_1), (copy_2, second, region_2) in combinations(members, 2):
            if copy_1 != copy_2:
                rows.append((spacing.least_distance(region_1, region_2)[0], first, second))
    return least(rows)


def _line(label, row):
    if row is None:
        return f"{label}: none"
    return f"{label}: {row[0] * kit.DBU_UM:.3f} um ({row[1]}, {row[2]})"


def report(design, strip, figures, findings):
    lines = []
    for copy, band in bands(core_box(design), strip).items():
        lines.append(f"band {copy}: y {band[1] * kit.DBU_UM:.2f} to {band[3] * kit.DBU_UM:.2f} um")
    lines.append(f"strip width: {strip * kit.DBU_UM:.2f} um")
    lines.append(_line("least gap between cells of two copies of one bit", figures["cells"]))
    if "drains" in figures:
        lines.append(_line("least gap between untied flop drains of two copies of one bit", figures["drains"]))
    lines.append(_line("least gap between buffers of two clock trees", figures["buffers"]))
    lines.extend(f"finding: {text}" for text in findings)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epiguard.placement", description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True, help="the routed DEF")
    parser.add_argument("--gds", help="the routed GDS, for the flops' drains")
    parser.add_argument("--config", required=True, help="the block's config.mk, which sets EPIGUARD_STRIP_UM")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files that size every placed cell")
    args = parser.parse_args(argv)
    try:
        design = read_def(args.def_path)
        strip = strip_width(args.config)
        figures, findings = judge(design, macro_sizes(args.lef), strip)
        if args.gds:
            figures["drains"] = drain_gap(flop_drains(args.gds, design))
    except (CannotRun, kit.KitError) as error:
        print(f"placement: {error}", file=sys.stderr)
        return CANNOT_RUN
    print(report(design, strip, figures, findings))
    return FOUND if findings else CLEAN


if __name__ == "__main__":
    sys.exit(main())
