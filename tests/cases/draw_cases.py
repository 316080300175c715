"""Small NMOS layouts for the deck tests; `python tests/cases/draw_cases.py DIR` writes them all for viewing."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
          "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25)}
# NMOS and VSS bar, dbu
SOURCE, GATE, DRAIN = 300, 130, 300
WIDTH = 500
VSS_BOTTOM, VSS_TOP = -900, -600


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.left, self.right = 0, 0

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))
        self.left, self.right = min(self.left, left), max(self.right, right)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, x, y))

    def contact(self, x, y):
        """Cont 160 x 160 centred on (x, y) with its Metal1 pad."""
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        self.box("Metal1", x - 120, y - 120, x + 120, y + 120)

    def nmos(self, x, y, gate_pin, drain_right=True, drain_extra=None, gate_label=True, length=GATE, width=WIDTH):
        """One NMOS with its Activ from x; the drain on the right (or left) of the gate."""
        self.box("Activ", x, y, x + SOURCE + length + DRAIN, y + width)
        gate_left = x + (SOURCE if drain_right else DRAIN)
        self.box("GatPoly", gate_left, y - 180, gate_left + length, y + width + 180)
        self.box("GatPoly", gate_left - 100, y + width + 180, gate_left + length + 100, y + width + 420)
        self.contact(gate_left + length // 2, y + width + 300)
        if gate_label:
            self.label("Metal1.text", gate_pin, gate_left + length // 2, y + width + 300)
        source_x = x + SOURCE // 2 if drain_right else x + DRAIN + length + SOURCE // 2
        self.contact(source_x, y + width // 2)
        self.box("Metal1", source_x - 120, VSS_TOP, source_x + 120, y + width // 2)
        if drain_extra is not None:
            self.box("Activ", *drain_extra)
        return (x + SOURCE + length, x + SOURCE + length + DRAIN) if drain_right else (x, x + DRAIN)

    def finish(self, path):
        """VSS bar with a substrate tap under it, then the GDS."""
        left, right = self.left - 200, self.right + 200
        self.box("Metal1", left, VSS_BOTTOM, right, VSS_TOP)
        self.label("Metal1.text", "VSS", left + 200, (VSS_BOTTOM + VSS_TOP) // 2)
        self.box("Activ", left + 100, VSS_BOTTOM + 50, left + 600, VSS_TOP - 50)
        self.box("pSD", left, VSS_BOTTOM - 50, left + 700, VSS_TOP + 50)
        self.box("Cont", left + 270, VSS_BOTTOM + 70, left + 430, VSS_BOTTOM + 230)
        self.layout.write(str(path))
        return path


def pair(path, gap, name="pair", gate_labels=True, length=GATE, width=WIDTH):
    """Two NMOS, drains facing each other `gap` dbu apart: nodes A (N1) and B (N2).

    Without gate labels the two halves are mirror images that only a guess could tell apart.
    `length` and `width` size N2 only, for a layout that disagrees with pair.spice."""
    case = Case(name)
    case.nmos(0, 0, "G1", drain_right=True, gate_label=gate_labels)
    case.nmos(730 + gap, 0, "G2", drain_right=False, gate_label=gate_labels, length=length, width=width)
    return case.finish(path)


def copies(path, gap, name="tmr"):
    """One NMOS for each of three copies, as tmr.spice: A.M and B.M `gap` dbu apart, C.M further right.

    B's drain faces A's, and C's drain is 1430 dbu right of B's and 1730 + gap right of A's."""
    case = Case(name)
    case.nmos(0, 0, "GA", drain_right=True)
    case.nmos(730 + gap, 0, "GB", drain_right=False)
    case.nmos(2460 + gap, 0, "GC", drain_right=False)
    return case.finish(path)


def split(path, near_first, name="split"):
    """Node A on two drains joined on Metal2, 1200 dbu left of node B's drain and 1500 dbu above it.

    near_first draws the nearer drain first; the least distance is 1200 either way."""
    case = Case(name)
    case.nmos(2000, 0, "G2", drain_right=False)
    devices = [((70, 0), "G1"), ((1570, 2000), "G3")]
    if not near_first:
        devices.reverse()
    drains = []
    for (x, y), pin in devices:
        left, right = case.nmos(x, y, pin, drain_right=True)
        drains.append(((left + right) // 2, y + WIDTH // 2))
    for x, y in drains:
        case.contact(x, y)
        case.box("Via1", x - 95, y - 95, x + 95, y + 95)
        case.box("Metal2", x - 150, y - 150, x + 150, 3150)
    (x1, _), (x2, _) = drains
    case.box("Metal2", min(x1, x2) - 150, 2850, max(x1, x2) + 150, 3150)
    return case.finish(path)


def lshape(path, name="lshape"):
    """Node A's drain is an L; node B's drain sits in its inner corner, 100 dbu from the upright.

    A's drain is x 430..730, y 0..500 with an arm x 430..1130, y -400..0. B's drain is
    x 830..1130, y 200..700: 100 dbu right of the upright and 200 dbu above the arm."""
    case = Case(name)
    case.nmos(0, 0, "G1", drain_right=True, drain_extra=(430, -400, 1130, 0))
    case.nmos(830, 200, "G2", drain_right=False)
    return case.finish(path)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases")
    out.mkdir(parents=True, exist_ok=True)
    pair(out / "pair.gds", 1000)
    split(out / "split_near_first.gds", True)
    split(out / "split_near_second.gds", False)
    lshape(out / "lshape.gds")
    copies(out / "tmr.gds", 1000)
