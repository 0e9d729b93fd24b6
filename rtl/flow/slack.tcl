# Slack of the routed pt_seq at one corner, with the flow's extracted parasitics

set timing_corner $::env(SLACK_CORNER)
read_liberty $::env(SLACK_LIB)
read_verilog $::env(SLACK_NETLIST)
link_design pt_seq
read_spef $::env(SLACK_SPEF)
read_sdc $::env(SLACK_SDC)
set_cmd_units -time ns -capacitance pF

# The virtual sense clocks stay ideal
set_propagated_clock [get_clocks {clk code_open mask_open}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "slack: corner $timing_corner"
report_parasitic_annotation -report_unannotated

puts "slack: check_setup begin"
check_setup -verbose
puts "slack: check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "slack: max_slew_violations [sta::max_slew_violation_count]"
puts "slack: max_capacitance_violations [sta::max_capacitance_violation_count]"

# Paths for the reader
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} > $::env(SLACK_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} >> $::env(SLACK_REPORT)
report_check_types -max_slew -max_capacitance -violators >> $::env(SLACK_REPORT)
puts "slack: done"
