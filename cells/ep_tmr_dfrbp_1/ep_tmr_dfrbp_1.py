"""ep_tmr_dfrbp_1, three D flip-flops with active-low reset and their majority, as a KLayout PCell."""

try:
    import pya
except ImportError:
    import klayout.db as pya

from pcells import tech
from pcells.draw import Drawer

NAME = "ep_tmr_dfrbp_1"
WIDTH = 96 * tech.SITE_WIDTH

# Floorplan, left to right: copy A | voter | copy B | copy C. The copies are one drawing,
# translated. Each is drawn below with D on the left, in the order master, clocks, slave and
# slave NAND, and placed mirrored, so that its C output faces the voter and its D input the
# next copy:
#
#   master   NMOS  [D] CKN [A] CKP . B [VSS] RB [MN .] A [B]
#            PMOS  [D] CKP [A] CKN . B [VDD] RB [B] A [VDD]
#   clocks   NMOS  [CKN] CLK [VSS] CKN [CKP]
#            PMOS  [CKN] CLK [VDD] CKN [CKP]
#   slave    NMOS  [VSS] B . CKP [C] CKN . F [VSS]
#            PMOS  [VDD] B . CKN [C] CKP . F [VDD]
#   NAND     NMOS  [VSS] RB [SN .] C [F]
#            PMOS  [VDD] RB [F] C [VDD]
#
# Four clocked columns have split gates. The inner two, the master's feedback and the slave's
# write, hang from GatPoly straps: CKP under the NMOS strips, CKN over the PMOS strips. The
# outer two, the transmission gate and the slave's hold, have a tab beside each strip with a
# Via1 to the CKN row (NMOS gates) or the CKP row (PMOS gates). CLK's pad sits between the
# two rows.
#
# Metal2 rows, bottom to top: D, RESET_B, CKN, CKP, then B and the C output, and the row that
# carries copy A's and copy C's output to the voter. Every row keeps Mn.b from the rails,
# where the grid's via stacks land.

# strips
NMOS = (710, 1130)
PMOS = (2640, 3060)
CLOCK_PMOS = (2420, 3060)
N_CONT = (780,)
P_CONT = (2770,)
CLOCK_P_CONT = (2490, 2830)
GATE_BOTTOM = NMOS[0] - tech.ENDCAP
GATE_TOP = PMOS[1] + tech.ENDCAP
LOW_STRAP = (220, 350)
HIGH_STRAP = (3430, 3560)

# Cont bottoms of the tabs and wires in the channel, and of the strap tabs
N_TAB = 1270
LOW_WIRE = 1720
HIGH_WIRE = 2060
P_TAB = 2340
CLK_TAB = 1810
LOW_STRAP_TAB = 400
HIGH_STRAP_TAB = 3220
CLK_PAD = (1645, 2135)
PAD = (1800, 2290)

# Metal2 row centres
D_ROW = 530
RB_ROW = 940
CKN_ROW = 1350
CKP_ROW = 2420
B_ROW = 2840
OUT_ROW = B_ROW
PASS_ROW = 3250
INPUT_VIA = 1905

# Via1, its Metal1 pad and Metal2
VIA = 190
VIA_PAD = (290, 210)
M2_WIDTH = 200

# pitches
PITCH = tech.GATE_TO_CONT            # 255
SPINE_TO_TAB = 405
TAB_TO_GATE = 400                    # a channel tab keeps Gat.b from the next gate column
TABS_APART = 480                     # two tabs on neighbouring columns keep Gat.b where their rows meet
BREAK = 510                          # contact to contact across an Act.b break
EDGE = tech.CONT // 2 + tech.ACTIV_ENCLOSES_CONT

# The reset stub leaves its tab sideways, over the uncontacted NMOS diffusion, to keep M1.b
# from the supply contact on the other side.
RB_STUB = 180


