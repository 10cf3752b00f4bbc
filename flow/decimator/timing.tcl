# one liberty corner alone, on the routed decimator
read_db $::env(DECIMATOR_ODB)
read_liberty $::env(DECIMATOR_LIBERTY)
read_sdc $::env(DECIMATOR_SDC)
read_spef $::env(DECIMATOR_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
