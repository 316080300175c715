"""ep_dice_lat_1, the NDICE latch of drive 1, as a KLayout PCell."""

try:
    import pya
except ImportError:
    import klayout.db as pya

from pcells import tech
from pcells.draw import Drawer

NAME = "ep_dice_lat_1"
WIDTH = 23 * tech.SITE_WIDTH

# Floorplan, left to right:
#   input inverter | clock inverter | Q1 block | Q2 | Q3 block | Q4 | output inverter
# Each storage node has one drain column (its spine). The PMOS of node i sits left of its
# spine and the NMOS right of it, so the node before reaches the PMOS gate and the node after
# reaches the NMOS gate along the channel between the strips without crossing a spine.
# Q1 and Q4 also reach the far end of the cell, and DN both written blocks, on Metal2.
# GATE runs on a poly strap under the NMOS strip and GN on one over the PMOS strip.
#
#   Q1 block  PMOS  VDD | P11 Q4 | a1 | P12 GATE | Q1 | P51 GN | DN
#             NMOS       DN | N51 GATE | Q1 | N12 GN | b1 | N11 Q2 | VSS
#   Q2        PMOS  VDD | P31 Q1 | Q2
#             NMOS             Q2 | N31 Q3 | VSS
# The Q3 block and Q4 repeat them with P21/P22/P61/N61/N22/N21 and P41/N41.

# strips
NMOS = (710, 1240)
PMOS = (2170, 3060)
OUT_NMOS = (500, 1240)
OUT_PMOS = (2170, 3290)
N_CONTS = (780,)
P_CONTS = (2240, 2580)
OUT_N_CONTS = (570, 910)
OUT_P_CONTS = (2240, 2580, 2920)

# gate ends
N_END = NMOS[0] - tech.ENDCAP
P_END = PMOS[1] + tech.ENDCAP
GATE_STRAP = (220, 350)
GN_STRAP = (3430, 3560)

# Cont bottoms of gate tabs: the two channel levels and the GN tab over the PMOS strip
LOWER = 1380
UPPER = 1870
GN_TAB = 3220

# Metal2 tracks, centre lines
DN_LOW = 860
Q4_TRACK = LOWER + tech.CONT // 2
Q1_TRACK = UPPER + tech.CONT // 2
DN_HIGH = 2490

VIA = 190
VIA_PAD = (290, 210)
M2_WIDTH = 200

# column pitches around a gate tab in the channel, and the room added between node blocks
SPINE_TO_TAB = 405       # the tab's landing keeps M1.b from a spine
TAB_TO_GATE = 400        # the tab keeps Gat.b from a gate column that crosses the channel
SPREAD = 440             # spreads the four nodes apart


def layout_columns():
    """Column centres, dbu."""
    pitch = tech.GATE_TO_CONT
    x = {}
    x["dn"] = 320
    x["g_d"] = x["dn"] + 320
    x["s0"] = x["g_d"] + pitch + 75
    x["g_gate"] = x["s0"] + pitch + 75
    x["gn"] = x["g_gate"] + TAB_TO_GATE
    start = x["gn"] + 510
    for block in ("1", "3"):
        x[f"vdd{block}"] = start
        # block 3's VDD column is also Q2's VSS column, whose NMOS diffusion must keep
        # Act.b from the DN diffusion
        x[f"p_fb{block}"] = start + pitch + (110 if block == "3" else 0)
        x[f"clk{block}"] = x[f"p_fb{block}"] + TAB_TO_GATE
        x[f"dn_n{block}"] = x[f"clk{block}"] - pitch
        x[f"q{block}"] = x[f"clk{block}"] + pitch
        x[f"clkn{block}"] = x[f"q{block}"] + pitch
        x[f"dn_p{block}"] = x[f"clkn{block}"] + pitch
        x[f"n_fb{block}"] = x[f"clkn{block}"] + TAB_TO_GATE
        x[f"supply{block}"] = x[f"n_fb{block}"] + pitch + 110 + SPREAD
        following = "2" if block == "1" else "4"
        x[f"p{following}"] = x[f"supply{block}"] + pitch
        x[f"q{following}"] = x[f"p{following}"] + SPINE_TO_TAB
        x[f"n{following}"] = x[f"q{following}"] + SPINE_TO_TAB
        start = x[f"n{following}"] + pitch + (SPREAD if block == "1" else 0)
        x[f"supply{following}"] = start
    x["g_out"] = x["supply4"] + pitch
    x["out"] = x["g_out"] + 305
    return x


