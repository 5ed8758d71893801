current_design stim_ctrl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORT ELECTRICALS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]  ;# level shifter input and its wire

# INPUTS
set_input_delay 0 -clock clk $inputs

# code, sample, phase, enable, stim, ret and the compliance flags enter
# two-flop synchronisers and have no phase relation to clk. Their paths keep a
# 10 ns bound, which holds the wire to the first stage short, and get no hold
# check.
set async_inputs [get_ports {code[*] sample phase enable stim[*] ret[*] comp_snk comp_src}]
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The release of rst_n or supply_ok is not timed. Both reach only the reset
# synchroniser, whose first edge after the release changes its first stage
# alone, so a release that reaches its two flops on neighbouring edges leaves
# one state.
set_false_path -from [get_ports {rst_n supply_ok}]

# OUTPUTS
set output_delay_max 20
set_output_delay -clock clk -max $output_delay_max [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# busy_in drops dis through gates alone, so that the RL switches open as soon
# as another driver's phase starts, with no clock between. The path gets the
# 10 ns bound of the other asynchronous inputs and no hold check. A max delay
# to an output port counts its output delay, so that delay is added back.
set_max_delay [expr {10 + $output_delay_max}] -from [get_ports busy_in] -to [get_ports dis]
set_false_path -hold -from [get_ports busy_in]
