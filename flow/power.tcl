source [file join [file dirname [info script]] load.tcl]

if {[catch {
  load_routed

  # power-down with CLK running
  # Both clock gates are shut, so no clock passes them, and every input and
  # every net behind the gates rests. Only the clock tree ahead of the gates,
  # the gates themselves and the synchroniser switch, and every cell leaks.
  set gates [get_cells -quiet {clock_gate comparator_gate}]
  if {[llength $gates] != 2} { fail "the clock gates are not in the routed block" }
  set_disable_timing -from CLK -to GCLK $gates
  set_case_analysis 1 [get_ports PD]
  set_power_activity -global -density 0
  set_power_activity -input -density 0

  sta::redirect_file_begin $::env(FLOW_REPORT)
  report_power -digits 6
  sta::redirect_file_end

  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
} message]} {
  fail "power: $message"
}

if {![string is double -strict $total] || $total <= 0 || $total > 1} {
  fail "power-down power could not be read ($total)"
}
puts [format "pd_logic_power_uw = %.4f" [expr {1e6 * $total}]]
puts [format "pd_logic_current_ua = %.4f" [expr {1e6 * $total / $::env(FLOW_VDD)}]]
