# Slack of the routed trim search at each corner, with the derate, and its antenna violations
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TRIM_SEARCH_SDC)

foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "setup_%s_ns = %.4f" $corner $setup]
    puts [format "hold_%s_ns = %.4f" $corner $hold]
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

set antennas [check_antennas -report_file $::env(REPORTS_DIR)/antenna.rpt]
puts "antenna_violations = $antennas"
