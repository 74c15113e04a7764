# cal_fsm timing constraints

# Count port delays from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

# CAL_CLK at its fastest
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive ports with kit buffers, load outputs with the analog blocks' buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Supply and temperature spread beyond the Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator samples from StrongARM latches on the same clock
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 [get_ports {above below}]
set_input_delay {*}$outside -min 0.3 [get_ports {above below}]

# Outputs into kit buffers of the analog blocks
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# pd and rst_n reach only asynchronous set and clear pins. Keep a bound on
# their delay but drop the removal check, because every flop that they
# release holds its value until pd_sync falls two clock edges later.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
