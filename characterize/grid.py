"""The kit's table grids and thresholds, which our libraries keep (sg13g2_stdcell_typ_1p20V_25C.lib)."""

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"

# Setup, hold and pulse width: 2 x 2 over the kit's first two constraint slews. Over the kit's end
# points, interpolation understated the setup of ep_dice_lat_1 by 27% at 0.52 ns. With these, setup
# is overstated and hold understated past 0.52 ns (by 0.4 ns at a D slew of 2.5 ns at tt).
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636)
CONSTRAINT_TEMPLATE = "CONSTRAINT_2x2"
PULSE_TEMPLATE = "mpw_CONSTRAINT_2"

# Liberty thresholds in percent of the swing, and the slew derate, as the kit's libraries state them.
INPUT_PCT = 50
OUTPUT_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80
SLEW_DERATE = 1.0


def ramp_s(slew_s):
    """How long a straight rail-to-rail input ramp lasts whose table slew (slew_lower to slew_upper,
    divided by slew_derate_from_library) is slew_s."""
    return slew_s * SLEW_DERATE / ((SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100)
