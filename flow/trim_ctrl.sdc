current_design trim_ctrl

# CLOCK
# The tester loads the register at 10 MHz. Timing it at 100 MHz leaves a tenfold margin
# and keeps the slack a real figure.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# The tester and the trim DAC take a fifth of the period at every port (2 ns). The early bound
# of zero lets data change right at the clock edge, so hold is judged against the full latency
# of the clock tree.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
