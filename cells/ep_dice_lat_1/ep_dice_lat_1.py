"""ep_dice_lat_1, the NDICE latch of drive 1, as a KLayout PCell."""

try:
    import pya
except ImportError:
    import klayout.db as pya

from pcells import tech
from pcells.draw import Drawer

NAME = "ep_dice_lat_1"
WIDTH = 23 * tech.SITE_WIDTH

# Floorplan, left to right: GN3's clock inverter, input inverter, GN1's clock inverter, Q1
# block, Q2, Q3 block, Q4 and output inverter. Each node's PMOS sits left of its drain spine and
# its NMOS right of it, so the node before and the node after reach their gates along the
# channel between the strips without crossing a spine.
#
#   Q1 block  PMOS  VDD | P11 Q4 | a1 | P12 GATE | Q1 | P51 GN1 | DN
#             NMOS       DN | N51 GATE | Q1 | N12 GN1 | b1 | N11 Q2 | VSS
#   Q2        PMOS  VDD | P31 Q1 | Q2
#             NMOS             Q2 | N31 Q3 | VSS
# The Q3 block and Q4 repeat them with P21/P22/P61/N61/N22/N21 and P41/N41.
#
# Each written node has its own clock inverter, so that one hit opens one write path. A spine
# in the channel would cut the interlock wires, so GN3's inverter sits at the left end, away from
# Q1, and GN3 runs to Q3's block on Metal2 over the PMOS strip.

# strips
NMOS = (710, 1240)
PMOS = (2170, 3060)
OUT_NMOS = (500, 1240)
OUT_PMOS = (2170, 3290)

# Cont bottoms
NMOS_CONT_ROWS = (780,)
PMOS_CONT_ROWS = (2240, 2580)
OUT_NMOS_CONT_ROWS = (570, 910)
OUT_PMOS_CONT_ROWS = (2240, 2580, 2920)

# gate ends and straps
NMOS_GATE_BOTTOM = NMOS[0] - tech.ENDCAP
PMOS_GATE_TOP = PMOS[1] + tech.ENDCAP
GATE_STRAP = (220, 350)
GN_STRAP = (3430, 3560)

# gate tab Cont bottoms; GN3's tab keeps Gat.d from the PMOS strip
LOWER = 1380
UPPER = 1870
GN_TAB = 3220
GN3_TAB = 3200

# Metal2 track centres
DN_LOW = 860
Q4_TRACK = LOWER + tech.CONT // 2
Q1_TRACK = UPPER + tech.CONT // 2
DN_HIGH = 2490
# its Metal1 pads keep M1.b from the VDD rail
GN3_TRACK = 3270

# Via1, its Metal1 pad and Metal2
VIA = 190
VIA_PAD = (290, 210)
M2_WIDTH = 200

# column pitches
SPINE_TO_TAB = 405       # the tab's landing keeps M1.b from a spine
TAB_TO_GATE = 400        # the tab keeps Gat.b from a gate column that crosses the channel
SPREAD = 100             # spreads the four nodes apart


