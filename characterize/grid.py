"""The kit's table grids and thresholds, which our libraries keep (sg13g2_stdcell_typ_1p20V_25C.lib)."""

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"

# constraint index
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"

# thresholds and slew derate
INPUT_PCT = 50
OUTPUT_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80
SLEW_DERATE = 1.0


def ramp_s(slew_s):
    """How long a straight rail-to-rail input ramp lasts whose table slew (slew_lower to slew_upper,
    divided by slew_derate_from_library) is slew_s."""
    return slew_s * SLEW_DERATE / ((SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100)