X = layout_columns()


class Cell:
    def __init__(self, layout, cell):
        self.d = Drawer(layout, cell)

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        self.d.box(layer, x0, y0, x1, y1)

    def activ(self, x0, x1, strip):
        self.d.activ(x0 - 150, strip[0], x1 + 150, strip[1])

    def contacts(self, x, bottoms):
        return self.d.diff_contacts(x, bottoms)

    def gate(self, x, y0, y1):
        self.d.gate(x, y0, y1)

    def tab(self, x, y0, shift=0):
        """A contacted poly tab on the column at x, its Cont centred shift to the right."""
        h = tech.CONT // 2 + tech.POLY_ENCLOSES_CONT
        self.box("GatPoly", x + shift - h, y0 - tech.POLY_ENCLOSES_CONT, x + shift + h, y0 + tech.CONT + tech.POLY_ENCLOSES_CONT)
        self.d.cont(x + shift, y0)
        return x + shift

    def metal(self, x0, y0, x1, y1):
        self.box("Metal1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def wire(self, spine, tab, y0):
        """A Metal1 track one contact high, from a spine to a tab's landing."""
        h, w = tech.LANDING_HALF_WIDTH, tech.METAL1_WIDTH // 2
        if tab < spine:
            self.metal(tab - h, y0, spine + w, y0 + tech.CONT)
        else:
            self.metal(spine - w, y0, tab + h, y0 + tech.CONT)

    def spine(self, x, y0, y1):
        h = tech.METAL1_WIDTH // 2
        self.metal(x - h, y0, x + h, y1)

    def via(self, x, yc, pad=None):
        """Via1 centred at (x, yc) on a Metal1 pad; `pad` is a larger pad (x0, y0, x1, y1)
        where the Metal1 there would miss M1.d's least area."""
        v, (px, py) = VIA // 2, VIA_PAD
        self.box("Via1", x - v, yc - v, x + v, yc + v)
        self.metal(x - px // 2, yc - py // 2, x + px // 2, yc + py // 2)
        if pad:
            self.metal(*pad)

    def track(self, x0, x1, yc):
        """A Metal2 track joining the vias at x0 and x1."""
        h = VIA_PAD[0] // 2
        self.box("Metal2", min(x0, x1) - h, yc - M2_WIDTH // 2, max(x0, x1) + h, yc + M2_WIDTH // 2)

    def to_vss(self, bar):
        self.metal(bar[0], 0, bar[2], bar[3])

    def to_vdd(self, bar):
        self.metal(bar[0], bar[1], bar[2], tech.ROW_HEIGHT)


def written_block(c, block, p_tab_level):
    """The Q1 or Q3 block: clocked driver and transmission gate around the node's spine."""
    vdd, p_fb, clk = X[f"vdd{block}"], X[f"p_fb{block}"], X[f"clk{block}"]
    dn_n, q, clkn = X[f"dn_n{block}"], X[f"q{block}"], X[f"clkn{block}"]
    dn_p, n_fb, supply = X[f"dn_p{block}"], X[f"n_fb{block}"], X[f"supply{block}"]

    c.activ(vdd, dn_p, PMOS)
    c.activ(dn_n, supply, NMOS)

    # feedback PMOS, gated from the node before
    c.gate(p_fb, p_tab_level - tech.POLY_ENCLOSES_CONT, P_END)
    p_fb_tab = c.tab(p_fb, p_tab_level)
    # GATE column: P12 over N51, down to the GATE strap
    c.gate(clk, GATE_STRAP[0], P_END)
    # GN column: P51 over N12, up to the GN strap
    c.gate(clkn, N_END, GN_STRAP[1])
    # feedback NMOS, gated from the node after
    c.gate(n_fb, N_END, LOWER + tech.CONT + tech.POLY_ENCLOSES_CONT)
    n_fb_tab = c.tab(n_fb, LOWER)

    c.to_vdd(c.contacts(vdd, P_CONTS))
    c.contacts(dn_n, N_CONTS)
    node_top = c.contacts(q, P_CONTS)
    node_bottom = c.contacts(q, N_CONTS)
    c.spine(q, node_bottom[3], node_top[1])
    c.contacts(dn_p, P_CONTS)
    c.to_vss(c.contacts(supply, N_CONTS))
    c.to_vdd(c.contacts(supply, P_CONTS))

    c.via(dn_n, DN_LOW, pad=(dn_n - 145, 560, dn_n + 145, N_CONTS[0] + tech.CONT))
    c.via(dn_p, DN_HIGH)
    return {"p_fb_tab": p_fb_tab, "n_fb_tab": n_fb_tab}


def plain_node(c, node):
    """Q2 or Q4: one PMOS left of the spine, one NMOS right of it."""
    supply_left = X["supply1"] if node == "2" else X["supply3"]
    p, q, n, supply = X[f"p{node}"], X[f"q{node}"], X[f"n{node}"], X[f"supply{node}"]
    c.activ(supply_left, q, PMOS)
    c.activ(q, supply, NMOS)
    c.gate(p, UPPER - tech.POLY_ENCLOSES_CONT, P_END)
    p_tab = c.tab(p, UPPER)
    n_top = (UPPER if node == "4" else LOWER) + tech.CONT + tech.POLY_ENCLOSES_CONT
    c.gate(n, N_END, n_top)
    n_tab = c.tab(n, UPPER if node == "4" else LOWER)
    top = c.contacts(q, P_CONTS)
    bottom = c.contacts(q, N_CONTS)
    c.spine(q, bottom[3], top[1])
    c.to_vss(c.contacts(supply, N_CONTS))
    return {"p_tab": p_tab, "n_tab": n_tab}


def draw(layout, cell):
    c = Cell(layout, cell)
    c.d.row_frame(WIDTH)
    half = tech.METAL1_WIDTH // 2

    # input inverter: DN spine, D gate, shared supply column
    c.activ(X["dn"], X["s0"], PMOS)
    c.activ(X["dn"], X["s0"], NMOS)
    c.gate(X["g_d"], N_END, P_END)
    d_pad = c.tab(X["g_d"], LOWER, shift=85)
    dn_top = c.contacts(X["dn"], P_CONTS)
    dn_bottom = c.contacts(X["dn"], N_CONTS)
    c.spine(X["dn"], dn_bottom[3], dn_top[1])
    c.via(X["dn"], DN_LOW)
    c.via(X["dn"], DN_HIGH)
    c.to_vdd(c.contacts(X["s0"], P_CONTS))
    c.to_vss(c.contacts(X["s0"], N_CONTS))

    # clock inverter: GATE gate on the GATE strap, GN spine up to the GN strap
    c.activ(X["s0"], X["gn"], PMOS)
    c.activ(X["s0"], X["gn"], NMOS)
    c.gate(X["g_gate"], GATE_STRAP[0], P_END)
    gate_pad = c.tab(X["g_gate"], LOWER, shift=-85)
    c.contacts(X["gn"], P_CONTS)
    gn_bottom = c.contacts(X["gn"], N_CONTS)
    c.spine(X["gn"], gn_bottom[3], GN_TAB + tech.CONT)
    c.tab(X["gn"], GN_TAB)
    c.box("GatPoly", X["gn"] - 65, GN_STRAP[0], X["clkn3"] + 65, GN_STRAP[1])
    c.box("GatPoly", X["g_gate"] - 65, GATE_STRAP[0], X["clk3"] + 65, GATE_STRAP[1])

    # storage nodes
    b1 = written_block(c, "1", LOWER)
    n2 = plain_node(c, "2")
    b3 = written_block(c, "3", UPPER)
    n4 = plain_node(c, "4")

    # output inverter
    # Its NMOS strip steps down only past the Q4 NMOS gate's end cap.
    c.activ(X["supply4"], X["out"], OUT_PMOS)
    step = X["g_out"] - tech.GATE_LENGTH // 2 - tech.ACTIV_PAST_GATE
    c.d.activ(step, OUT_NMOS[0], X["out"] + 150, OUT_NMOS[1])
    c.gate(X["g_out"], OUT_NMOS[0] - tech.ENDCAP, OUT_PMOS[1] + tech.ENDCAP)
    c.to_vdd(c.contacts(X["supply4"], OUT_P_CONTS))
    q_top = c.contacts(X["out"], OUT_P_CONTS)
    q_bottom = c.contacts(X["out"], OUT_N_CONTS)
    q_spine = (X["out"] - half, q_bottom[3], X["out"] + half, q_top[1])
    c.metal(*q_spine)

    # interlock along the channel
    c.wire(X["q2"], b1["n_fb_tab"], LOWER)          # Q2 to N11
    c.wire(X["q2"], b3["p_fb_tab"], UPPER)          # Q2 to P21
    c.wire(X["q3"], n2["n_tab"], LOWER)             # Q3 to N31
    c.wire(X["q3"], n4["p_tab"], UPPER)             # Q3 to P41
    c.wire(X["q4"], b3["n_fb_tab"], LOWER)          # Q4 to N21
    # Q1 to the output inverter: a poly bridge from the N41 tab
    c.box("GatPoly", n4["n_tab"], UPPER - tech.POLY_ENCLOSES_CONT, X["g_out"] + tech.GATE_LENGTH // 2,
          UPPER + tech.CONT + tech.POLY_ENCLOSES_CONT)

    # Metal2: Q1 and Q4 across the cell, DN to both transmission gates
    c.via(X["q1"], Q1_TRACK)
    c.via(n2["p_tab"], Q1_TRACK, pad=(n2["p_tab"] - 290, Q1_TRACK - 110, n2["p_tab"] + 145, Q1_TRACK + 110))
    c.via(n4["n_tab"], Q1_TRACK, pad=(n4["n_tab"] - 145, Q1_TRACK - 110, n4["n_tab"] + 290, Q1_TRACK + 110))
    c.track(X["q1"], n4["n_tab"], Q1_TRACK)
    c.via(X["q4"], Q4_TRACK)
    c.via(b1["p_fb_tab"], Q4_TRACK, pad=(b1["p_fb_tab"] - 145, Q4_TRACK - 160, b1["p_fb_tab"] + 145, Q4_TRACK + 160))
    c.track(b1["p_fb_tab"], X["q4"], Q4_TRACK)
    c.track(X["dn"], X["dn_n3"], DN_LOW)
    c.track(X["dn"], X["dn_p3"], DN_HIGH)

    # pins
    pad = tech.LANDING_HALF_WIDTH
    d_box = (d_pad - pad, LOWER, d_pad + pad, UPPER + tech.CONT)
    gate_box = (gate_pad - pad, LOWER, gate_pad + pad, UPPER + tech.CONT)
    c.metal(*d_box)
    c.metal(*gate_box)
    c.d.pin("D", [d_box], (d_pad, (LOWER + UPPER) // 2))
    c.d.pin("GATE", [gate_box], (gate_pad, (LOWER + UPPER) // 2))
    c.d.pin("Q", [q_spine], (X["out"], (q_bottom[3] + q_top[1]) // 2))


class EpDiceLat1(pya.PCellDeclarationHelper):
    """Fixed geometry; the cell has no parameter yet."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return NAME

    def produce_impl(self):
        draw(self.layout, self.cell)
