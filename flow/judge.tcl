# CORNER ALONE
# One Liberty file at a time, so that no corner's clock latency mixes with another's.
read_db $::env(JUDGE_ODB)
read_liberty $::env(JUDGE_LIB)
read_sdc $::env(JUDGE_SDC)
read_spef $::env(JUDGE_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RESULTS
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "judge setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "judge hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "judge clocks [llength [all_clocks]]"
report_power