def copy_columns():
    """Column centres of one copy, D on the left, dbu."""
    column, x = {}, 0
    for name, step in (("d", 0), ("tg", SPINE_TO_TAB), ("a", SPINE_TO_TAB), ("fb", PITCH),
                       ("b_gate", TAB_TO_GATE), ("master_supply", PITCH), ("rb_master", PITCH),
                       ("b_pmos", PITCH), ("a_gate", PITCH), ("b", SPINE_TO_TAB),
                       ("ckn", BREAK), ("clk", SPINE_TO_TAB), ("clock_supply", PITCH),
                       ("ckn_gate", PITCH), ("ckp", SPINE_TO_TAB),
                       ("slave_supply", BREAK), ("b_slave", PITCH), ("write", 420), ("c", 300),
                       ("hold", SPINE_TO_TAB), ("f_gate", TABS_APART), ("slave_supply_right", PITCH),
                       ("nand_supply", BREAK), ("rb_slave", PITCH), ("f_pmos", PITCH),
                       ("c_gate", PITCH), ("f", SPINE_TO_TAB)):
        x += step
        column[name] = x
    # B's via sits over the uncontacted PMOS diffusion before the write column.
    column["b_via"] = column["write"] - 210
    return column


def voter_columns():
    """Column centres of the voter, Q_N on the left, dbu."""
    column, x = {}, 0
    for name, step in (("qn", 0), ("q_gate", SPINE_TO_TAB), ("qn_supply", PITCH),
                       ("q", BREAK), ("qv_gate", SPINE_TO_TAB), ("q_supply", PITCH),
                       ("supply_left", BREAK), ("fa_left", PITCH), ("fb_left", TAB_TO_GATE),
                       ("qv", PITCH), ("fc", SPINE_TO_TAB), ("vm_left", PITCH),
                       ("fb_right", PITCH), ("supply_right", PITCH), ("fa_right", PITCH),
                       ("vm_right", PITCH)):
        x += step
        column[name] = x
    return column


COPY = copy_columns()
VOTER = voter_columns()
COPY_LEFT = COPY["d"] - EDGE
COPY_RIGHT = COPY["f"] + EDGE
VOTER_WIDTH = VOTER["vm_right"] - VOTER["qn"] + 2 * EDGE
MARGIN = tech.SITE_WIDTH // 2

# Spread of the leftover width: the gaps beside the voter are equal, and the gap between
# copies B and C matches copy A to copy B, so that the three copies stand equally far apart.
SPARE = WIDTH - 2 * MARGIN - 3 * (COPY_RIGHT - COPY_LEFT) - VOTER_WIDTH
VOTER_GAP = (SPARE - VOTER_WIDTH) // 4 // tech.GRID * tech.GRID
COPY_GAP = SPARE - 2 * VOTER_GAP


