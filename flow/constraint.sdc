# wc_seq: 50 MHz, ports at a fifth of the period, 5 % derate
current_design wc_seq

# clock
create_clock -name clk -period 20 [get_ports clk]

# ports: start and out are asynchronous (two-flop synchronisers), timed here as clocked inputs
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay 4 -clock clk $inputs
set_output_delay 4 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
