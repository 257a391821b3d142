# Slack of the routed trim search at each Liberty corner, with the derate, and its antenna violations
set results $::env(RESULTS_DIR)

# corners named after their Liberty
set slow_corners {}
set fast_corners {}
foreach {group files} [list slow $::env(TIMING_SLOW_LIB_FILES) fast $::env(TIMING_FAST_LIB_FILES)] {
    foreach file $files {
        regsub {^sky130_fd_sc_hd__} [file rootname [file tail $file]] {} corner
        lappend ${group}_corners $corner
        set liberty($corner) $file
    }
}
define_corners {*}$slow_corners {*}$fast_corners
foreach corner [concat $slow_corners $fast_corners] {
    read_liberty -corner $corner $liberty($corner)
}

read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TRIM_SEARCH_SDC)

foreach corner [concat $slow_corners $fast_corners] {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "setup_%s_ns = %.4f" $corner $setup]
    puts [format "hold_%s_ns = %.4f" $corner $hold]
}

# paths from dout, whose input delays come from the comparator
foreach corner $slow_corners {
    set path [find_timing_paths -from [get_ports dout] -path_delay max -corner $corner]
    puts [format "setup_dout_%s_ns = %.4f" $corner [get_property $path slack]]
}
foreach corner $fast_corners {
    set path [find_timing_paths -from [get_ports dout] -path_delay min -corner $corner]
    puts [format "hold_dout_%s_ns = %.4f" $corner [get_property $path slack]]
}

foreach corner $slow_corners {
    report_checks -path_delay max -corner $corner -format full_clock_expanded
}
foreach corner $fast_corners {
    report_checks -path_delay min -corner $corner -format full_clock_expanded
    report_checks -from [get_ports dout] -path_delay min -corner $corner -format full_clock_expanded
}

set antennas [check_antennas -report_file $::env(REPORTS_DIR)/antenna.rpt]
puts "antenna_violations = $antennas"
