"""Template QA: a row cell against the row template measured from the kit's own cells."""

import math

import klayout.db as db

from epiguard.gdsio import boundary
from epiguard.groups import read_toml
from epiguard.netlist import DeckError
from epiguard.spacing import seeds

RAILS = ("VDD", "VSS")
# keys of each table section; the generator's notes (site name, cell count) included
KEYS = {"row": {"site", "site_width_um", "height_um", "origin_um", "cells"},
        "rails": {"layer", "pin_layer", "label_layer", "width_um", "VDD_centre_um", "VSS_centre_um"},
        "nwell": {"layer", "past_left_um", "past_right_um", "bottom_um", "top_um"},
        "psd": {"layer", "past_left_um", "past_right_um", "bottom_um", "top_um"}}
IMPLANTS = {"nwell": "NWell", "psd": "pSD"}
EDGES = ("past_left", "past_right", "bottom", "top")
# tap layer of each rail, and the well it ties, as the extraction names them
TAPS = {"VDD": ("ntap", "nwell", "n-tap", "NWell"), "VSS": ("ptap", "pwell", "p-tap", "substrate")}


# measuring, shared by the deck and the table's generator
def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def full_width_band(metal, box, y):
    """(bottom, top) of the horizontal band around `y` where `metal` covers the whole
    width of `box`, or None when it does not cover that width at `y`.

    Each piece of what the metal leaves open spans a y range, and the band is what lies
    between the open ranges just below and just above `y`."""
    frame = db.Box(box.left, box.bottom - 2 * box.height(), box.right, box.top + 2 * box.height())
    bottom, top = frame.bottom, frame.top
    for hole in (db.Region(frame) - metal).merged().each():
        low, high = hole.bbox().bottom, hole.bbox().top
        if low < y < high:
            return None
        if high <= y:
            bottom = max(bottom, high)
        if low >= y:
            top = min(top, low)
    if top <= bottom:
        return None
    return bottom, top


def texts_on(layout, cell, spec, string):
    """Points of every text `string` on one layer, flattened."""
    index = layout.find_layer(*spec)
    points = []
    if index is None:
        return points
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string == string:
            points.append(shapes.trans() * db.Point(shape.text.x, shape.text.y))
        shapes.next()
    return points


def implant_edges(region, frame):
    """How far one layer's extent reaches past the cell's left and right sides, and where
    its bottom and top lie above the cell's bottom, in dbu."""
    extent = region.bbox()
    return {"past_left": frame.left - extent.left, "past_right": extent.right - frame.right,
            "bottom": extent.bottom - frame.bottom, "top": extent.top - frame.bottom}


