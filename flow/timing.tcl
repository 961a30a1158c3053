# One corner's slack on the routed database, run by openroad with the corner's Liberty alone
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -fields {slew cap net fanout} > $::env(FLOW_PATHS)
report_checks -path_delay min -format full_clock_expanded -fields {slew cap net fanout} >> $::env(FLOW_PATHS)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_PATHS)

puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
