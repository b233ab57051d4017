set corner $::env(BIST_CORNER)
set out $::env(BIST_OUT)

read_liberty $::env(BIST_LIBERTY)
read_db $::env(BIST_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BIST_RCX_RULES)
adjust_rc -cc_factor $::env(BIST_CAP_SCALE) -gndc_factor $::env(BIST_CAP_SCALE)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# constraints; set_load after the parasitics is timed wrongly until they are read again
set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)
read_spef $out/$corner.spef
if {![check_setup -verbose]} {
  error "check_setup is not clean at the $corner corner"
}

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} > $out/$corner.paths.rpt

# derate as the session holds it, over every cell and net
write_sdc -no_timestamp $out/$corner.sdc
set sdc [open $out/$corner.sdc]
set text [read $sdc]
close $sdc
if {![regexp -line {^set_timing_derate -early ([0-9.]+)$} $text -> early]
    || ![regexp -line {^set_timing_derate -late ([0-9.]+)$} $text -> late]} {
  error "no early and late derate over every cell and net"
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e3} {
    error "no constrained path at the $corner corner"
  }
}

puts "setup_slack_${corner}_ns = [format %.3f $setup]"
puts "hold_slack_${corner}_ns = [format %.3f $hold]"
puts "derate_pct = [format %.2f [expr {100.0 * min($late - 1.0, 1.0 - $early)}]]"
puts "clock_period_ns = [format %.3f [get_property [get_clocks clk] period]]"

# size of the routed block, filler left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "die_width_um = [format %.2f [expr {double([$die dx]) / $micron}]]"
puts "die_height_um = [format %.2f [expr {double([$die dy]) / $micron}]]"
