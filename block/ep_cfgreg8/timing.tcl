# Worst setup and hold ends of each clock of the routed ep_cfgreg8 at tt and ss, with the kit's
# Liberty from PDK_ROOT and ours; epiguard.slack judges the file this writes.
# The flow extracts one RC corner, so both corners read the same SPEF.

set results $::env(BLOCK_RESULTS)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
lassign $::env(EPIGUARD_LIBS) our_tt our_ss

define_corners tt ss
read_liberty -corner tt $kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner tt $our_tt
read_liberty -corner ss $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner ss $our_ss

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner tt $results/6_final.spef
read_spef -corner ss $results/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(BLOCK_ENDS) w]

set clocks {clk_a clk_b clk_c rdbk}

# worst end of each path group (the clock's own, recovery and removal) per clock and check
foreach corner {tt ss} {
  foreach clock $clocks {
    foreach {check delay} {setup max hold min} {
      set ends [find_timing_paths -to [get_clocks $clock] -path_delay $delay -corner $corner \
                  -group_path_count 1 -endpoint_path_count 1 -unique_paths_to_endpoint]
      foreach end $ends {
        puts $out [format "end %s %s %s %.4f %s" $corner $clock $check \
                     [sta::time_sta_ui [$end slack]] [get_full_name [[$end vertex] pin]]]
      }
    }
  }
}

# worst register-to-register path per launching and capturing clock
foreach corner {tt ss} {
  foreach launch {clk_a clk_b clk_c} {
    foreach capture $clocks {
      foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -from [all_registers -clock $launch -clock_pins] \
                    -to [all_registers -clock $capture -data_pins] -path_delay $delay -corner $corner \
                    -group_path_count 1 -endpoint_path_count 1]
        foreach end $ends {
          puts $out [format "pair %s %s %s %s %.4f %s" $corner $launch $capture $check \
                       [sta::time_sta_ui [$end slack]] [get_full_name [[$end vertex] pin]]]
        }
      }
    }
  }
}

# worst path to each group of output ports
foreach corner {tt ss} {
  foreach ports {q rb qt} {
    foreach {check delay} {setup max hold min} {
      set ends [find_timing_paths -to [get_ports "${ports}\[*\]"] -path_delay $delay -corner $corner \
                  -group_path_count 1 -endpoint_path_count 1]
      foreach end $ends {
        puts $out [format "out %s %s %s %.4f %s" $corner $ports $check \
                     [sta::time_sta_ui [$end slack]] [get_full_name [[$end vertex] pin]]]
      }
    }
  }
}

# ends that no clock times
set loose {}
foreach pin [sta::endpoints] {
  if {[llength [find_timing_paths -to $pin -path_delay min_max]] == 0} {
    lappend loose [get_full_name $pin]
  }
}
foreach pin [lsort $loose] {
  puts $out "unconstrained $pin"
}
close $out
