# One corner for each session, so that clock latencies are not mixed
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "worst_setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
