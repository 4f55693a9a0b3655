read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design kl_phases
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_RESULTS)/6_final.sdc

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORT
puts "timed_endpoints = [llength [get_pins -hierarchical */D]]"
report_checks -path_delay min_max -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
