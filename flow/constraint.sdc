# Tester logic constraints

# Define the clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# Set drivers and loads
set data_inputs [get_ports {start rst_n}]
set async_inputs [get_ports {sense_out rail_low source_high}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $data_inputs $async_inputs]
set_load 0.01 [all_outputs]

# Derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget ports from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The comparators and the rail-sag detector switch at any time, and each enters a two-flop
# synchroniser. Bound each pin to its first stage by 5 ns, apart from the tree, and drop
# the hold check, which a free-running input can't meet.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
