# Timing of the routed cal_search at one corner

source [file join [file dirname [info script]] routed.tcl]
if { ![check_setup -verbose] } {
  puts stderr "timing.tcl: the constraints leave paths unclocked or unconstrained"
  exit 1
}

# The stock platform has no derate hook, so the derate is set here on cells and nets alike.
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts stderr "timing.tcl: no constrained path"
    exit 1
  }
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
