"""ep_maj3_1: three-input majority, X = A.B + B.C + C.A, drive 1, as a KLayout PCell.

Circuit (cells/ep_maj3_1/ep_maj3_1.spice): a mirror majority stage XN = !maj(A, B, C)
and an output inverter. Both device strips share one diffusion each, in the gate order

    NMOS  [m] A [VSS] B [m] C [XN] B [i] A [VSS] XN [X]
    PMOS  [k] A [VDD] B [k] C [XN] B [j] A [VDD] XN [X]

so that every input appears at most twice and the two A gates (columns 0 and 4) and the
two B gates (columns 1 and 3) are each joined by a GatPoly strap, A's below the NMOS
strip and B's above the PMOS strip. The band between the strips then carries only
the input pads and XN's wire to the inverter, all on Metal1. The straps set the
stage-1 widths (NMOS 0.64 um, PMOS 1.00 um); the inverter's strip steps out to
0.76 um and 1.12 um, a little over sg13g2_inv_1.
"""

try:
    import pya
except ImportError:
    import klayout.db as pya

from pcells import tech as T
from pcells.draw import Drawer, columns

NAME = "ep_maj3_1"
WIDTH = 8 * T.SITE_W

# Column centres (dbu): gates c0..c5 and contacted diffusions d0..d6, d4 being
# uncontacted. XN's spine on d3 and X's on d6 stand 135 nm further from the gate before
# them, so that the C pad and XN's tab keep M1.b from those spines.
X = columns(320, "d0 c0 d1 c1 d2 c2 +135 d3 c3 . c4 d5 c5 +135 d6")
ACT_L = X["d0"] - T.CONT // 2 - T.ACT_ENC_CONT
ACT_R = X["d6"] + T.CONT // 2 + T.ACT_ENC_CONT
# The inverter's strip steps out where its gate still has Act.c's 0.23 um of Activ.
STEP = X["c5"] - T.GATE_L // 2 - T.ACT_PAST_GATE

# Strip edges (dbu): stage 1 and the inverter, NMOS and PMOS.
N1 = (710, 1350)
NI = (590, 1350)
P1 = (2060, 3060)
PI = (2060, 3180)
A_STRAP = (220, 350)      # GatPoly joining the A gates, under the NMOS strip
B_STRAP = (3430, 3560)    # GatPoly joining the B gates, over the PMOS strip
TAB_Y = 1510              # bottom of each gate Cont in the middle band
PAD = (1460, 1950)        # Metal1 input pads

N_ROWS = (780, 1120)      # Cont bottoms on the stage-1 NMOS diffusions
NI_ROWS = (660, 1000)     # on the inverter's output NMOS diffusion
P_ROWS = (2130, 2470, 2810)


def draw(layout, cell):
    d = Drawer(layout, cell)
    d.row_frame(WIDTH)

    # Diffusion strips, stepping out for the inverter in the VSS/VDD diffusion d5.
    d.activ(ACT_L, N1[0], STEP, N1[1])
    d.activ(STEP, NI[0], ACT_R, NI[1])
    d.activ(ACT_L, P1[0], STEP, P1[1])
    d.activ(STEP, PI[0], ACT_R, PI[1])

    # Gates: stage-1 columns reach past both strips by the endcap; A and B reach their straps.
    lo, hi = N1[0] - T.ENDCAP, P1[1] + T.ENDCAP
    d.gate(X["c0"], A_STRAP[0], hi)
    d.gate(X["c1"], lo, B_STRAP[1])
    d.gate(X["c2"], lo, hi)
    d.gate(X["c3"], lo, B_STRAP[1])
    d.gate(X["c4"], A_STRAP[0], hi)
    d.gate(X["c5"], NI[0] - T.ENDCAP, PI[1] + T.ENDCAP)
    h = T.GATE_L // 2
    d.box("GatPoly", X["c0"] - h, A_STRAP[0], X["c4"] + h, A_STRAP[1])
    d.box("GatPoly", X["c1"] - h, B_STRAP[0], X["c3"] + h, B_STRAP[1])

    # Gate contacts: input pads for A, B and C; XN's tab on the inverter gate.
    pads = {}
    for net, col in (("A", "c0"), ("B", "c1"), ("C", "c2")):
        d.gate_tab(X[col], TAB_Y)
        pads[net] = (X[col] - T.LANDING_HW, PAD[0], X[col] + T.LANDING_HW, PAD[1])
        d.box("Metal1", *pads[net])
    d.gate_tab(X["c5"], TAB_Y)

    # NMOS diffusions.
    m0 = d.diff_contacts(X["d0"], N_ROWS)
    m2 = d.diff_contacts(X["d2"], N_ROWS)
    d.box("Metal1", m0[0], N_ROWS[1], m2[2], N_ROWS[1] + T.CONT)            # node m
    vss1 = d.diff_contacts(X["d1"], N_ROWS[:1])
    d.box("Metal1", vss1[0], 0, vss1[2], vss1[3])                            # to the VSS rail
    xn_n = d.diff_contacts(X["d3"], N_ROWS)
    vss5 = d.diff_contacts(X["d5"], N_ROWS)
    d.box("Metal1", vss5[0], 0, vss5[2], vss5[3])
    x_n = d.diff_contacts(X["d6"], NI_ROWS)

    # PMOS diffusions.
    k0 = d.diff_contacts(X["d0"], P_ROWS)
    k2 = d.diff_contacts(X["d2"], P_ROWS)
    d.box("Metal1", k0[0], P_ROWS[0], k2[2], P_ROWS[0] + T.CONT)             # node k
    vdd1 = d.diff_contacts(X["d1"], P_ROWS[1:])
    d.box("Metal1", vdd1[0], vdd1[1], vdd1[2], T.ROW_H)                      # to the VDD rail
    xn_p = d.diff_contacts(X["d3"], P_ROWS)
    vdd5 = d.diff_contacts(X["d5"], P_ROWS)
    d.box("Metal1", vdd5[0], vdd5[1], vdd5[2], T.ROW_H)
    x_p = d.diff_contacts(X["d6"], P_ROWS)

    # XN: a spine from NMOS to PMOS drain and a wire to the inverter's gate tab.
    w = T.M1_W // 2
    d.box("Metal1", X["d3"] - w, xn_n[3], X["d3"] + w, xn_p[1])
    d.box("Metal1", X["d3"] - w, TAB_Y, X["c5"] + T.LANDING_HW, TAB_Y + T.CONT)
    # X: the output spine.
    x_spine = (X["d6"] - w, x_n[3], X["d6"] + w, x_p[1])
    d.box("Metal1", *x_spine)

    for net, box in pads.items():
        d.pin(net, [box], ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
    d.pin("X", [x_n, x_spine, x_p], (X["d6"], (x_n[3] + x_p[1]) // 2))


class EpMaj3_1(pya.PCellDeclarationHelper):
    """The PCell: its geometry is fixed by the drive; it has no free parameter yet."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return NAME

    def produce_impl(self):
        draw(self.layout, self.cell)
