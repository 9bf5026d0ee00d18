# ---------------------------------------------------------------------------
# constraint.sdc : 50 MHz clock, ports and derates of the search logic
# ---------------------------------------------------------------------------
current_design ennlux_sar

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# comp comes from the comparator's latch, load and code_in from static pins
set synchronous [get_ports {comp load code_in[*]}]
set_input_delay  {*}$outside -max 4.0 $synchronous
set_input_delay  {*}$outside -min 0.0 $synchronous
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous and meets only the synchroniser's clear
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
# the synchroniser resolves release, so no hold check from rst_n
set_false_path -hold -from [get_ports rst_n]
