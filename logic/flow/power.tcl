# Power of the routed cal_search at one corner, during the search and after done

source [file join [file dirname [info script]] routed.tcl]

# search_activity and cmp_activity, from benches/logic_power.py
source $::env(ACTIVITY_TCL)

# register bit of a flop, from the name that the flow's synthesis gives it (count[3]$_DFF_PN0_)
proc register_bit { instance } {
  set name [string map {\\ ""} [get_full_name $instance]]
  if { ![regexp {^([A-Za-z_][A-Za-z0-9_]*)(\[([0-9]+)\])?\$} $name -> base - index] } {
    puts stderr "power.tcl: no register name in flop $name"
    exit 1
  }
  return [list $base $index]
}

proc q_pins { instance } {
  set pins {}
  foreach pin [get_pins -of_objects $instance] {
    if { [get_property $pin direction] == "output" } {
      lappend pins $pin
    }
  }
  return $pins
}

proc report_state { name } {
  report_power -digits 4
  report_power -format json -digits 6 > $::env(OUT_DIR)/$name.json
}

# during the search: search_activity on the flops, cmp_activity on cmp, the other inputs static
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports cmp] -activity $cmp_activity
set flops 0
foreach instance [all_registers -cells] {
  lassign [register_bit $instance] base index
  if { ![dict exists $search_activity $base] } {
    puts stderr "power.tcl: register $base has no activity for the search"
    exit 1
  }
  if { $index eq "" } {
    set index 0
  }
  set activity [lindex [dict get $search_activity $base] $index]
  if { $activity eq "" } {
    puts stderr "power.tcl: register $base has no activity for bit $index"
    exit 1
  }
  foreach pin [q_pins $instance] {
    set_power_activity -pins $pin -activity $activity
  }
  incr flops
}
puts "flops = $flops"
puts "search:"
report_state search

# after done: every data net static, while the clock tree and the flops' clock pins run
set_power_activity -global -activity 0
puts "done:"
report_state done
