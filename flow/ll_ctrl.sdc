current_design ll_ctrl

set clk_period 4.0
set strobe_period 20.0

# clocks
# strobe is timed at 20 ns, not at the tester's 16.4 us or slower: at that period every setup
# check would pass by microseconds and prove nothing, while at 20 ns the paths that only test
# mode uses (the raw count shift, sdo) must still be sound single-cycle paths
# both clocks are defined where they join, at the output of the and gate after the gates that hold
# each of them high; defined at the ports, clk was lost beyond its holding gate, whose enable comes
# from flip-flops that the gate clocks, and the routed design was timed on strobe alone. The ports
# lie one or gate and one and gate before that point
create_clock -name clk -period $clk_period [get_pins clock_join/X]
create_clock -name strobe -period $strobe_period -add [get_pins clock_join/X]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# test_mode is static, so only one of the two clocks ever runs
set_false_path -from [get_clocks clk] -to [get_clocks strobe]
set_false_path -from [get_clocks strobe] -to [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# start comes from the system on clk, or from the tester on strobe in test mode, and test_sel
# from the tester; the controller has no reset synchroniser, so rst_n is released on the same
# edges and its recovery and removal are timed from them in test mode. In normal mode no clk edge
# reaches a flip-flop while the controller is idle, as it is in reset, so rst_n's release is not
# timed against clk; start must then be low until a clk edge after rst_n has risen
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

# the first code and the difference are written two sequence clocks after the encoder's last
# step, and the exponent, the octave count and the first code have stood still for longer
set_multicycle_path -setup 2 -to [get_cells code0*]
set_multicycle_path -hold 1 -to [get_cells code0*]

set_false_path -from [get_ports rst_n] -to [get_clocks clk]

# the squarer takes a step every second clk of its gate
set squarer [get_cells {log2.x* log2.partial* log2.bits* log2.step* log2.multiplier*}]
set_multicycle_path -setup 2 -from $squarer -to $squarer
set_multicycle_path -hold 1 -from $squarer -to $squarer

# the next release's tap is weighed from the middle of a recharge, 128 clk after the discharge
# count last changed, and the line measurement's result stands for eight clk between trials
set_multicycle_path -setup 2 -from [get_cells {discharges* period_taps*}] -to [get_cells tap_select*]
set_multicycle_path -hold 1 -from [get_cells {discharges* period_taps*}] -to [get_cells tap_select*]

# test_mode is a static level that changes only while rst_n is low
set_false_path -from [get_ports test_mode]

# trip_hi and trip_lo come from the core's detectors, asynchronous to both clocks; their window
# enters through a two-flip-flop synchroniser, and trip_lo alone through a flip-flop of the
# sequence, which reads it on every strobe in test mode and otherwise once, two clk after the
# synchronised window has closed
set_false_path -from [get_ports {trip_hi trip_lo}]

# delay line
# every path through the line into the line sampler is asynchronous by design: the line spans
# more than a clk period at the slow corner, the sampler may go metastable, and its bit is read
# a clk later
set line_cells [get_cells release_line.stage*]
set line_outputs [get_pins -of_objects $line_cells -filter "direction == output"]
set_false_path -through $line_outputs -to [get_cells line_sample*]

# the repair steps must neither resize, buffer nor remove the line, whose delay is measured
set_dont_touch $line_cells
set_dont_touch [get_nets -of_objects $line_outputs]
