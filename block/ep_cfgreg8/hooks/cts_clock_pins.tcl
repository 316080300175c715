# PRE_CTS hook: CTS must connect its buffers to the clock pins of ep_tmr_dfrbp_1, which
# hooks/dont_touch.tcl marked, or it stops (ODB-0370). The mark comes off our cells that a
# tree of clk_a, clk_b or clk_c reaches, and hooks/clock_bands.tcl (POST_CTS) puts it back.

set count 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match "ep_*" $master]} {
    continue
  }
  foreach term [$inst getITerms] {
    set net [$term getNet]
    if {$net ne "NULL" && [lsearch -exact {clk_a clk_b clk_c} [$net getName]] >= 0} {
      $inst setDoNotTouch 0
      incr count
      break
    }
  }
}
puts "ep_cfgreg8: dont_touch off $count ep_* instances on the clocks, for CTS"
