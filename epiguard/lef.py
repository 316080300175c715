"""LEF 5.8 abstract of one row cell, from its flat GDS and the ports of its schematic, and
the sizes that a LEF file gives its sites and macros."""

import argparse
import os
import re
import sys
from pathlib import Path
from decimal import Decimal

import klayout.db as db

from epiguard import gdsio, kit, library, spice
from epiguard.kit import DRAWING, METALS, PIN, RAILS, TEXT, VIAS

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")


class LefError(Exception):
    """An input that the LEF cannot be written from; the message says which and why."""


# reading
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
MACRO_SITE = re.compile(r"^\s*SITE\s+(\S+)\s*;", re.M)


def read_sizes(path, error, kind="LEF file"):
    """({site: (width, height)}, {macro: (width, height, site)}) of a LEF file, the numbers as
    written. A site without a SIZE is left out, and a macro's missing SIZE or SITE is None."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{kind} {path} is missing")
    text = path.read_text(errors="replace")
    sites = {}
    for name, body in re.findall(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        size = SIZE.search(body)
        if size:
            sites[name] = size.groups()
    macros = {}
    for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        size, site = SIZE.search(body), MACRO_SITE.search(body)
        macros[name] = (*(size.groups() if size else (None, None)), site.group(1) if site else None)
    return sites, macros


def schematic_devices(path, cell):
    try:
        return spice.flat_devices(spice.read(path), cell)
    except spice.SpiceError as error:
        raise LefError(str(error)) from None


def port_directions(ports, devices, overrides, path="schematic"):
    """Direction, USE and gate area (um2) of each port, from how the devices use it."""
    result = {}
    for port in ports:
        if port in RAILS:
            result[port] = ("INOUT", RAILS[port], Decimal(0))
            continue
        gates = [d for d in devices if d[2] == port]
        channels = [d for d in devices if port in (d[1], d[3])]
        gate_area = sum((d[5] * d[6] * d[7] for d in gates), Decimal(0))
        if port in overrides:
            direction = overrides[port]
        elif gates and not channels:
            direction = "INPUT"
        elif channels and not gates:
            direction = "OUTPUT"
        elif gates and channels:
            raise LefError(f"cannot decide the direction of port {port}: in {path} it reaches "
                           f"{len(gates)} gate(s) and {len(channels)} source/drain(s); "
                           f"give --direction {port}=INPUT|OUTPUT|INOUT")
        else:
            raise LefError(f"cannot decide the direction of port {port}: in {path} it reaches no "
                           f"gate, source or drain; give --direction {port}=INPUT|OUTPUT|INOUT")
        result[port] = (direction, "SIGNAL", gate_area)
    return result


def labels(layout, cell, layer):
    """(text, x, y) of each label on the layer's text datatype in the top cell, in dbu."""
    index = layout.find_layer(layer, TEXT)
    if index is None:
        return []
    return sorted((shape.text.string, shape.text.x, shape.text.y) for shape in cell.shapes(index).each(db.Shapes.STexts))


def boundary_box(layout, cell, gds):
    box = gdsio.boundary(layout, cell, gds, LefError)
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: the boundary of {cell.name} has its lower left at "
                       f"({box.left}, {box.bottom}) dbu, not at the origin")
    return box


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb)] = min(ra, rb)


def _polygon_key(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top, str(polygon))


