current_design sar_ctrl

# bit clock, 2.2 MHz
create_clock -name clk -period 454.5 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# cmp settles in the evaluation phase; outputs feed standard-cell buffers in the core
set_input_delay 90.0 -clock clk [get_ports cmp]
set_input_delay 90.0 -clock clk [get_ports rst_n]
set_input_delay 90.0 -clock clk [get_ports cal_req]
set_output_delay 90.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [all_inputs]
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
