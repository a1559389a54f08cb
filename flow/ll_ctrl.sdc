current_design ll_ctrl

set clk_period 4.0
set strobe_period 20.0

# clocks
# strobe is timed at 20 ns, not at the tester's 16.4 us or slower: at that period every setup
# check would pass by microseconds and prove nothing, while at 20 ns the paths that only test
# mode uses (the raw count shift, sdo) must still be sound single-cycle paths
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name strobe -period $strobe_period [get_ports strobe]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# both clocks pass the multiplexer (test_mode ? strobe : clk) to every register, and no clock
# is generated at its output, which the tree builder would refuse; test_mode is static, so
# only one of the two ever runs
set_clock_groups -physically_exclusive -group clk -group strobe

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# start comes from the system on clk, or from the tester on strobe in test mode, and test_sel
# from the tester; the controller has no reset synchroniser, so rst_n is released on the same
# edges and its recovery and removal are timed from them
set synchronous_inputs [get_ports {start test_sel rst_n}]
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $synchronous_inputs
set_input_delay -clock clk -min 0.0 $synchronous_inputs
set_input_delay -clock strobe -max [expr {0.25 * $strobe_period}] -add_delay $synchronous_inputs
set_input_delay -clock strobe -min 0.0 -add_delay $synchronous_inputs

set results [get_ports {busy done code[*] overflow sdo}]
set_output_delay -clock clk -max [expr {0.25 * $clk_period}] $results
set_output_delay -clock clk -min 0.0 $results
set_output_delay -clock strobe -max [expr {0.25 * $strobe_period}] -add_delay $results
set_output_delay -clock strobe -min 0.0 -add_delay $results

# pchg_n and sel drive the analog core, and trip_raw the tester's time measurement; none of
# them has a clocked receiver, so they get no output delay

# test_mode is a static level that changes only while rst_n is low
set_false_path -from [get_ports test_mode]

# trip_hi and trip_lo come from the core's detectors, asynchronous to both clocks, and enter
# the controller through two-flip-flop synchronisers
set_false_path -from [get_ports {trip_hi trip_lo}]

# delay line
# every path through the line into the tap samplers is asynchronous by design: the line spans
# more than a clk period at the slow corner, a sampler may go metastable, and its bit is read
# a clk later
set line_cells [get_cells release_line.stage*]
set line_outputs [get_pins -of_objects $line_cells -filter "direction == output"]
set_false_path -through $line_outputs -to [get_cells tap_sample*]

# the repair steps must neither resize, buffer nor remove the line, whose delay is measured
set_dont_touch $line_cells
set_dont_touch [get_nets -of_objects $line_outputs]
