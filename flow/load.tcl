proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# routed block with its extracted parasitics
proc load_routed {} {
  set results $::env(FLOW_RESULTS)
  read_db $results/6_final.odb
  read_liberty $::env(FLOW_LIB)
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
}
