create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {f[*]}]
set_load 0.020 [get_ports {cb[*]}]
set_load 0.050 [get_ports loop_en]
set_load 0.010 [get_ports {cal_done cal_error}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets, counted from the mean clock arrival at the registers. f settles within 4 ns of
# the rising edge (a slow sampler decision at ss, the xnor and the wire) and holds for 0.2 ns
# (the previous-sample flop's fastest clock to output). the outputs must settle within 9 ns,
# because loop_en gates the quantizer's retiming on the falling edge at 10 ns.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports {f[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {f[*]}]
set_output_delay {*}$outside -max 11.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is released at any time and synchronised inside, so its release keeps only a bound.
# the search registers wait two clocks for sync, and half a clock is kept as the bound.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