class Abstract:
    """The figures of one cell's LEF, found from the GDS and the schematic."""

    def __init__(self, gds, cell_name, schematic, overrides=None):
        self.cell_name = cell_name
        self.gds = gds
        self.schematic = schematic
        overrides = dict(overrides or {})
        self.ports, devices = schematic_devices(schematic, cell_name)
        unknown = sorted(set(overrides) - set(self.ports))
        if unknown:
            raise LefError(f"--direction names {', '.join(unknown)}, not a port of {cell_name} in {schematic}")
        self.directions = port_directions(self.ports, devices, overrides, schematic)
        missing_rails = [r for r in RAILS if r not in self.ports]
        if missing_rails:
            raise LefError(f"{schematic}: {cell_name} has no port {' or '.join(missing_rails)}; a row cell needs both rails")

        self.layout, self.cell = gdsio.read_cell(gds, cell_name, LefError)
        self.dbu = Decimal(repr(self.layout.dbu))
        self.box = boundary_box(self.layout, self.cell, gds)
        self._connect()
        self._check_rails()

    # metal nets
    def _connect(self):
        layout, cell = self.layout, self.cell
        self.polygons = []
        for _, number in METALS:
            metal = (gdsio.region(layout, cell, number, DRAWING) + gdsio.region(layout, cell, number, PIN)).merged()
            self.polygons.append(sorted(metal.each(), key=_polygon_key))

        # join metals through vias
        union = _Union()
        for i, polys in enumerate(self.polygons):
            for k in range(len(polys)):
                union.find((i, k))
        for i, (_, number) in enumerate(VIAS):
            for via in gdsio.region(layout, cell, number, DRAWING).merged().each():
                via_region = db.Region(via)
                touched = [(j, k) for j in (i, i + 1) for k, p in enumerate(self.polygons[j])
                           if p.bbox().overlaps(via.bbox()) and not (db.Region(p) & via_region).is_empty()]
                for node in touched[1:]:
                    union.join(touched[0], node)
        self.union = union

        # labels onto nets
        names = {}  # root to label texts
        for i, (metal_name, number) in enumerate(METALS):
            for text, x, y in labels(layout, cell, number):
                point = db.Point(x, y)
                hits = [k for k, p in enumerate(self.polygons[i]) if p.inside(point)]
                if not hits:
                    raise LefError(f"{self.gds}: label {text!r} on {metal_name} ({number}/{TEXT}) at "
                                   f"({self.um(x)}, {self.um(y)}) um lies on no {metal_name} shape")
                names.setdefault(union.find((i, hits[0])), set()).add(text)

        # one port per net
        port_set = set(self.ports)
        self.pin_roots = {port: set() for port in self.ports}
        for root, texts in sorted(names.items()):
            named_ports = sorted(texts & port_set)
            if len(named_ports) > 1:
                raise LefError(f"{self.gds}: labels {' and '.join(named_ports)} lie on one connected "
                               f"metal net; ports must not be shorted")
            for other in sorted(texts - port_set):
                print(f"epiguard.lef: note: label {other!r} names no port of {self.cell_name} in "
                      f"{self.schematic}; its metal goes under OBS", file=sys.stderr)
            if named_ports:
                self.pin_roots[named_ports[0]].add(root)
        unlabelled = [p for p in self.ports if not self.pin_roots[p]]
        if unlabelled:
            raise LefError(f"{self.gds}: port(s) {', '.join(unlabelled)} of {self.cell_name} have no label on "
                           f"any metal text layer ({', '.join(f'{n}/{TEXT}' for _, n in METALS)})")

    def shapes_of(self, roots):
        """Per metal index, the merged polygons whose component is in `roots`."""
        return [[p for k, p in enumerate(polys) if self.union.find((i, k)) in roots]
                for i, polys in enumerate(self.polygons)]

    def pin_shapes(self, port):
        return self.shapes_of(self.pin_roots[port])

    def obs_shapes(self):
        taken = set().union(*self.pin_roots.values())
        every = {self.union.find((i, k)) for i, polys in enumerate(self.polygons) for k in range(len(polys))}
        return self.shapes_of(every - taken)

    def _check_rails(self):
        # We convert through um because the kit's rail width is in nm and this layout's dbu may differ.
        half = int(Decimal(kit.RAIL_WIDTH) * Decimal(str(kit.DBU_UM)) / 2 / self.dbu)
        for port, y in (("VSS", 0), ("VDD", self.box.top)):
            rail = db.Box(0, y - half, self.box.right, y + half)
            metal1 = db.Region()
            for polygon in self.pin_shapes(port)[0]:
                metal1.insert(polygon)
            if not (db.Region(rail) - metal1).is_empty():
                raise LefError(f"{self.gds}: the Metal1 of {port} does not cover its rail "
                               f"{self.rect_text(rail)} ({self.um(2 * half)} um wide, across the cell, centred on "
                               f"y = {self.um(y)} um)")

    def side_wires(self):
        """Inner metal (neither rail) that reaches the left or right side of the cell."""
        found = []
        every = {self.union.find((i, k)) for i, polys in enumerate(self.polygons) for k in range(len(polys))}
        inner = every - self.pin_roots["VDD"] - self.pin_roots["VSS"]
        for i, polys in enumerate(self.shapes_of(inner)):
            for polygon in polys:
                box = polygon.bbox()
                if box.left <= 0 or box.right >= self.box.right:
                    found.append((METALS[i][0], box))
        return found

    def diff_area_um2(self, port):
        """Activ outside GatPoly that a Cont joins to the port's Metal1."""
        layout, cell = self.layout, self.cell
        metal1 = db.Region()
        for polygon in self.pin_shapes(port)[0]:
            metal1.insert(polygon)
        diffusion = (gdsio.region(layout, cell, *kit.LAYERS["Activ"]) - gdsio.region(layout, cell, *kit.LAYERS["GatPoly"])).merged()
        contacts = gdsio.region(layout, cell, *kit.LAYERS["Cont"]).merged().overlapping(metal1)
        joined = diffusion.overlapping(contacts)
        return Decimal(joined.area()) * self.dbu * self.dbu

    # exact decimals from integer dbu
    def um(self, value):
        return _decimal_text(Decimal(value) * self.dbu)

    def rect_text(self, box):
        return f"{self.um(box.left)} {self.um(box.bottom)} {self.um(box.right)} {self.um(box.top)}"

    def geometry_lines(self, shapes, indent):
        lines = []
        for i, polys in enumerate(shapes):
            if not polys:
                continue
            rects, others = [], []
            for polygon in polys:
                pieces = [polygon] if polygon.is_box() else polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
                for piece in pieces:
                    if piece.is_box():
                        box = piece.bbox()
                        rects.append((box.left, box.bottom, box.right, box.top))
                    else:
                        others.append(tuple((p.x, p.y) for p in piece.each_point()))
            lines.append(f"{indent}LAYER {METALS[i][0]} ;")
            for left, bottom, right, top in sorted(rects):
                lines.append(f"{indent}  RECT {self.um(left)} {self.um(bottom)} {self.um(right)} {self.um(top)} ;")
            for points in sorted(others):
                coords = " ".join(f"{self.um(x)} {self.um(y)}" for x, y in points)
                lines.append(f"{indent}  POLYGON {coords} ;")
        return lines

    def cut_lines(self, indent):
        """OBS of every via cut in the cell, pins' included. A router that reaches a pin at one of
        its via pads must see the cut there, or it puts its own over it (Via1 width and space)."""
        lines = []
        for name, number in VIAS:
            boxes = sorted((box.left, box.bottom, box.right, box.top) for box in
                           (cut.bbox() for cut in gdsio.region(self.layout, self.cell, number, DRAWING).merged().each()))
            if boxes:
                lines.append(f"{indent}LAYER {name} ;")
                lines += [f"{indent}  RECT {self.um(l)} {self.um(b)} {self.um(r)} {self.um(t)} ;" for l, b, r, t in boxes]
        return lines

    def lef_text(self):
        name = self.cell_name
        out = [
            f"# LEF 5.8 abstract of {name}, generated by epiguard.lef from the GDS "
            f"{os.path.basename(self.gds)} and the ports of {os.path.basename(self.schematic)}.",
            "# Do not edit: rebuild it. SITE CoreSite is the kit's: read sg13g2_stdcell.lef first.",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "",
            f"MACRO {name}",
            "  CLASS CORE ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {name} 0 0 ;",
            f"  SIZE {self.um(self.box.right)} BY {self.um(self.box.top)} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {kit.SITE} ;",
        ]
        for port in self.ports:
            direction, use, gate_area = self.directions[port]
            out.append(f"  PIN {port}")
            out.append(f"    DIRECTION {direction} ;")
            out.append(f"    USE {use} ;")
            if port in RAILS:
                out.append("    SHAPE ABUTMENT ;")
            elif direction == "INPUT" and gate_area > 0:
                out.append("    ANTENNAMODEL OXIDE1 ;")
                out.append(f"      ANTENNAGATEAREA {_decimal_text(gate_area)} LAYER Metal1 ;")
            elif direction == "OUTPUT":
                diff_area = self.diff_area_um2(port)
                if diff_area > 0:
                    out.append(f"    ANTENNADIFFAREA {_decimal_text(diff_area)} LAYER Metal1 ;")
            out.append("    PORT")
            out.extend(self.geometry_lines(self.pin_shapes(port), "      "))
            out.append("    END")
            out.append(f"  END {port}")
        obs = self.geometry_lines(self.obs_shapes(), "    ") + self.cut_lines("    ")
        if obs:
            out.append("  OBS")
            out.extend(obs)
            out.append("  END")
        out.append(f"END {name}")
        out.append("")
        out.append("END LIBRARY")
        return "\n".join(out) + "\n"


