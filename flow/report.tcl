source [file join [file dirname [info script]] load.tcl]

set corner $::env(FLOW_CORNER)

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    fail "$name could not be read ($value)"
  }
  puts [format "%s = %.3f" $name $value]
}

if {[catch {
  load_routed

  sta::redirect_file_begin $::env(FLOW_REPORT)
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  sta::redirect_file_end

  set setup [worst_slack -max]
  set hold [worst_slack -min]
} message]} {
  fail "timing at the $corner corner: $message"
}

# comparator clock gate
# The kit's gate carries its own setup and hold checks on GATE, which the
# worst slacks above include, so a missing gate is a failure here.
set enable [get_pins -quiet comparator_gate/GATE]
if {[llength $enable] != 1} { fail "no comparator clock gate" }
set gate_setup [get_property $enable slack_max]
set gate_hold [get_property $enable slack_min]
foreach slack [list $gate_setup $gate_hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    fail "the comparator clock gate's enable is not timed ($slack)"
  }
}
puts [format "comparator clock gate enable: setup %.3f ns, hold %.3f ns" $gate_setup $gate_hold]

figure setup_slack_${corner}_ns $setup
figure hold_slack_${corner}_ns $hold
