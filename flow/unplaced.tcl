# Unplaced timing of the synthesised rx_digital at the slow and fast corners,
# run by flow/unplaced.sh. One line per timed endpoint with its worst path.
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs [dict create slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib]

define_corners {*}[dict keys $libs]
dict for {corner lib} $libs {
    read_liberty -corner $corner $lib_dir/$lib
}
read_db $::env(SYNTH_ODB)
read_sdc $::env(RX_DIGITAL_SDC)
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
set_dont_use {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*}

# The flow's timing-driven placement removes the buffers that ABC put in, so
# they go here too. Without placement plain repair_design has no wires to size
# against and leaves the reset nets on one flop, so the fanout is buffered by
# gain.
remove_buffers
repair_design -pre_placement

set out [open $::env(REPORT) w]
puts $out "cells [llength [get_cells *]]"
set count 0
dict for {corner lib} $libs {
    puts $out "corner $corner $lib"
    foreach delay {max min} {
        set ends [find_timing_paths -path_delay $delay -scenes $corner \
            -group_path_count 100000 -endpoint_path_count 1]
        foreach end $ends {
            set start [get_full_name [[[$end path] start_path] pin]]
            puts $out [format "path %s %s %s %s %.3f %s %s" $corner $delay [string map {" " _} [$end check_role]] \
                [get_name [$end target_clk]] [expr {[$end slack] * 1e9}] $start [get_full_name [$end pin]]]
            incr count
        }
    }
}
puts $out "paths $count"
close $out
