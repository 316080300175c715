# worst hold path into clk_a of the routed ep_cfgreg8 at tt, loaded as block/ep_cfgreg8/timing.tcl loads it

set results $::env(BLOCK_RESULTS)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners tt
read_liberty -corner tt $kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner tt $::env(EPIGUARD_TT_LIB)

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner tt $results/6_final.spef
set_propagated_clock [all_clocks]

# The clk_a group only: the removal check on RESET_B is captured by clk_a too.
sta::redirect_file_begin $::env(HOLD_REPORT)
report_checks -path_delay min -corner tt -to [get_clocks clk_a] -path_group clk_a \
  -fields {slew cap input_pins} -digits 4 -format full_clock_expanded
sta::redirect_file_end
