"""The row template and design rules of IHP SG13G2 as our PCells draw them, in dbu."""

from epiguard.kit import GRID, LAYERS, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH  # noqa: F401

# Where the kit's cells draw an edge anywhere in a range, we draw it at the value most
# kit cells use (measured from sg13g2_stdcell's GDS).
TAP_HALF_HEIGHT = 150        # tap Activ under each rail
NWELL_BOTTOM = 1750
NWELL_TOP = 4170             # 0.39 um over VDD
NWELL_PAST_SIDE = 240
PSD_PAST_SIDE = 70
PSD_TAP_HALF_HEIGHT = 180    # pSD over the VSS tap
PSD_PMOS_BOTTOM = 1760
PSD_PMOS_TOP = 3600

# design rules
CONT = 160                   # Cnt.a
CONT_SPACE = 180             # Cnt.b
ACTIV_ENCLOSES_CONT = 70     # Cnt.c
POLY_ENCLOSES_CONT = 70      # Cnt.d
CONT_TO_GATE = 110           # Cnt.f
ACTIV_PAST_GATE = 230        # Act.c
GATE_LENGTH = 130            # Gat.a
ENDCAP = 180                 # Gat.c
POLY_TO_ACTIV = 70           # Gat.d
POLY_SPACE = 180             # Gat.b
METAL1_WIDTH = 160           # M1.a
METAL1_SPACE = 180           # M1.b
METAL1_END = 50              # M1.c1

# strip pitches
LANDING_HALF_WIDTH = CONT // 2 + METAL1_END
GATE_TO_CONT = GATE_LENGTH // 2 + CONT_TO_GATE + CONT // 2    # 255
OPEN_GATE_PITCH = GATE_LENGTH + 250                           # Gat.b1
