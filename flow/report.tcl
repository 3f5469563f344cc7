set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    fail "$name could not be read ($value)"
  }
  puts [format "%s = %.3f" $name $value]
}

if {[catch {
  read_db $results/6_final.odb
  read_liberty $::env(FLOW_LIB)
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef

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
# OpenSTA infers no gating check where the gated clock leaves by a port, so the
# window register is timed against the gate's clock pin here. The window must
# change after CLK rises at the gate and settle before CLK falls there.
set window [get_pins -of_objects [get_cells window*] -filter "direction == output"]
set gate_pins [get_pins -of_objects [get_nets -of_objects $window] -filter "direction == input"]
if {[llength $window] != 1 || [llength $gate_pins] != 1} {
  fail "the window register does not drive the CLKC gate alone"
}
set enable [lindex $gate_pins 0]
set clock_pin ""
foreach pin [get_pins -of_objects [get_cells -of_objects $enable] -filter "direction == input"] {
  if {$pin ne $enable && [sta::is_clock $pin]} { set clock_pin $pin }
}
if {$clock_pin eq ""} { fail "the CLKC gate has no clock input" }

set period [get_property [get_clocks clk] period]
set enable_early [expr {min([get_property $enable arrival_min_rise], [get_property $enable arrival_min_fall])}]
set enable_late [expr {max([get_property $enable arrival_max_rise], [get_property $enable arrival_max_fall])}]
set gate_hold [expr {$enable_early - [get_property $clock_pin arrival_max_rise]}]
set gate_setup [expr {[get_property $clock_pin arrival_min_fall] - $enable_late}]
if {$gate_setup < 0 || $gate_setup > $period} { fail "the CLKC gate's clock fall is not in the cycle" }
puts [format "clkc gate %s: hold %.3f ns, setup %.3f ns" [get_full_name $enable] $gate_hold $gate_setup]

figure setup_slack_${corner}_ns [expr {min($setup, $gate_setup)}]
figure hold_slack_${corner}_ns [expr {min($hold, $gate_hold)}]
