# POST_CTS hook: every buffer of clock tree clk_K joins band K and is placed again. CTS makes
# its buffers outside every region, and the detailed placement that follows it in the flow
# puts them wherever there is room, so each tree is walked from its port to its sinks.

set block [ord::get_db_block]
set sink_pins {CLK CLK_A CLK_B CLK_C GATE}

proc tree_cells {net sink_pins} {
  set found {}
  foreach term [$net getITerms] {
    if {![$term isInputSignal] || [lsearch -exact $sink_pins [[$term getMTerm] getName]] >= 0} {
      continue
    }
    set inst [$term getInst]
    lappend found $inst
    foreach out [$inst getITerms] {
      if {[$out isOutputSignal] && [$out getNet] ne "NULL"} {
        lappend found {*}[tree_cells [$out getNet] $sink_pins]
      }
    }
  }
  return $found
}

foreach copy {a b c} {
  set group [$block findGroup band_$copy]
  set band [lindex [[$block findRegion band_$copy] getBoundaries] 0]
  set cells [tree_cells [$block findNet clk_$copy] $sink_pins]
  foreach inst $cells {
    $group addInst $inst
    # start in the nearest row of the band
    lassign [$inst getLocation] x y
    set y [expr {max([$band yMin], min($y, [$band yMax] - [[$inst getMaster] getHeight]))}]
    $inst setLocation $x $y
  }
  puts "ep_cfgreg8: [llength $cells] cells of the clk_$copy tree into band $copy"
}

detailed_placement
check_placement -verbose

# dont_touch again on every ep_* instance, those that hooks/cts_clock_pins.tcl released included
set count 0
foreach inst [$block getInsts] {
  if {[string match "ep_*" [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 1
    incr count
  }
}
puts "ep_cfgreg8: dont_touch on $count ep_* instances after CTS"
