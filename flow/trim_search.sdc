# Trim search at the fast symbol clock, with a 5% derate on every delay
current_design trim_search

set period [expr {1000.0 / 60.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
# dout comes from the comparator's latch 1 to 8 ns after the edge that decides it; the other inputs come
# from registers on the same clock, and the code settles the ladder over several symbols.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_input_delay -clock clk -max 8.0 [get_ports dout]
set_input_delay -clock clk -min 1.0 [get_ports dout]
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports {rst_n start sleep slow}]
set_input_delay -clock clk -min 0.3 [get_ports {rst_n start sleep slow}]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
