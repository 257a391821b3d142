# Power of the trim search over one VCD window at one Liberty corner
set corner $::env(POWER_CORNER)
define_corners $corner
read_liberty -corner $corner $::env(POWER_LIBERTY)

# design, routed or a plain netlist
set design $::env(POWER_DESIGN)
if {[file extension $design] eq ".odb"} {
    read_db $design
} else {
    read_verilog $design
    link_design $::env(POWER_TOP)
}
if {$::env(POWER_SPEF) ne ""} {
    read_spef $::env(POWER_SPEF)
}

# constraints
# OpenSTA gives every pin of a clock's network the clock's own activity, whatever a VCD says, so a clock
# stopped in the VCD would still be counted as running. The clock is therefore virtual here, and the VCD
# sets the activity of every pin, the clock tree's too.
create_clock -name clk -period $::env(POWER_PERIOD_NS)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# activity
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
set annotated 0
set unannotated 0
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] eq "internal"} {
        continue
    }
    if {[lindex [get_property $pin activity] 2] eq "vcd"} {
        incr annotated
    } else {
        incr unannotated
    }
}
puts "annotated_pins = $annotated"
puts "unannotated_pins = $unannotated"

report_power -corner $corner -digits 4
