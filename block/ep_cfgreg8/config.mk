# ep_cfgreg8 on OpenROAD-flow-scripts' ihp-sg13g2 platform, run by `make block`

ifeq ($(PROJECT_DIR),)
$(error PROJECT_DIR must name the epiguard_decks checkout; run `make block` there)
endif
ifeq ($(strip $(EPIGUARD_CELLS)),)
$(error EPIGUARD_CELLS must list the built cells; run `make block`)
endif

export DESIGN_NAME     = ep_cfgreg8
export DESIGN_NICKNAME = ep_cfgreg8
export PLATFORM        = ihp-sg13g2

BLOCK_DIR := $(PROJECT_DIR)/block/ep_cfgreg8

# netlist as written, no synthesis
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/ep_cfgreg8.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# our views as built; the platform reads Liberty only through ADDITIONAL_*_LIBS
export ADDITIONAL_LEFS      = $(foreach cell,$(EPIGUARD_CELLS),$(PROJECT_DIR)/build/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(EPIGUARD_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(PROJECT_DIR)/build/lib/tt/epiguard_tt.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/build/lib/ss/epiguard_ss.lib

# above about 40% the grid's TopMetal2 straps fail (PDN-0185)
export CORE_UTILIZATION = 35

# Copies a, b and c in bands of whole rows, bottom to top, with a strip between neighbouring
# bands for the cells that every copy shares (hooks/bands.tcl). Four rows a strip give the two
# strips 2080 sites (rows of 260 sites in the routed run of the change that added the second
# bank) for the 1296 of the q voters, the readback latches and the second bank's load voters,
# muxes, filters and triple flops, 62% full, and a strip of whole rows takes a cell of any
# width, the 96-site triple flop included.
export EPIGUARD_STRIP_UM     = 15.12
export POST_FLOORPLAN_TCL    = $(BLOCK_DIR)/hooks/bands.tcl
export POST_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/hooks/strips_release.tcl
export POST_CTS_TCL          = $(BLOCK_DIR)/hooks/clock_bands.tcl

# Global placement with regions is wirelength-driven: OpenROAD's timing-driven mode with
# regions is not finished, and the block has over 7 ns of setup slack at ss.
export GPL_TIMING_DRIVEN = 0

# buffers on the ports would add nets that reach all three copies beside the declared inputs
export DONT_BUFFER_PORTS = 1

# the resizer must not remove or swap ep_* cells (hooks/dont_touch.tcl)
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/hooks/dont_touch.tcl

# Trees on the three copies' clocks only, eight flops a clock in one cluster. rdbk is a clock
# too, of eight readback latches, and CTS would stop at their dont_touch GATE pins (ODB-0370).
# The triple flops' clock pins are sinks of all three trees, so their mark comes off for CTS
# (hooks/cts_clock_pins.tcl) and goes back after it (hooks/clock_bands.tcl).
export PRE_CTS_TCL = $(BLOCK_DIR)/hooks/cts_clock_pins.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -clk_nets {clk_a clk_b clk_c}

# fill cells only, placed before detailed routing: the platform's decaps break M1.b in the kit's DRC
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/hooks/fill.tcl

# fixed seed, so that two runs give the same DEF
export OR_SEED = 1
