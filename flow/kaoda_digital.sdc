# kaoda_digital runs on the rising edge of p2

current_design kaoda_digital

set clk_period 976.5625
create_clock -name p2 -period $clk_period [get_ports clk]

# y changes only after p2 falls and settles a few ns into p1
set_input_delay -max [expr {0.6 * $clk_period}] -clock p2 [get_ports y]
set_input_delay -min [expr {0.4 * $clk_period}] -clock p2 [get_ports y]

set other_inputs [get_ports {ready test_ext tdata_ext cal_start}]
set_input_delay -max [expr {0.5 * $clk_period}] -clock p2 $other_inputs
set_input_delay -min 0 -clock p2 $other_inputs

# rst_n reaches only the two flops of the reset synchronizer, whose release is
# timed from there, so its own path is left untimed
set_false_path -from [get_ports rst_n]

# test and tdata must have settled before p1 rises, half a period after p2 does
set_output_delay -max [expr {0.5 * $clk_period}] -clock p2 [all_outputs]
set_output_delay -min 0 -clock p2 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
