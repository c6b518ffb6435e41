# trim_sar at 40 MHz, read at every step of the flow
source /opt/signoff/sdc.tcl

set period 25.0

# Clocks
create_clock -name clk -period $period [get_ports CLK]

# HIT is the discriminator's output and comes at any time. It clocks the hit flag, whose output and HIT itself
# enter the CLK domain through two-flop synchronisers, and the flag's clear comes from the CLK domain. Paths
# between the two clocks keep one CLK period as a bound and need no hold check.
create_clock -name hit -period $period [get_ports HIT]
set_max_delay $period -ignore_clock_latency -from [get_clocks hit] -to [get_clocks clk]
set_max_delay $period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks hit]
set_false_path -hold -from [get_clocks hit] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks hit]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# TRIM_START has a synchroniser but also reaches the clock gate's enable, so it keeps a budget in the CLK domain
# like the other inputs.
set inputs [get_ports {RST_N TRIM_START TRIM_VOTES CFG_LOAD CFG_CODE[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
