# Routed slack at one Liberty corner with a 5% derate
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# Parasitics of the routed nets from the flow's own OpenRCX extraction
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_checks -path_delay min_max -format full_clock_expanded -digits 3

# Slack in ns, and no figure when a check has no path at all
proc slack_ns {min_max} {
  set slack [expr {[sta::worst_slack_cmd $min_max] * 1e9}]
  if {abs($slack) > 1e6} {
    error "no $min_max path was timed"
  }
  return $slack
}

set setup [slack_ns max]
set hold [slack_ns min]
puts [format "setup_%s_ns = %.4f" $corner $setup]
puts [format "hold_%s_ns = %.4f" $corner $hold]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
