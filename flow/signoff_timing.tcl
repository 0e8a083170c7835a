# Sign-off timing and power of the routed trim search, one library per run
read_db $::env(TRIM_ODB)
read_liberty $::env(TRIM_LIB)
read_sdc $::env(TRIM_SDC)
read_spef $::env(TRIM_SPEF)
set_propagated_clock [all_clocks]

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

if { $::env(TRIM_MODE) == "timing" } {
  puts "library [file tail $::env(TRIM_LIB)]"
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4

  # signal nets with two or more terminals and no wire
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if { [lsearch {POWER GROUND} [$net getSigType]] >= 0 } {
      continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if { $terminals >= 2 && [$net getWire] == "NULL" } {
      incr unrouted
    }
  }
  puts "unrouted nets $unrouted"

  report_checks -path_delay max -digits 3
  report_checks -path_delay min -digits 3
  exit
}

# searching: clock running, every net toggling at the given rate per clock
set_power_activity -global -activity $::env(TRIM_ACTIVITY) -duty 0.5
set_power_activity -input -activity $::env(TRIM_ACTIVITY) -duty 0.5
puts "power searching"
report_power -digits 8

# done: data still, and everything behind the clock gate listed, since OpenSTA keeps the
# gated clock toggling; the reader keeps only the leakage of those instances
set_power_activity -global -activity 0 -duty 0
set_power_activity -input -activity 0 -duty 0
set gated {}
set nets [get_nets -of_objects [get_pins {gate/GCLK wake_gate/GCLK}]]
while { [llength $nets] > 0 } {
  set next {}
  foreach net $nets {
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
      set inst [get_cells -of_objects $pin]
      lappend gated [get_full_name $inst]
      if { ![regexp {clkbuf|clkinv|buf_|inv_} [get_property $inst ref_name]] } {
        continue
      }
      foreach out [get_pins -quiet -of_objects $inst -filter "direction == output"] {
        set net [get_nets -quiet -of_objects $out]
        if { $net != "" } {
          lappend next $net
        }
      }
    }
  }
  set nets $next
}
foreach name [lsort -unique $gated] {
  puts "gated $name"
}
puts "power done"
report_power -instances [get_cells *] -digits 8
