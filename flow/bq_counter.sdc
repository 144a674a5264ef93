current_design bq_counter

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
# start, osc, sclk and rst_n have no timing relation to clk, and each goes straight into a
# two-flop synchroniser. The 6 ns input delay holds the path to that first flop to about 4 ns,
# so the flop is placed near its pin, and the 0.5 ns minimum keeps a hold check on it.
set async_inputs [get_ports {rst_n start osc sclk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 6.0 $async_inputs
set_input_delay -clock clk -min 0.5 $async_inputs

# sdo, done and timeout go to the tester, which reads them on its own clock.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
