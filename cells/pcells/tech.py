"""Layer numbers and the row template of IHP SG13G2 as our PCells draw them.

The layer numbers are the kit's (libs.tech/klayout/tech/sg13g2.lyp). The row figures
were measured from the kit's sg13g2_stdcell GDS and LEF; every edge that the kit's
cells draw in a range (NWell, pSD) is drawn here at the value most kit cells use.
"""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),       # never drawn: the kit's LVS drops any device under nSD
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001              # um per database unit
GRID = 5                 # manufacturing grid, dbu
SITE_W = 480             # CoreSite width, dbu
ROW_H = 3780             # row height, dbu
RAIL_HW = 220            # half width of the Metal1 rails, dbu
TAP_HW = 150             # half height of the tap Activ under each rail, dbu
NWELL_Y0 = 1750          # NWell bottom edge, dbu
NWELL_OUT = 240          # NWell reach past each side and above the VDD rail centre + 0.39 um
NWELL_Y1 = 4170
PSD_OUT = 70             # pSD reach past each side
PSD_TAP_HW = 180         # pSD half height over the VSS tap
PSD_P_Y0 = 1760          # pSD over the PMOS half
PSD_P_Y1 = 3600

# Design rules used by the generators, in dbu (kit rule names in brackets).
CONT = 160               # Cont width (Cnt.a)
CONT_SPACE = 180         # (Cnt.b)
ACT_ENC_CONT = 70        # (Cnt.c)
POLY_ENC_CONT = 70       # (Cnt.d)
CONT_GATE = 110          # Cont on Activ to GatPoly (Cnt.f)
ACT_PAST_GATE = 230      # Activ past GatPoly, source or drain (Act.c)
GATE_L = 130             # channel length (Gat.a)
ENDCAP = 180             # GatPoly past Activ (Gat.c)
POLY_ACT = 70            # GatPoly to Activ (Gat.d)
POLY_SPACE = 180         # (Gat.b)
M1_W = 160               # (M1.a)
M1_SPACE = 180           # (M1.b)
M1_END = 50              # Metal1 past Cont on two opposite sides (M1.c1)

# Derived pitches along a device strip, in dbu.
LANDING_HW = CONT // 2 + M1_END                      # half width of a Metal1 landing on a Cont
GATE_TO_CONT = GATE_L // 2 + CONT_GATE + CONT // 2   # gate centre to a diffusion Cont centre: 255
OPEN_GATE_PITCH = GATE_L + 250                       # two gates on an uncontacted diffusion (Gat.b1)
