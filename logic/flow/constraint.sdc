# clocks
# REF_CLK keeps running while the macro is off, so its clock is created on the output of the
# gate that stops it. The tree then starts after the gate, and the port drives that gate alone.
set ref_clk_root [get_pins -of_objects [get_nets ref_clk_run] -filter "direction == output"]
create_clock -name ref_clk -period 10.0 $ref_clk_root

# The counter clock is timed at 2.5 ns, where the count saturates, but at 4.0 ns at the slow
# Liberty corner (ss, 1.60 V), where the VCO reaches 907 MHz at most (code 15, VCTRL 1.4 V, in
# the model's records at ss, 1.62 V, -40 C), 227 MHz after the divider. The flow loads both
# corners at once and takes 4.0 ns, as setup binds at the slow corner.
if {[info exists ::timed_corner] && $::timed_corner eq "fast"} {
    set ckcnt_period 2.5
} else {
    set ckcnt_period 4.0
}
create_clock -name ckcnt -period $ckcnt_period [get_ports ckcnt]

# the two domains meet only in two-flop synchronisers and the counter clear
set_clock_groups -asynchronous -name reference_counter -group ref_clk -group ckcnt

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
# the inputs hold still during a count, and the tester reads the outputs while valid is high,
# so the ports carry no delays
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