# the rule table
class Table:
    """rules/sg13g2_template.toml in dbu of one layout."""

    def __init__(self, path, data, dbu):
        self.path = str(path)
        self.dbu = dbu
        for name in sorted(set(data) - set(KEYS)):
            self._fail(f"unknown table [{name}]")
        row = self._section(data, "row")
        rails = self._section(data, "rails")
        self.site_width = self._length(row, "row", "site_width_um")
        self.height = self._length(row, "row", "height_um")
        self.origin = tuple(self._coordinate(value, "row.origin_um") for value in self._pair(row, "row", "origin_um"))
        self.rail_layer = self._layer(rails, "rails", "layer")
        self.pin_layer = self._layer(rails, "rails", "pin_layer")
        self.label_layer = self._layer(rails, "rails", "label_layer")
        self.ranges = {"rails.width": self._range(rails, "rails", "width_um")}
        for net in RAILS:
            self.ranges[f"rails.{net}.centre"] = self._range(rails, "rails", f"{net}_centre_um")
        self.implant_layers = {}
        for key in IMPLANTS:
            section = self._section(data, key)
            self.implant_layers[key] = self._layer(section, key, "layer")
            for edge in EDGES:
                self.ranges[f"{key}.{edge}"] = self._range(section, key, f"{edge}_um")

    def _fail(self, text):
        raise DeckError(f"template table {self.path}: {text}")

    def _section(self, data, name):
        section = data.get(name)
        if not isinstance(section, dict):
            self._fail(f"has no [{name}] table")
        for key in sorted(set(section) - KEYS[name]):
            self._fail(f"unknown key {name}.{key}")
        return section

    def _value(self, section, where, key):
        if key not in section:
            self._fail(f"{where}.{key} is missing")
        return section[key]

    def _number(self, value, name):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            self._fail(f"{name} must be a number of um, not {value!r}")
        return value

    def _coordinate(self, value, name):
        return round(self._number(value, name) / self.dbu)

    def _length(self, section, where, key):
        value = self._coordinate(self._value(section, where, key), f"{where}.{key}")
        if value <= 0:
            self._fail(f"{where}.{key} must be positive")
        return value

    def _pair(self, section, where, key):
        value = self._value(section, where, key)
        if not isinstance(value, list) or len(value) != 2:
            self._fail(f"{where}.{key} must be a list of two numbers")
        return value

    def _range(self, section, where, key):
        low, high = (self._coordinate(value, f"{where}.{key}") for value in self._pair(section, where, key))
        if low > high:
            self._fail(f"{where}.{key} is [{low * self.dbu:g}, {high * self.dbu:g}]: its minimum is above its maximum")
        return low, high

    def _layer(self, section, where, key):
        value = self._pair(section, where, key)
        if not all(isinstance(number, int) and not isinstance(number, bool) and number >= 0 for number in value):
            self._fail(f"{where}.{key} must be [layer, datatype], not {value!r}")
        return tuple(value)


def read_table(path, dbu):
    return Table(path, read_toml(path, "template table"), dbu)


# findings
class Check:
    """One rule on one cell: what was measured, what the table allows, and where."""

    def __init__(self, name, text, passed, value=None, allowed=None, shapes=()):
        self.name = name
        self.text = text
        self.passed = passed
        self.value = value
        self.allowed = allowed
        self.shapes = list(shapes)

    @property
    def verdict(self):
        return "pass" if self.passed else "fail"


