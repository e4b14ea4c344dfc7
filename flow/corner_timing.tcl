# -----------------------------------------------------------------------------
# corner_timing.tcl  Worst slacks of the routed sequencer at one corner
# -----------------------------------------------------------------------------

# design
# One corner's Liberty a session, so no clock latency mixes two corners.
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# checks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
# A slack beyond a whole period means no path was timed.
set period [get_property [get_clocks clk] period]
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { $setup > $period || $hold > $period } {
    error "no constrained path: setup slack $setup, hold slack $hold"
}
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
