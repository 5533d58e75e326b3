# SESSION
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# PATHS
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
check_setup -verbose

# SLACK
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
