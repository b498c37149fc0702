current_design bazlc_ctrl

set clk_period 10.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# ports
set data_inputs [all_inputs -no_clocks]
set_input_delay -max $io_budget -clock clk $data_inputs
# inputs may change right at the clock edge, so hold is checked with no input delay
set_input_delay -min 0.0 -clock clk $data_inputs
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