def layout_columns():
    """Column centres, dbu."""
    pitch = tech.GATE_TO_CONT
    centre = {}
    centre["gn3"] = 270
    centre["clock_gate3"] = centre["gn3"] + pitch
    centre["supply_left"] = centre["clock_gate3"] + pitch
    centre["dn"] = centre["supply_left"] + 510
    centre["input_gate"] = centre["dn"] + 320
    centre["supply0"] = centre["input_gate"] + pitch + 75
    centre["clock_gate1"] = centre["supply0"] + pitch + 75
    centre["gn1"] = centre["clock_gate1"] + TAB_TO_GATE
    # GN1 pairs with Q1 too, so its drain keeps the pair minimum from Q1's
    start = centre["gn1"] + 580
    for block in ("1", "3"):
        centre[f"vdd{block}"] = start
        # Block 3's VDD column is also Q2's VSS column, whose NMOS diffusion must keep Act.b
        # from the DN diffusion.
        centre[f"pmos_feedback{block}"] = start + pitch + (110 if block == "3" else 0)
        centre[f"gate_column{block}"] = centre[f"pmos_feedback{block}"] + TAB_TO_GATE
        centre[f"dn_nmos{block}"] = centre[f"gate_column{block}"] - pitch
        centre[f"q{block}"] = centre[f"gate_column{block}"] + pitch
        centre[f"gn_column{block}"] = centre[f"q{block}"] + pitch
        centre[f"dn_pmos{block}"] = centre[f"gn_column{block}"] + pitch
        centre[f"nmos_feedback{block}"] = centre[f"gn_column{block}"] + TAB_TO_GATE
        centre[f"supply{block}"] = centre[f"nmos_feedback{block}"] + pitch + 110 + SPREAD
        following = "2" if block == "1" else "4"
        centre[f"pmos_feedback{following}"] = centre[f"supply{block}"] + pitch
        centre[f"q{following}"] = centre[f"pmos_feedback{following}"] + SPINE_TO_TAB
        centre[f"nmos_feedback{following}"] = centre[f"q{following}"] + SPINE_TO_TAB
        start = centre[f"nmos_feedback{following}"] + pitch + (SPREAD if block == "1" else 0)
        centre[f"supply{following}"] = start
    centre["output_gate"] = centre["supply4"] + pitch
    centre["out"] = centre["output_gate"] + 305
    return centre


COLUMN = layout_columns()


