"""Row cells for the template deck's tests; `python tests/cases/draw_template.py DIR` writes them all for viewing."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
          "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}

# the values most kit cells use, dbu
DEFAULT = {
    "width": 1920, "height": 3780, "origin": (0, 0),
    "VSS_rail": (-220, 220), "VDD_rail": (3560, 4000),
    "nwell": {"past_left": 240, "past_right": 240, "bottom": 1750, "top": 4170},
    "psd": {"past_left": 70, "past_right": 70, "bottom": -180, "top": 3600},
    "pins": ("VDD", "VSS"), "labels": ("VDD", "VSS"), "taps": ("VDD", "VSS"),
    "VSS_tap_on": "VSS",
}


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(text, x, y))


def draw(layout, name, **changes):
    """One row cell with no devices: boundary, rails, pins, labels, taps, NWell and pSD.

    A change replaces one entry of DEFAULT; "nwell" and "psd" take only the edges that change.
    VSS_tap_on names a net other than VSS to lift the VSS tap off its rail onto a pad of that name."""
    spec = {key: (dict(value) if isinstance(value, dict) else value) for key, value in DEFAULT.items()}
    for key, value in changes.items():
        if key not in spec:
            raise KeyError(f"draw_template: no setting {key}")
        if isinstance(spec[key], dict):
            spec[key].update(value)
        else:
            spec[key] = value
    cell = Cell(layout, name)
    width = spec["width"]
    cell.box("prBoundary", 0, 0, width, spec["height"])

    # rails, pins, labels
    for net in ("VSS", "VDD"):
        bottom, top = spec[f"{net}_rail"]
        cell.box("Metal1", 0, bottom, width, top)
        if net in spec["pins"]:
            cell.box("Metal1.pin", 0, bottom, width, top)
        if net in spec["labels"]:
            cell.label(net, width // 2, (bottom + top) // 2)

    # taps: Activ under the rail with a contact every site
    for net, centre in (("VSS", 0), ("VDD", 3780)):
        if net not in spec["taps"]:
            continue
        if net == "VSS" and spec["VSS_tap_on"] != "VSS":
            # the tap reaches up out from under the rail to a pad of another net
            cell.box("Activ", 240, -150, 720, 700)
            cell.box("pSD", 170, -150, 790, 770)
            cell.box("Cont", 400, 460, 560, 620)
            cell.box("Metal1", 360, 420, 600, 660)
            cell.label(spec["VSS_tap_on"], 480, 540)
            continue
        cell.box("Activ", 0, centre - 150, width, centre + 150)
        for site in range(width // 480):
            x = 240 + 480 * site
            cell.box("Cont", x - 80, centre - 80, x + 80, centre + 80)

    # NWell, pSD over the VSS tap and over the PMOS half
    nwell, psd = spec["nwell"], spec["psd"]
    cell.box("NWell", -nwell["past_left"], nwell["bottom"], width + nwell["past_right"], nwell["top"])
    cell.box("pSD", -psd["past_left"], psd["bottom"], width + psd["past_right"], 180)
    cell.box("pSD", -psd["past_left"], 1760, width + psd["past_right"], psd["top"])

    # a cell drawn away from its origin moves whole
    cell.cell.transform(db.Trans(*spec["origin"]))
    return cell.cell


def write(path, name="tcell", **changes):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, name, **changes)
    layout.write(str(path))
    return path


def lef(path, cells, site="CoreSite", site_size=(0.48, 3.78)):
    """A LEF of the site and one MACRO a cell, `cells` being (name, width um, height um)."""
    lines = ["VERSION 5.8 ;", f"SITE {site}", "  CLASS CORE ;", f"  SIZE {site_size[0]} BY {site_size[1]} ;",
             f"END {site}"]
    for name, width, height in cells:
        lines += [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  SIZE {width} BY {height} ;",
                  f"  SITE {site} ;", f"END {name}"]
    lines.append("END LIBRARY")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "tcell.gds")
    write(folder / "tcell_wrong_tap.gds", VSS_tap_on="A")
    write(folder / "tcell_no_vdd_tap.gds", taps=("VSS",))
