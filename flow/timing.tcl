# one Liberty corner on the routed netlist and its extracted parasitics

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design kaoda_digital
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# 5% on every cell and wire, late paths slower and early paths faster
set_timing_derate -cell_delay -late 1.05
set_timing_derate -net_delay -late 1.05
set_timing_derate -cell_delay -early 0.95
set_timing_derate -net_delay -early 0.95

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
