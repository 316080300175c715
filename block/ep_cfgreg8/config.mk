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

# buffers on the ports would add nets that reach all three copies beside the declared inputs
export DONT_BUFFER_PORTS = 1

# the resizer must not remove or swap ep_* cells (hooks/dont_touch.tcl)
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/hooks/dont_touch.tcl

# eight flops a clock, one cluster each
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells only, placed before detailed routing: the platform's decaps break M1.b in the kit's DRC
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/hooks/fill.tcl

# fixed seed, so that two runs give the same DEF
export OR_SEED = 1
