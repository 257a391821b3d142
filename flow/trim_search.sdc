# Trim search at the fast symbol clock, with a 5% derate on every delay
current_design trim_search

set period [expr {1000.0 / 60.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
# clk is the comparator's clk_logic, the symbol clock through its gate, 0.14 to 0.26 ns late. In fast_ber
# on commit 1706d50, rerun with clk_logic saved, dout changed 0.58 ns after clk_logic at the earliest (ff,
# 1.98 V, -20 C) and 1.54 ns at the latest (the trim at ff, where dout dropped and came back near the null);
# fast_ber prints those of its symbols as dout_delay_min_ns and dout_delay_max_ns. The minimum keeps a
# quarter of the earliest as margin, and the maximum doubles the latest. The other inputs come from
# registers on clk, which may change them as clk_logic rises.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_input_delay -clock clk -max 3.1 [get_ports dout]
set_input_delay -clock clk -min 0.43 [get_ports dout]
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports {rst_n start sleep slow dump}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start sleep slow dump}]

# outputs, whose code settles the ladder over several symbols
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
