source /opt/signoff/sdc.tcl

current_design logpv_sequencer

# 50 MHz, five times the nominal clock
set period 20.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [list [get_ports rst_n] [get_ports run] [get_ports fast]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.02 [all_outputs]

# rst_n, run and fast are synchronised inside, and get the same budget as a synchronous input as a bound
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