class Sheet:
    """Shapes in a block's own x, placed at `origin` and mirrored about it when `mirror` is set."""

    def __init__(self, drawer, origin, mirror=False):
        self.drawer = drawer
        self.origin = origin
        self.mirror = mirror

    def x(self, x):
        return self.origin - x if self.mirror else self.origin + x

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((self.x(x0), self.x(x1)))
        self.drawer.box(layer, left, min(y0, y1), right, max(y0, y1))

    def metal(self, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)

    def text(self, layer, name, x, y):
        self.drawer.text(layer, name, self.x(x), y)

    def activ(self, x0, x1, strip):
        self.box("Activ", x0 - EDGE, strip[0], x1 + EDGE, strip[1])

    # contacts
    def cont(self, x, y0):
        half = tech.CONT // 2
        self.box("Cont", x - half, y0, x + half, y0 + tech.CONT)
        self.metal(x - tech.LANDING_HALF_WIDTH, y0, x + tech.LANDING_HALF_WIDTH, y0 + tech.CONT)

    def contacts(self, x, bottoms):
        for y0 in bottoms:
            self.cont(x, y0)
        box = (x - tech.LANDING_HALF_WIDTH, min(bottoms), x + tech.LANDING_HALF_WIDTH, max(bottoms) + tech.CONT)
        self.metal(*box)
        return box

    def to_vss(self, x, bottoms):
        box = self.contacts(x, bottoms)
        self.metal(box[0], 0, box[2], box[3])

    def to_vdd(self, x, bottoms):
        box = self.contacts(x, bottoms)
        self.metal(box[0], box[1], box[2], tech.ROW_HEIGHT)

    def spine(self, x, y0, y1):
        half = tech.METAL1_WIDTH // 2
        self.metal(x - half, y0, x + half, y1)

    def column_node(self, x, nmos_rows, pmos_rows):
        """One net's NMOS and PMOS contacts in a column and the spine between them."""
        bottom = self.contacts(x, nmos_rows)
        top = self.contacts(x, pmos_rows)
        self.spine(x, bottom[3], top[1])
        return bottom, top

    def wire(self, x0, x1, y0):
        """Metal1 along the channel, one contact high, from a spine at x0 to a tab at x1."""
        half = tech.METAL1_WIDTH // 2
        if x1 > x0:
            self.metal(x0 - half, y0, x1 + tech.LANDING_HALF_WIDTH, y0 + tech.CONT)
        else:
            self.metal(x1 - tech.LANDING_HALF_WIDTH, y0, x0 + half, y0 + tech.CONT)

    # gates
    def gate(self, x, y0, y1):
        half = tech.GATE_LENGTH // 2
        self.box("GatPoly", x - half, y0, x + half, y1)

    def strap(self, x0, x1, band):
        half = tech.GATE_LENGTH // 2
        self.box("GatPoly", x0 - half, band[0], x1 + half, band[1])

    def tab(self, x, y0):
        half = tech.CONT // 2 + tech.POLY_ENCLOSES_CONT
        self.box("GatPoly", x - half, y0 - tech.POLY_ENCLOSES_CONT, x + half, y0 + tech.CONT + tech.POLY_ENCLOSES_CONT)
        self.cont(x, y0)

    # Via1 and Metal2
    def via(self, x, yc, reach=(0, 0)):
        """Via1 centred at (x, yc) on its Metal1 pad. `reach` stretches the pad down and up
        where a lone pad would fall short of M1.d."""
        half_via = VIA // 2
        width, height = VIA_PAD
        self.box("Via1", x - half_via, yc - half_via, x + half_via, yc + half_via)
        self.metal(x - width // 2, yc - height // 2 - reach[0], x + width // 2, yc + height // 2 + reach[1])

    def row(self, x0, x1, yc):
        """Metal2 along a row from the via at x0 to the via at x1."""
        reach = VIA_PAD[0] // 2
        self.box("Metal2", min(x0, x1) - reach, yc - M2_WIDTH // 2, max(x0, x1) + reach, yc + M2_WIDTH // 2)

    def riser(self, x, y0, y1, via_at=()):
        """Metal2 up a column between two rows; an end in `via_at` reaches past a via there instead."""
        reach = VIA_PAD[0] // 2
        low, high = min(y0, y1), max(y0, y1)
        self.box("Metal2", x - M2_WIDTH // 2, low - (reach if low in via_at else 0),
                 x + M2_WIDTH // 2, high + (reach if high in via_at else 0))

    def pad(self, name, x, y0, y1, pin):
        """A Metal1 bar from y0 to y1, its pin shape over `pin`."""
        half = tech.LANDING_HALF_WIDTH
        self.metal(x - half, y0, x + half, y1)
        self.box("Metal1.pin", x - half, pin[0], x + half, pin[1])
        self.text("Metal1.text", name, x, (pin[0] + pin[1]) // 2)


def tabbed_split_gate(sheet, x):
    """A clocked column with a tab beside each strip: the NMOS gate's on the CKN row, the PMOS gate's
    on the CKP row."""
    sheet.gate(x, GATE_BOTTOM, N_TAB + tech.CONT + tech.POLY_ENCLOSES_CONT)
    sheet.tab(x, N_TAB)
    sheet.via(x, CKN_ROW, reach=(105, 0))
    sheet.gate(x, P_TAB - tech.POLY_ENCLOSES_CONT, GATE_TOP)
    sheet.tab(x, P_TAB)
    sheet.via(x, CKP_ROW, reach=(105, 0))


def strapped_split_gate(sheet, x):
    """A clocked column whose NMOS gate hangs from the CKP strap and PMOS gate from the CKN strap."""
    sheet.gate(x, LOW_STRAP[0], NMOS[1] + tech.ENDCAP)
    sheet.gate(x, PMOS[0] - tech.ENDCAP, HIGH_STRAP[1])


def reset_tab(sheet, x):
    """RESET_B's tab above the NMOS strip and its stub down to the reset row."""
    sheet.gate(x, GATE_BOTTOM, GATE_TOP)
    sheet.tab(x, N_TAB)
    stub = x + RB_STUB
    sheet.metal(stub - VIA_PAD[1] // 2, RB_ROW - VIA_PAD[0] // 2, stub + VIA_PAD[1] // 2, N_TAB + tech.CONT)
    sheet.box("Via1", stub - VIA // 2, RB_ROW - VIA // 2, stub + VIA // 2, RB_ROW + VIA // 2)


def draw_copy(sheet):
    """One flip-flop in the sheet's own x, D at x = 0."""
    c = COPY

    # master
    sheet.activ(c["d"], c["b"], NMOS)
    sheet.activ(c["d"], c["b"], PMOS)
    tabbed_split_gate(sheet, c["tg"])
    strapped_split_gate(sheet, c["fb"])
    sheet.gate(c["b_gate"], GATE_BOTTOM, GATE_TOP)
    sheet.tab(c["b_gate"], HIGH_WIRE)
    reset_tab(sheet, c["rb_master"])
    sheet.gate(c["a_gate"], GATE_BOTTOM, GATE_TOP)
    sheet.tab(c["a_gate"], LOW_WIRE)
    d_bottom, _ = sheet.column_node(c["d"], N_CONT, P_CONT)
    sheet.column_node(c["a"], N_CONT, P_CONT)
    sheet.to_vss(c["master_supply"], N_CONT)
    sheet.to_vdd(c["master_supply"], P_CONT)
    sheet.contacts(c["b_pmos"], P_CONT)
    sheet.contacts(c["b"], N_CONT)
    sheet.to_vdd(c["b"], P_CONT)

    # A under B to their gates
    sheet.wire(c["a"], c["a_gate"], LOW_WIRE)
    sheet.wire(c["b"], c["b_gate"], HIGH_WIRE)
    sheet.spine(c["b"], N_CONT[0] + tech.CONT, HIGH_WIRE + tech.CONT)
    sheet.spine(c["b_pmos"], HIGH_WIRE, P_CONT[0])

    # D and B vias
    sheet.metal(d_bottom[0], D_ROW, d_bottom[2], d_bottom[1])
    sheet.via(c["d"], D_ROW)
    sheet.via(c["b_pmos"], B_ROW)

    # clocks
    sheet.activ(c["ckn"], c["ckp"], NMOS)
    sheet.activ(c["ckn"], c["ckp"], CLOCK_PMOS)
    sheet.gate(c["clk"], GATE_BOTTOM, GATE_TOP)
    sheet.tab(c["clk"], CLK_TAB)
    sheet.gate(c["ckn_gate"], GATE_BOTTOM, GATE_TOP)
    sheet.tab(c["ckn_gate"], N_TAB)
    sheet.to_vss(c["clock_supply"], N_CONT)
    sheet.to_vdd(c["clock_supply"], CLOCK_P_CONT)
    _, ckn_top = sheet.column_node(c["ckn"], N_CONT, CLOCK_P_CONT)
    sheet.wire(c["ckn"], c["ckn_gate"], N_TAB)
    sheet.via(c["ckn"], CKN_ROW)
    ckp_bottom, _ = sheet.column_node(c["ckp"], N_CONT, CLOCK_P_CONT)
    sheet.via(c["ckp"], CKP_ROW)

    # straps and their tabs on the clock spines
    sheet.strap(c["fb"], c["write"], LOW_STRAP)
    sheet.strap(c["fb"], c["write"], HIGH_STRAP)
    sheet.tab(c["ckp"], LOW_STRAP_TAB)
    sheet.metal(ckp_bottom[0], LOW_STRAP_TAB, ckp_bottom[2], ckp_bottom[1])
    sheet.tab(c["ckn"], HIGH_STRAP_TAB)
    sheet.metal(ckn_top[0], ckn_top[3], ckn_top[2], HIGH_STRAP_TAB + tech.CONT)

    # slave
    sheet.activ(c["slave_supply"], c["slave_supply_right"], NMOS)
    sheet.activ(c["slave_supply"], c["slave_supply_right"], PMOS)
    sheet.gate(c["b_slave"], GATE_BOTTOM, GATE_TOP)
    sheet.tab(c["b_slave"], HIGH_WIRE)
    strapped_split_gate(sheet, c["write"])
    tabbed_split_gate(sheet, c["hold"])
    sheet.gate(c["f_gate"], GATE_BOTTOM, GATE_TOP)
    sheet.tab(c["f_gate"], HIGH_WIRE)
    for column in ("slave_supply", "slave_supply_right"):
        sheet.to_vss(c[column], N_CONT)
        sheet.to_vdd(c[column], P_CONT)
    sheet.column_node(c["c"], N_CONT, P_CONT)

    # B down from its row to the slave's gate
    half = tech.METAL1_WIDTH // 2
    sheet.via(c["b_via"], B_ROW)
    sheet.spine(c["b_via"], HIGH_WIRE, B_ROW)
    sheet.metal(c["b_slave"] - tech.LANDING_HALF_WIDTH, HIGH_WIRE, c["b_via"] + half, HIGH_WIRE + tech.CONT)

    # slave NAND
    sheet.activ(c["nand_supply"], c["f"], NMOS)
    sheet.activ(c["nand_supply"], c["f"], PMOS)
    reset_tab(sheet, c["rb_slave"])
    sheet.gate(c["c_gate"], GATE_BOTTOM, GATE_TOP)
    sheet.tab(c["c_gate"], LOW_WIRE)
    sheet.to_vss(c["nand_supply"], N_CONT)
    sheet.to_vdd(c["nand_supply"], P_CONT)
    sheet.contacts(c["f_pmos"], P_CONT)
    sheet.contacts(c["f"], N_CONT)
    sheet.to_vdd(c["f"], P_CONT)

    # C under F, C on to the copy's edge
    sheet.wire(c["c"], c["c_gate"], LOW_WIRE)
    sheet.wire(c["f"], c["f_gate"], HIGH_WIRE)
    sheet.spine(c["f_pmos"], HIGH_WIRE, P_CONT[0])
    sheet.spine(c["f"], N_CONT[0] + tech.CONT, HIGH_WIRE + tech.CONT)
    sheet.via(c["c"], OUT_ROW)
    sheet.row(c["c"], c["f"], OUT_ROW)

    # rows
    sheet.row(c["b_pmos"], c["b_via"], B_ROW)
    sheet.row(c["tg"], c["hold"], CKN_ROW)
    sheet.row(c["tg"], c["hold"], CKP_ROW)


def draw_voter(sheet):
    """The majority gate and output inverters, Q_N on the left."""
    v = VOTER
    inverter_nmos, inverter_pmos = (540, 1280), (2060, 3180)
    inverter_n_cont, inverter_p_cont = (610, 950), (2130, 2470, 2810)
    stage_p_cont = CLOCK_P_CONT
    tab_row, input_row = 1460, 1810

    # output inverters
    for out, gate, supply in (("qn", "q_gate", "qn_supply"), ("q", "qv_gate", "q_supply")):
        sheet.activ(v[out], v[supply], inverter_nmos)
        sheet.activ(v[out], v[supply], inverter_pmos)
        sheet.gate(v[gate], inverter_nmos[0] - tech.ENDCAP, inverter_pmos[1] + tech.ENDCAP)
        sheet.tab(v[gate], tab_row)
        sheet.column_node(v[out], inverter_n_cont, inverter_p_cont)
        sheet.to_vss(v[supply], inverter_n_cont)
        sheet.to_vdd(v[supply], inverter_p_cont)
    sheet.wire(v["q"], v["q_gate"], tab_row)
    sheet.wire(v["qv"], v["qv_gate"], tab_row)

    # majority stage, its inputs on tabs with a via each
    sheet.activ(v["supply_left"], v["vm_right"], NMOS)
    sheet.activ(v["supply_left"], v["vm_right"], CLOCK_PMOS)
    for column in ("fa_left", "fa_right"):
        sheet.gate(v[column], LOW_STRAP[0], GATE_TOP)
    for column in ("fb_left", "fb_right"):
        sheet.gate(v[column], GATE_BOTTOM, HIGH_STRAP[1])
    sheet.gate(v["fc"], GATE_BOTTOM, GATE_TOP)
    sheet.strap(v["fa_left"], v["fa_right"], LOW_STRAP)
    sheet.strap(v["fb_left"], v["fb_right"], HIGH_STRAP)
    for column in ("fa_left", "fc", "fb_right"):
        sheet.tab(v[column], input_row)
        sheet.via(v[column], INPUT_VIA, reach=(0, 110))

    sheet.to_vss(v["supply_left"], N_CONT)
    sheet.to_vdd(v["supply_left"], stage_p_cont)
    sheet.to_vss(v["supply_right"], N_CONT)
    sheet.to_vdd(v["supply_right"], stage_p_cont[1:])
    sheet.column_node(v["qv"], N_CONT, stage_p_cont)

    # VM over the NMOS, VK under the upper PMOS contacts
    half = tech.METAL1_WIDTH // 2
    vm_bar = (1120, 1280)
    for column in ("vm_left", "vm_right"):
        sheet.contacts(v[column], N_CONT)
        sheet.contacts(v[column], stage_p_cont)
        sheet.spine(v[column], N_CONT[0] + tech.CONT, vm_bar[1])
    sheet.metal(v["vm_left"] - half, vm_bar[0], v["vm_right"] + half, vm_bar[1])
    sheet.metal(v["vm_left"] - tech.LANDING_HALF_WIDTH, stage_p_cont[0], v["vm_right"] + tech.LANDING_HALF_WIDTH,
                stage_p_cont[0] + tech.CONT)


def draw(layout, cell):
    drawer = Drawer(layout, cell)
    drawer.row_frame(WIDTH)
    span = COPY_RIGHT - COPY_LEFT

    # placement, each copy mirrored about its D column
    a_left = MARGIN
    voter_left = a_left + span + VOTER_GAP
    b_left = voter_left + VOTER_WIDTH + VOTER_GAP
    c_left = b_left + span + COPY_GAP
    lefts = {"A": a_left, "B": b_left, "C": c_left}
    copies = {name: Sheet(drawer, left + COPY_RIGHT, mirror=True) for name, left in lefts.items()}
    voter = Sheet(drawer, voter_left + EDGE - VOTER["qn"])
    for sheet in copies.values():
        draw_copy(sheet)
    draw_voter(voter)
    top = Sheet(drawer, 0)

    # where the copies' nets leave them
    d_at = [sheet.x(COPY["d"]) for sheet in copies.values()]
    out_at = {name: sheet.x(COPY["f"]) for name, sheet in copies.items()}
    reset_at = [sheet.x(COPY[column] + RB_STUB) for sheet in copies.values() for column in ("rb_master", "rb_slave")]

    # D along its row, its pin between copy A and the voter
    d_pin = (a_left + span + voter_left) // 2 // tech.GRID * tech.GRID
    top.row(min(d_at), max(d_at), D_ROW)
    top.via(d_pin, D_ROW)
    top.pad("D", d_pin, D_ROW, PAD[1], PAD)

    # reset along its row, its pin between copies B and C
    reset_pin = (b_left + span + c_left) // 2 // tech.GRID * tech.GRID
    top.row(min(reset_at), max(reset_at), RB_ROW)
    top.via(reset_pin, RB_ROW)
    top.pad("RESET_B", reset_pin, RB_ROW, PAD[1], PAD)

    # voter inputs: CA and CC over the copies, CB straight across its gap
    for name, column in (("A", "fa_left"), ("C", "fc")):
        gate = voter.x(VOTER[column])
        top.riser(out_at[name], OUT_ROW, PASS_ROW)
        top.row(out_at[name], gate, PASS_ROW)
        top.riser(gate, INPUT_VIA, PASS_ROW, via_at=(INPUT_VIA,))
    gate = voter.x(VOTER["fb_right"])
    top.row(out_at["B"], gate, OUT_ROW)
    top.riser(gate, INPUT_VIA, OUT_ROW, via_at=(INPUT_VIA,))

    # pins
    for name, sheet in copies.items():
        sheet.pad(f"CLK_{name}", COPY["clk"], CLK_PAD[0], CLK_PAD[1], CLK_PAD)
    for name, column in (("Q", "q"), ("Q_N", "qn")):
        x = voter.x(VOTER[column])
        box = (x - tech.LANDING_HALF_WIDTH, 2130, x + tech.LANDING_HALF_WIDTH, 2970)
        drawer.pin(name, [box], (x, (box[1] + box[3]) // 2))


class EpTmrDfrbp1(pya.PCellDeclarationHelper):
    """Fixed geometry; the cell has no parameter yet."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return NAME

    def produce_impl(self):
        draw(self.layout, self.cell)
