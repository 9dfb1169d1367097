# Routed power of rx_digital at the typical corner, run by benches/flow.py
read_liberty $::env(POWER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RX_DIGITAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# The generated clock's period is only set once timing has been updated, and
# read_vcd checks the simulated clock periods against it
sta::worst_slack_cmd max
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)

# annotation
with_output_to_variable annotation { report_activity_annotation }
set annotated 0
set unannotated -1
foreach line [split $annotation \n] {
    if {[regexp {^vcd\s+(\d+)$} [string trim $line] -> count]} {
        set annotated $count
    } elseif {[regexp {^unannotated\s+(\d+)$} [string trim $line] -> count]} {
        set unannotated $count
    }
}

# The antenna diodes are left out of 6_final.v, so the simulation never sees
# them. Their pins take the activity of the net they sit on.
set diode_pins 0
foreach pin [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__diode_*" *]] {
    if {[lindex [get_property $pin activity] 2] ne "vcd"} {
        incr diode_pins
    }
}

# lane words, in toggles per ck250 cycle
set toggles 0.0
set ports [get_ports {data[*] edges[*]}]
foreach port $ports {
    set toggles [expr {$toggles + [lindex [get_property $port activity] 0] / 250e6}]
}

proc frequency_mhz {pin} {
    return [format %.2f [expr {[lindex [get_property $pin activity] 0] / 2e6}]]
}

set report $::env(REPORT)
set out [open $report w]
puts $out "corner typical"
puts $out "liberty [file tail $::env(POWER_LIB)]"
puts $out "activity [file tail $::env(ACTIVITY_VCD)]"
puts $out "activity_window_ns $::env(ACTIVITY_WINDOW_NS)"
puts $out "annotated_pins $annotated"
puts $out "unannotated_pins [expr {$unannotated < 0 ? -1 : $unannotated - $diode_pins}]"
puts $out "antenna_diode_pins $diode_pins"
puts $out "ck250_mhz [frequency_mhz [get_ports ck250]]"
puts $out "ck125_mhz [frequency_mhz [get_pins word_clock_root/X]]"
puts $out "clk_cfg_mhz [frequency_mhz [get_ports clk_cfg]]"
puts $out "word_toggles_per_cycle [format %.3f [expr {$toggles / [llength $ports]}]]"
close $out

report_power -digits 4 >> $report
