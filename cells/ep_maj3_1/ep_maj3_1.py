"""ep_maj3_1, the three-input majority gate of drive 1, as a KLayout PCell."""

try:
    import pya
except ImportError:
    import klayout.db as pya

from pcells import tech
from pcells.draw import Drawer, columns

NAME = "ep_maj3_1"
WIDTH = 8 * tech.SITE_WIDTH

# Gate order; each strip is one shared diffusion:
#   NMOS  [m] A [VSS] B [m] C [XN] B [i] A [VSS] XN [X]
#   PMOS  [k] A [VDD] B [k] C [XN] B [j] A [VDD] XN [X]
# The spines of XN (d3) and X (d6) sit 135 nm further out, so that the C pad and XN's
# tab keep M1.b from them.
column = columns(320, "d0 c0 d1 c1 d2 c2 +135 d3 c3 . c4 d5 c5 +135 d6")
ACTIV_LEFT = column["d0"] - tech.CONT // 2 - tech.ACTIV_ENCLOSES_CONT
ACTIV_RIGHT = column["d6"] + tech.CONT // 2 + tech.ACTIV_ENCLOSES_CONT
# The inverter's strip steps out where its gate still has Act.c's 0.23 um of Activ.
STEP = column["c5"] - tech.GATE_LENGTH // 2 - tech.ACTIV_PAST_GATE

# strip edges
NMOS_STAGE = (710, 1350)
NMOS_INVERTER = (590, 1350)
PMOS_STAGE = (2060, 3060)
PMOS_INVERTER = (2060, 3180)
A_STRAP = (220, 350)      # A gate strap
B_STRAP = (3430, 3560)    # B gate strap
TAB_Y = 1510              # gate Cont bottoms
PAD = (1460, 1950)        # input pads

# Cont bottoms
NMOS_CONT_ROWS = (780, 1120)
INVERTER_CONT_ROWS = (660, 1000)    # the inverter's NMOS output
PMOS_CONT_ROWS = (2130, 2470, 2810)


def draw(layout, cell):
    drawer = Drawer(layout, cell)
    drawer.row_frame(WIDTH)

    # diffusion strips
    drawer.activ(ACTIV_LEFT, NMOS_STAGE[0], STEP, NMOS_STAGE[1])
    drawer.activ(STEP, NMOS_INVERTER[0], ACTIV_RIGHT, NMOS_INVERTER[1])
    drawer.activ(ACTIV_LEFT, PMOS_STAGE[0], STEP, PMOS_STAGE[1])
    drawer.activ(STEP, PMOS_INVERTER[0], ACTIV_RIGHT, PMOS_INVERTER[1])

    # gates and straps
    low, high = NMOS_STAGE[0] - tech.ENDCAP, PMOS_STAGE[1] + tech.ENDCAP
    drawer.gate(column["c0"], A_STRAP[0], high)
    drawer.gate(column["c1"], low, B_STRAP[1])
    drawer.gate(column["c2"], low, high)
    drawer.gate(column["c3"], low, B_STRAP[1])
    drawer.gate(column["c4"], A_STRAP[0], high)
    drawer.gate(column["c5"], NMOS_INVERTER[0] - tech.ENDCAP, PMOS_INVERTER[1] + tech.ENDCAP)
    half_gate = tech.GATE_LENGTH // 2
    drawer.box("GatPoly", column["c0"] - half_gate, A_STRAP[0], column["c4"] + half_gate, A_STRAP[1])
    drawer.box("GatPoly", column["c1"] - half_gate, B_STRAP[0], column["c3"] + half_gate, B_STRAP[1])

    # input pads and XN tab
    pads = {}
    for net, gate in (("A", "c0"), ("B", "c1"), ("C", "c2")):
        drawer.gate_tab(column[gate], TAB_Y)
        pads[net] = (column[gate] - tech.LANDING_HALF_WIDTH, PAD[0], column[gate] + tech.LANDING_HALF_WIDTH, PAD[1])
        drawer.box("Metal1", *pads[net])
    drawer.gate_tab(column["c5"], TAB_Y)

    # NMOS diffusions
    m0 = drawer.diff_contacts(column["d0"], NMOS_CONT_ROWS)
    m2 = drawer.diff_contacts(column["d2"], NMOS_CONT_ROWS)
    drawer.box("Metal1", m0[0], NMOS_CONT_ROWS[1], m2[2], NMOS_CONT_ROWS[1] + tech.CONT)    # node m
    vss1 = drawer.diff_contacts(column["d1"], NMOS_CONT_ROWS[:1])
    drawer.box("Metal1", vss1[0], 0, vss1[2], vss1[3])    # to VSS
    xn_n = drawer.diff_contacts(column["d3"], NMOS_CONT_ROWS)
    vss5 = drawer.diff_contacts(column["d5"], NMOS_CONT_ROWS)
    drawer.box("Metal1", vss5[0], 0, vss5[2], vss5[3])
    x_n = drawer.diff_contacts(column["d6"], INVERTER_CONT_ROWS)

    # PMOS diffusions
    k0 = drawer.diff_contacts(column["d0"], PMOS_CONT_ROWS)
    k2 = drawer.diff_contacts(column["d2"], PMOS_CONT_ROWS)
    drawer.box("Metal1", k0[0], PMOS_CONT_ROWS[0], k2[2], PMOS_CONT_ROWS[0] + tech.CONT)    # node k
    vdd1 = drawer.diff_contacts(column["d1"], PMOS_CONT_ROWS[1:])
    drawer.box("Metal1", vdd1[0], vdd1[1], vdd1[2], tech.ROW_HEIGHT)    # to VDD
    xn_p = drawer.diff_contacts(column["d3"], PMOS_CONT_ROWS)
    vdd5 = drawer.diff_contacts(column["d5"], PMOS_CONT_ROWS)
    drawer.box("Metal1", vdd5[0], vdd5[1], vdd5[2], tech.ROW_HEIGHT)
    x_p = drawer.diff_contacts(column["d6"], PMOS_CONT_ROWS)

    # XN spine and wire
    half = tech.METAL1_WIDTH // 2
    drawer.box("Metal1", column["d3"] - half, xn_n[3], column["d3"] + half, xn_p[1])
    drawer.box("Metal1", column["d3"] - half, TAB_Y, column["c5"] + tech.LANDING_HALF_WIDTH, TAB_Y + tech.CONT)

    # output spine
    x_spine = (column["d6"] - half, x_n[3], column["d6"] + half, x_p[1])
    drawer.box("Metal1", *x_spine)

    # pins
    for net, box in pads.items():
        drawer.pin(net, [box], ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
    drawer.pin("X", [x_n, x_spine, x_p], (column["d6"], (x_n[3] + x_p[1]) // 2))


class EpMaj3_1(pya.PCellDeclarationHelper):
    """Fixed geometry; the cell has no parameter yet."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return NAME

    def produce_impl(self):
        draw(self.layout, self.cell)
