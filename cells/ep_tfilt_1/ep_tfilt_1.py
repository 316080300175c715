"""ep_tfilt_1, the guard-gate transient filter of drive 1, as a KLayout PCell."""

try:
    import pya
except ImportError:
    import klayout.db as pya

from pcells import tech
from pcells.draw import Drawer

NAME = "ep_tfilt_1"
WIDTH = 17 * tech.SITE_WIDTH

# Floorplan, left to right, one diffusion strip a stage, each strip's rail contact on its left
# and its output on its right; a stage's output reaches the next stage's gate along the
# channel between NMOS and PMOS, over that stage's rail column, so no wire crosses a spine:
#
#   stage 0   VSS/VDD | A      | N1
#   stage 1   VSS/VDD | N1 (L) | N2
#   stage 2   VSS/VDD | N2 (L) | N3
#   stage 3   VSS/VDD | N3     | AD
#   guard     VSS/VDD | A  J/K   AD | Y
#   output    VSS/VDD | Y      | X
# The guard gate's A column is joined to stage 0's A column by a GatPoly strap below the
# NMOS strips; the gate columns between end above it.
LONG = 500                       # channel length of stages 1 and 2
PITCH = tech.GATE_TO_CONT        # 255, a gate of L = 0.13 um to its contacts
LONG_PITCH = LONG // 2 + tech.CONT_TO_GATE + tech.CONT // 2      # 440
SPINE_EXTRA = 135                # a spine beside a gate tab keeps M1.b from the tab's landing
BREAK = 2 * (tech.CONT // 2 + tech.ACTIV_ENCLOSES_CONT) + 210     # 510: Act.b between strips
OPEN = 400                       # the guard's two gates across J/K: its AD tab keeps Gat.b from A


def _columns():
    x, c = 320, {}
    for stage, gate, out, pitch in (("r0", "g0", "n1", PITCH), ("r1", "g1", "n2", LONG_PITCH),
                                    ("r2", "g2", "n3", LONG_PITCH), ("r3", "g3", "ad", PITCH)):
        c[stage] = x
        c[gate] = x + pitch
        c[out] = c[gate] + pitch + (SPINE_EXTRA if pitch == PITCH else 0)
        x = c[out] + BREAK
    c["r4"] = x
    c["ga"] = x + PITCH
    c["gd"] = c["ga"] + OPEN
    c["y"] = c["gd"] + PITCH + SPINE_EXTRA
    c["r5"] = c["y"] + BREAK
    c["gy"] = c["r5"] + PITCH
    c["x"] = c["gy"] + PITCH + SPINE_EXTRA
    return c


column = _columns()
EDGE = tech.CONT // 2 + tech.ACTIV_ENCLOSES_CONT     # contact centre to the strip's end

# strip edges: (NMOS, PMOS) of each stage
STRIPS = {
    "0": ((710, 1130), (2060, 2480)),
    "1": ((710, 1130), (2060, 3060)),
    "2": ((710, 1130), (2060, 3060)),
    "3": ((710, 1130), (2060, 2700)),
    "guard": ((710, 1350), (2060, 3060)),
    "out": ((610, 1350), (2060, 3180)),
}
# Cont bottoms of each strip's diffusion columns
CONT_ROWS = {
    (710, 1130): (780,),
    (710, 1350): (780, 1120),
    (610, 1350): (680, 1020),
    (2060, 2480): (2130,),
    (2060, 2700): (2130, 2470),
    (2060, 3060): (2130, 2470, 2810),
    (2060, 3180): (2130, 2470, 2810),
}
A_STRAP = (220, 350)     # GatPoly joining the two A columns
TAB_Y = 1510             # gate Cont bottoms
PAD = (1460, 1950)       # the A pad


def _strip(drawer, left, right, nmos, pmos):
    drawer.activ(left - EDGE, nmos[0], right + EDGE, nmos[1])
    drawer.activ(left - EDGE, pmos[0], right + EDGE, pmos[1])


def _rail_column(drawer, x, nmos, pmos):
    n = drawer.diff_contacts(x, CONT_ROWS[nmos])
    drawer.box("Metal1", n[0], 0, n[2], n[3])                    # to VSS
    p = drawer.diff_contacts(x, CONT_ROWS[pmos])
    drawer.box("Metal1", p[0], p[1], p[2], tech.ROW_HEIGHT)      # to VDD


def _out_column(drawer, x, nmos, pmos):
    """An output's NMOS and PMOS contacts and the Metal1 spine between them."""
    n = drawer.diff_contacts(x, CONT_ROWS[nmos])
    p = drawer.diff_contacts(x, CONT_ROWS[pmos])
    half = tech.METAL1_WIDTH // 2
    spine = (x - half, n[3], x + half, p[1])
    drawer.box("Metal1", *spine)
    return n, spine, p


def _gate(drawer, xc, length, y0, y1):
    drawer.box("GatPoly", xc - length // 2, y0, xc + length // 2, y1)


def _wire(drawer, spine_x, gate_x):
    """Metal1 along the channel from an output spine to the next gate's tab landing."""
    half = tech.METAL1_WIDTH // 2
    drawer.box("Metal1", spine_x - half, TAB_Y, gate_x + tech.LANDING_HALF_WIDTH, TAB_Y + tech.CONT)


def draw(layout, cell):
    drawer = Drawer(layout, cell)
    drawer.row_frame(WIDTH)
    c = column
    stages = (("0", "r0", "g0", "n1", tech.GATE_LENGTH), ("1", "r1", "g1", "n2", LONG),
              ("2", "r2", "g2", "n3", LONG), ("3", "r3", "g3", "ad", tech.GATE_LENGTH))
    outs = {}
    for key, rail, gate, out, length in stages:
        nmos, pmos = STRIPS[key]
        _strip(drawer, c[rail], c[out], nmos, pmos)
        _rail_column(drawer, c[rail], nmos, pmos)
        outs[out] = _out_column(drawer, c[out], nmos, pmos)
        low = A_STRAP[0] if gate == "g0" else nmos[0] - tech.ENDCAP
        _gate(drawer, c[gate], length, low, pmos[1] + tech.ENDCAP)
        drawer.gate_tab(c[gate], TAB_Y)

    # guard gate: A on the rail side, AD at Y; its A column is driven by the strap
    nmos, pmos = STRIPS["guard"]
    _strip(drawer, c["r4"], c["y"], nmos, pmos)
    _rail_column(drawer, c["r4"], nmos, pmos)
    outs["y"] = _out_column(drawer, c["y"], nmos, pmos)
    _gate(drawer, c["ga"], tech.GATE_LENGTH, A_STRAP[0], pmos[1] + tech.ENDCAP)
    _gate(drawer, c["gd"], tech.GATE_LENGTH, nmos[0] - tech.ENDCAP, pmos[1] + tech.ENDCAP)
    drawer.gate_tab(c["gd"], TAB_Y)
    half_gate = tech.GATE_LENGTH // 2
    drawer.box("GatPoly", c["g0"] - half_gate, A_STRAP[0], c["ga"] + half_gate, A_STRAP[1])

    # output inverter
    nmos, pmos = STRIPS["out"]
    _strip(drawer, c["r5"], c["x"], nmos, pmos)
    _rail_column(drawer, c["r5"], nmos, pmos)
    x_n, x_spine, x_p = _out_column(drawer, c["x"], nmos, pmos)
    _gate(drawer, c["gy"], tech.GATE_LENGTH, nmos[0] - tech.ENDCAP, pmos[1] + tech.ENDCAP)
    drawer.gate_tab(c["gy"], TAB_Y)

    # each output to the next gate
    for out, gate in (("n1", "g1"), ("n2", "g2"), ("n3", "g3"), ("ad", "gd"), ("y", "gy")):
        _wire(drawer, c[out], c[gate])

    # pins: A's pad on its tab, X on its spine
    pad = (c["g0"] - tech.LANDING_HALF_WIDTH, PAD[0], c["g0"] + tech.LANDING_HALF_WIDTH, PAD[1])
    drawer.box("Metal1", *pad)
    drawer.pin("A", [pad], ((pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2))
    drawer.pin("X", [x_n, x_spine, x_p], (c["x"], (x_n[3] + x_p[1]) // 2))


if column["x"] + EDGE + 170 > WIDTH:
    raise ValueError(f"{NAME}: the strips end at {column['x'] + EDGE} nm, past the {WIDTH} nm frame")


class EpTfilt_1(pya.PCellDeclarationHelper):
    """Fixed geometry; the cell has no parameter yet."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return NAME

    def produce_impl(self):
        draw(self.layout, self.cell)