def _um(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def _within(name, what, value, allowed, dbu, shapes):
    low, high = allowed
    passed = low <= value <= high
    text = f"{what} {_um(value, dbu)} um, {'inside' if passed else 'outside'} [{_um(low, dbu)}, {_um(high, dbu)}]"
    return Check(name, text, passed, value, allowed, shapes)


def _layer_text(layer, datatype):
    return f"{layer}/{datatype}"


def _box_of(frame, bottom, top):
    return db.Box(frame.left, bottom, frame.right, top)


def check(extraction, table):
    """Every template rule on the extracted cell, in a fixed order."""
    layout, cell = extraction.layout, extraction.cell
    dbu = layout.dbu
    frame = boundary(layout, cell, extraction.gds, DeckError)
    checks = []

    # boundary
    checks.append(Check("row.origin", f"origin ({_um(frame.left, dbu)}, {_um(frame.bottom, dbu)}) um, "
                        f"the table's ({_um(table.origin[0], dbu)}, {_um(table.origin[1], dbu)}) um",
                        (frame.left, frame.bottom) == table.origin, shapes=[frame]))
    checks.append(Check("row.height", f"height {_um(frame.height(), dbu)} um, the row's {_um(table.height, dbu)} um",
                        frame.height() == table.height, frame.height(), (table.height, table.height), [frame]))
    sites = frame.width() / table.site_width
    checks.append(Check("row.width", f"width {_um(frame.width(), dbu)} um, {sites:g} site{'s' if sites != 1 else ''} "
                        f"of {_um(table.site_width, dbu)} um", frame.width() % table.site_width == 0,
                        frame.width(), None, [frame]))

    # rails, their pins and labels
    metal = layer_region(layout, cell, table.rail_layer)
    pins = layer_region(layout, cell, table.pin_layer)
    rail_boxes = {}
    for net in RAILS:
        low, high = table.ranges[f"rails.{net}.centre"]
        nominal = frame.bottom + (low + high) // 2
        band = full_width_band(metal, frame, nominal)
        if band is None:
            line = _box_of(frame, nominal, nominal + 1)
            checks.append(Check(f"rails.{net}", f"no {_layer_text(*table.rail_layer)} rail across the cell at "
                                f"y = {_um(nominal - frame.bottom, dbu)} um", False, shapes=[line]))
            continue
        rail = _box_of(frame, *band)
        rail_boxes[net] = rail
        checks.append(_within(f"rails.{net}.width", f"{net} rail width", band[1] - band[0],
                              table.ranges["rails.width"], dbu, [rail]))
        centre = (band[0] + band[1]) / 2 - frame.bottom
        checks.append(_within(f"rails.{net}.centre", f"{net} rail centre line", centre,
                              table.ranges[f"rails.{net}.centre"], dbu, [rail]))
        uncovered = db.Region(rail) - pins
        checks.append(Check(f"rails.{net}.pin", f"{net} pin on {_layer_text(*table.pin_layer)} "
                            + ("covers the rail" if uncovered.is_empty() else
                               f"leaves {_um(uncovered.area(), dbu * dbu)} um2 of the rail uncovered"),
                            uncovered.is_empty(), shapes=list(uncovered.each()) or [rail]))
        labels = [point for point in texts_on(layout, cell, table.label_layer, net) if rail.contains(point)]
        checks.append(Check(f"rails.{net}.label", f"{len(labels)} {net} label{'s' if len(labels) != 1 else ''} "
                            f"on {_layer_text(*table.label_layer)} over the rail", bool(labels), shapes=[rail]))

    # well and implant edges
    for key, name in IMPLANTS.items():
        region = layer_region(layout, cell, table.implant_layers[key])
        if region.is_empty():
            checks.append(Check(f"{key}", f"no {name} on {_layer_text(*table.implant_layers[key])}", False,
                                shapes=[frame]))
            continue
        for edge, value in implant_edges(region, frame).items():
            checks.append(_within(f"{key}.{edge}", f"{name} {edge.replace('_', ' ')}", value,
                                  table.ranges[f"{key}.{edge}"], dbu, [region.bbox()]))

    # taps under the rails, on the rail nets, and the wells they tie
    lvs = extraction.lvs
    for net, (tap_layer, well_layer, tap_name, well_name) in TAPS.items():
        if net not in rail_boxes:
            continue
        taps = lvs.layer_by_name(tap_layer) & db.Region(rail_boxes[net])
        if taps.is_empty():
            checks.append(Check(f"taps.{net}", f"no {tap_name} under the {net} rail", False,
                                shapes=[rail_boxes[net]]))
        else:
            names = {_net_name(lvs, lvs.layer_by_name(tap_layer), piece) for piece in taps.merged().each()}
            checks.append(Check(f"taps.{net}", f"{tap_name} under the {net} rail on {_names(names)}",
                                names == {net}, shapes=list(taps.merged().each())))
        wells = lvs.layer_by_name(well_layer).merged()
        if well_layer == "pwell":
            # the substrate region is the chip extent less NWell; only its part in the cell counts
            wells = (wells & db.Region(frame)).merged()
        names = {_net_name(lvs, lvs.layer_by_name(well_layer), piece) for piece in wells.each()}
        if names:
            checks.append(Check(f"taps.{well_layer}", f"{well_name} on {_names(names)}", names == {net},
                                shapes=list(wells.each())))
    return checks


def _net_name(lvs, layer, piece):
    """Name of the net that one piece of a layer is on; '' for an unnamed net."""
    ((x, y),) = seeds(db.Region(piece))
    net = lvs.probe_net(layer, db.Point(round(x), round(y)))
    if net is None:
        return ""
    return net.name or ""


def _names(names):
    spelled = sorted(name or "an unnamed net" for name in names)
    return ", ".join(spelled)


def findings(checks):
    return [entry for entry in checks if not entry.passed]