class Cell:
    def __init__(self, layout, cell):
        self.drawer = Drawer(layout, cell)

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        self.drawer.box(layer, x0, y0, x1, y1)

    def activ(self, x0, x1, strip):
        self.drawer.activ(x0 - 150, strip[0], x1 + 150, strip[1])

    def contacts(self, x, bottoms):
        return self.drawer.diff_contacts(x, bottoms)

    def gate(self, x, y0, y1):
        self.drawer.gate(x, y0, y1)

    def tab(self, x, y0, shift=0):
        """A contacted poly tab on the column at x, its Cont centred shift to the right."""
        half = tech.CONT // 2 + tech.POLY_ENCLOSES_CONT
        self.box("GatPoly", x + shift - half, y0 - tech.POLY_ENCLOSES_CONT, x + shift + half,
                 y0 + tech.CONT + tech.POLY_ENCLOSES_CONT)
        self.drawer.cont(x + shift, y0)
        return x + shift

    def metal(self, x0, y0, x1, y1):
        self.box("Metal1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def wire(self, spine, tab, y0):
        """A Metal1 track one contact high, from a spine to a tab's landing."""
        landing, half_wire = tech.LANDING_HALF_WIDTH, tech.METAL1_WIDTH // 2
        if tab < spine:
            self.metal(tab - landing, y0, spine + half_wire, y0 + tech.CONT)
        else:
            self.metal(spine - half_wire, y0, tab + landing, y0 + tech.CONT)

    def spine(self, x, y0, y1):
        half = tech.METAL1_WIDTH // 2
        self.metal(x - half, y0, x + half, y1)

    def via(self, x, yc, pad=None):
        """Via1 centred at (x, yc) on its Metal1 pad. Pass a larger `pad` (x0, y0, x1, y1)
        where the Metal1 around the via would fall short of M1.d's least area."""
        half_via, (pad_width, pad_height) = VIA // 2, VIA_PAD
        self.box("Via1", x - half_via, yc - half_via, x + half_via, yc + half_via)
        self.metal(x - pad_width // 2, yc - pad_height // 2, x + pad_width // 2, yc + pad_height // 2)
        if pad:
            self.metal(*pad)

    def track(self, x0, x1, yc):
        """A Metal2 track joining the vias at x0 and x1."""
        half = VIA_PAD[0] // 2
        self.box("Metal2", min(x0, x1) - half, yc - M2_WIDTH // 2, max(x0, x1) + half, yc + M2_WIDTH // 2)

    def to_vss(self, bar):
        self.metal(bar[0], 0, bar[2], bar[3])

    def to_vdd(self, bar):
        self.metal(bar[0], bar[1], bar[2], tech.ROW_HEIGHT)


def written_block(drawing, block, pmos_tab_level):
    """The Q1 or Q3 block: clocked driver and transmission gate around the node's spine."""
    vdd, q, supply = COLUMN[f"vdd{block}"], COLUMN[f"q{block}"], COLUMN[f"supply{block}"]
    pmos_feedback, nmos_feedback = COLUMN[f"pmos_feedback{block}"], COLUMN[f"nmos_feedback{block}"]
    gate_column, gn_column = COLUMN[f"gate_column{block}"], COLUMN[f"gn_column{block}"]
    dn_nmos, dn_pmos = COLUMN[f"dn_nmos{block}"], COLUMN[f"dn_pmos{block}"]

    drawing.activ(vdd, dn_pmos, PMOS)
    drawing.activ(dn_nmos, supply, NMOS)

    # feedback PMOS from the node before
    drawing.gate(pmos_feedback, pmos_tab_level - tech.POLY_ENCLOSES_CONT, PMOS_GATE_TOP)
    pmos_tab = drawing.tab(pmos_feedback, pmos_tab_level)

    # GATE column, P12 over N51
    drawing.gate(gate_column, GATE_STRAP[0], PMOS_GATE_TOP)

    # GN column, P51 over N12: up to GN1's strap, or to the tab under GN3's Metal2
    if block == "1":
        drawing.gate(gn_column, NMOS_GATE_BOTTOM, GN_STRAP[1])
    else:
        drawing.gate(gn_column, NMOS_GATE_BOTTOM, GN3_TAB)
        drawing.tab(gn_column, GN3_TAB)
        drawing.via(gn_column, GN3_TRACK, pad=(gn_column - 145, 3050, gn_column + 145, GN3_TRACK + 105))

    # feedback NMOS from the node after
    drawing.gate(nmos_feedback, NMOS_GATE_BOTTOM, LOWER + tech.CONT + tech.POLY_ENCLOSES_CONT)
    nmos_tab = drawing.tab(nmos_feedback, LOWER)

    # diffusion contacts
    drawing.to_vdd(drawing.contacts(vdd, PMOS_CONT_ROWS))
    drawing.contacts(dn_nmos, NMOS_CONT_ROWS)
    node_top = drawing.contacts(q, PMOS_CONT_ROWS)
    node_bottom = drawing.contacts(q, NMOS_CONT_ROWS)
    drawing.spine(q, node_bottom[3], node_top[1])
    drawing.contacts(dn_pmos, PMOS_CONT_ROWS)
    drawing.to_vss(drawing.contacts(supply, NMOS_CONT_ROWS))
    drawing.to_vdd(drawing.contacts(supply, PMOS_CONT_ROWS))

    # DN vias
    drawing.via(dn_nmos, DN_LOW, pad=(dn_nmos - 145, 560, dn_nmos + 145, NMOS_CONT_ROWS[0] + tech.CONT))
    drawing.via(dn_pmos, DN_HIGH)
    return {"pmos": pmos_tab, "nmos": nmos_tab}


def plain_node(drawing, node):
    """Q2 or Q4: one PMOS left of the spine, one NMOS right of it."""
    supply_left = COLUMN["supply1"] if node == "2" else COLUMN["supply3"]
    pmos_feedback, nmos_feedback = COLUMN[f"pmos_feedback{node}"], COLUMN[f"nmos_feedback{node}"]
    q, supply = COLUMN[f"q{node}"], COLUMN[f"supply{node}"]
    nmos_tab_level = UPPER if node == "4" else LOWER

    drawing.activ(supply_left, q, PMOS)
    drawing.activ(q, supply, NMOS)
    drawing.gate(pmos_feedback, UPPER - tech.POLY_ENCLOSES_CONT, PMOS_GATE_TOP)
    pmos_tab = drawing.tab(pmos_feedback, UPPER)
    drawing.gate(nmos_feedback, NMOS_GATE_BOTTOM, nmos_tab_level + tech.CONT + tech.POLY_ENCLOSES_CONT)
    nmos_tab = drawing.tab(nmos_feedback, nmos_tab_level)

    top = drawing.contacts(q, PMOS_CONT_ROWS)
    bottom = drawing.contacts(q, NMOS_CONT_ROWS)
    drawing.spine(q, bottom[3], top[1])
    drawing.to_vss(drawing.contacts(supply, NMOS_CONT_ROWS))
    return {"pmos": pmos_tab, "nmos": nmos_tab}


def draw(layout, cell):
    drawing = Cell(layout, cell)
    drawing.drawer.row_frame(WIDTH)
    half = tech.METAL1_WIDTH // 2

    # GN3's clock inverter, its drain at the cell's edge
    drawing.activ(COLUMN["gn3"], COLUMN["supply_left"], PMOS)
    drawing.activ(COLUMN["gn3"], COLUMN["supply_left"], NMOS)
    drawing.gate(COLUMN["clock_gate3"], GATE_STRAP[0], PMOS_GATE_TOP)
    gn3_top = drawing.contacts(COLUMN["gn3"], PMOS_CONT_ROWS)
    gn3_bottom = drawing.contacts(COLUMN["gn3"], NMOS_CONT_ROWS)
    drawing.spine(COLUMN["gn3"], gn3_bottom[3], gn3_top[1])
    drawing.via(COLUMN["gn3"], GN3_TRACK, pad=(COLUMN["gn3"] - half, gn3_top[3], COLUMN["gn3"] + half, GN3_TRACK))
    drawing.to_vdd(drawing.contacts(COLUMN["supply_left"], PMOS_CONT_ROWS))
    drawing.to_vss(drawing.contacts(COLUMN["supply_left"], NMOS_CONT_ROWS))

    # input inverter
    drawing.activ(COLUMN["dn"], COLUMN["supply0"], PMOS)
    drawing.activ(COLUMN["dn"], COLUMN["supply0"], NMOS)
    drawing.gate(COLUMN["input_gate"], NMOS_GATE_BOTTOM, PMOS_GATE_TOP)
    d_pad = drawing.tab(COLUMN["input_gate"], LOWER, shift=85)
    dn_top = drawing.contacts(COLUMN["dn"], PMOS_CONT_ROWS)
    dn_bottom = drawing.contacts(COLUMN["dn"], NMOS_CONT_ROWS)
    drawing.spine(COLUMN["dn"], dn_bottom[3], dn_top[1])
    drawing.via(COLUMN["dn"], DN_LOW)
    drawing.via(COLUMN["dn"], DN_HIGH)
    drawing.to_vdd(drawing.contacts(COLUMN["supply0"], PMOS_CONT_ROWS))
    drawing.to_vss(drawing.contacts(COLUMN["supply0"], NMOS_CONT_ROWS))

    # GN1's clock inverter and the straps: GN1 over the PMOS strip to Q1's block, GATE under the
    # NMOS strip from GN3's inverter to Q3's block
    drawing.activ(COLUMN["supply0"], COLUMN["gn1"], PMOS)
    drawing.activ(COLUMN["supply0"], COLUMN["gn1"], NMOS)
    drawing.gate(COLUMN["clock_gate1"], GATE_STRAP[0], PMOS_GATE_TOP)
    gate_pad = drawing.tab(COLUMN["clock_gate1"], LOWER, shift=-85)
    drawing.contacts(COLUMN["gn1"], PMOS_CONT_ROWS)
    gn1_bottom = drawing.contacts(COLUMN["gn1"], NMOS_CONT_ROWS)
    drawing.spine(COLUMN["gn1"], gn1_bottom[3], GN_TAB + tech.CONT)
    drawing.tab(COLUMN["gn1"], GN_TAB)
    drawing.box("GatPoly", COLUMN["gn1"] - 65, GN_STRAP[0], COLUMN["gn_column1"] + 65, GN_STRAP[1])
    drawing.box("GatPoly", COLUMN["clock_gate3"] - 65, GATE_STRAP[0], COLUMN["gate_column3"] + 65, GATE_STRAP[1])

    # storage nodes
    q1_tabs = written_block(drawing, "1", LOWER)
    q2_tabs = plain_node(drawing, "2")
    q3_tabs = written_block(drawing, "3", UPPER)
    q4_tabs = plain_node(drawing, "4")

    # output inverter
    drawing.activ(COLUMN["supply4"], COLUMN["out"], OUT_PMOS)
    # The NMOS strip steps down only past the Q4 NMOS gate's end cap.
    step = COLUMN["output_gate"] - tech.GATE_LENGTH // 2 - tech.ACTIV_PAST_GATE
    drawing.drawer.activ(step, OUT_NMOS[0], COLUMN["out"] + 150, OUT_NMOS[1])
    drawing.gate(COLUMN["output_gate"], OUT_NMOS[0] - tech.ENDCAP, OUT_PMOS[1] + tech.ENDCAP)
    drawing.to_vdd(drawing.contacts(COLUMN["supply4"], OUT_PMOS_CONT_ROWS))
    q_top = drawing.contacts(COLUMN["out"], OUT_PMOS_CONT_ROWS)
    q_bottom = drawing.contacts(COLUMN["out"], OUT_NMOS_CONT_ROWS)
    q_spine = (COLUMN["out"] - half, q_bottom[3], COLUMN["out"] + half, q_top[1])
    drawing.metal(*q_spine)

    # interlock along the channel
    drawing.wire(COLUMN["q2"], q1_tabs["nmos"], LOWER)          # Q2 to N11
    drawing.wire(COLUMN["q2"], q3_tabs["pmos"], UPPER)          # Q2 to P21
    drawing.wire(COLUMN["q3"], q2_tabs["nmos"], LOWER)          # Q3 to N31
    drawing.wire(COLUMN["q3"], q4_tabs["pmos"], UPPER)          # Q3 to P41
    drawing.wire(COLUMN["q4"], q3_tabs["nmos"], LOWER)          # Q4 to N21
    # Q1 to output gate, poly bridge
    drawing.box("GatPoly", q4_tabs["nmos"], UPPER - tech.POLY_ENCLOSES_CONT,
                COLUMN["output_gate"] + tech.GATE_LENGTH // 2, UPPER + tech.CONT + tech.POLY_ENCLOSES_CONT)

    # Metal2 for Q1, Q4, DN and GN3
    p31_tab, n41_tab, p11_tab = q2_tabs["pmos"], q4_tabs["nmos"], q1_tabs["pmos"]
    drawing.via(COLUMN["q1"], Q1_TRACK)
    drawing.via(p31_tab, Q1_TRACK, pad=(p31_tab - 290, Q1_TRACK - 110, p31_tab + 145, Q1_TRACK + 110))
    drawing.via(n41_tab, Q1_TRACK, pad=(n41_tab - 145, Q1_TRACK - 110, n41_tab + 290, Q1_TRACK + 110))
    drawing.track(COLUMN["q1"], n41_tab, Q1_TRACK)
    drawing.via(COLUMN["q4"], Q4_TRACK)
    drawing.via(p11_tab, Q4_TRACK, pad=(p11_tab - 145, Q4_TRACK - 160, p11_tab + 145, Q4_TRACK + 160))
    drawing.track(p11_tab, COLUMN["q4"], Q4_TRACK)
    drawing.track(COLUMN["dn"], COLUMN["dn_nmos3"], DN_LOW)
    drawing.track(COLUMN["dn"], COLUMN["dn_pmos3"], DN_HIGH)
    drawing.track(COLUMN["gn3"], COLUMN["gn_column3"], GN3_TRACK)

    # pins
    landing = tech.LANDING_HALF_WIDTH
    d_box = (d_pad - landing, LOWER, d_pad + landing, UPPER + tech.CONT)
    gate_box = (gate_pad - landing, LOWER, gate_pad + landing, UPPER + tech.CONT)
    drawing.metal(*d_box)
    drawing.metal(*gate_box)
    drawing.drawer.pin("D", [d_box], (d_pad, (LOWER + UPPER) // 2))
    drawing.drawer.pin("GATE", [gate_box], (gate_pad, (LOWER + UPPER) // 2))
    drawing.drawer.pin("Q", [q_spine], (COLUMN["out"], (q_bottom[3] + q_top[1]) // 2))


class EpDiceLat1(pya.PCellDeclarationHelper):
    """Fixed geometry; the cell has no parameter yet."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return NAME

    def produce_impl(self):
        draw(self.layout, self.cell)
