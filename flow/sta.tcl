# one corner at a time
read_liberty $::env(RB_LIB)
read_db $::env(RB_ODB)
set ::clock_tree_built 1
read_sdc $::env(RB_SDC)
read_spef $::env(RB_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths to the log
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "rb_setup [worst_slack -max]"
puts "rb_hold [worst_slack -min]"
