# one library corner a session, on the routed design and its extracted parasitics
read_liberty $::env(LIB)
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_power

# the fanout count crashes unless a check report has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators

# an endpoint left untimed must fail the run, not read as slack
if { ![check_setup -verbose] } {
  error "check_setup found untimed or unclocked logic"
}
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if { abs($setup) > 1e-3 || abs($hold) > 1e-3 } {
  error "no timed path at this corner"
}

set report [open $::env(REPORT) w]
puts $report "setup_slack_ns [expr {$setup * 1e9}]"
puts $report "hold_slack_ns [expr {$hold * 1e9}]"
puts $report "setup_violations [sta::endpoint_violation_count max]"
puts $report "hold_violations [sta::endpoint_violation_count min]"
puts $report "slew_violations [sta::max_slew_violation_count]"
puts $report "cap_violations [sta::max_capacitance_violation_count]"
puts $report "fanout_violations [sta::max_fanout_violation_count]"
puts $report "leakage_nw [expr {[lindex [sta::design_power [sta::cmd_scene]] 2] * 1e9}]"
close $report