def _decimal_text(value):
    text = format(value.normalize(), "f")
    return "0" if text in ("-0", "") else text


def _parse_overrides(items):
    overrides = {}
    for item in items or []:
        port, sep, direction = item.partition("=")
        if not sep or direction.upper() not in DIRECTIONS or not port:
            raise LefError(f"--direction {item!r}: give PORT=INPUT, PORT=OUTPUT or PORT=INOUT")
        overrides[port] = direction.upper()
    return overrides


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m epiguard.lef",
        description="Write the LEF 5.8 abstract of one row cell from its GDS and schematic.")
    parser.add_argument("--gds", required=True, help="flat GDS of the cell (boundary on 189/4)")
    parser.add_argument("--cell", required=True, help="the cell's name in the GDS and the schematic")
    parser.add_argument("--schematic", required=True, help="SPICE file with the cell's .subckt")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--direction", action="append", metavar="PORT=DIR",
                        help="direction of a port that the schematic leaves undecided (INPUT, OUTPUT, INOUT); "
                             "it goes before the cell list's directions")
    parser.add_argument("--library", default=str(library.LIBRARY),
                        help="the cell list whose directions = {...} of the cell apply (default: cells/library.toml)")
    args = parser.parse_args(argv)
    try:
        try:
            listed = library.directions(args.cell, args.library)
        except library.LibraryError as error:
            raise LefError(str(error)) from None
        abstract = Abstract(args.gds, args.cell, args.schematic, listed | _parse_overrides(args.direction))
        text = abstract.lef_text()
    except LefError as err:
        print(f"epiguard.lef: error: {err}", file=sys.stderr)
        return 2
    for layer, box in abstract.side_wires():
        print(f"epiguard.lef: warning: {layer} of an inner net reaches the cell's side at "
              f"{abstract.rect_text(box)}", file=sys.stderr)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="ascii")
    return 0


if __name__ == "__main__":
    sys.exit(main())
