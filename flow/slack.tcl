# Sequencer slack at one corner

set corner $::env(CORNER_LIB)
set results $::env(FLOW_RESULTS)

read_liberty $corner
read_verilog $results/6_final.v
link_design sequencer
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -format full_clock_expanded
exit
