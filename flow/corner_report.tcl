# Routed timing of rx_digital at one corner, run by flow/run.sh
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RX_DIGITAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Cells and their area leave out fill, tap and decap cells. The utilisation
# counts everything but fill, as the placer does.
set block [ord::get_db_block]
set um2 [expr {double([[ord::get_db_tech] getDbUnitsPerMicron]) ** 2}]
set cells 0
set cell_area 0.0
set placed_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    set area [expr {double([$master getWidth]) * [$master getHeight] / $um2}]
    if {[string match *__fill_* $name]} {
        continue
    }
    set placed_area [expr {$placed_area + $area}]
    if {![string match *__tapvpwrvgnd_* $name] && ![string match *__decap_* $name]} {
        incr cells
        set cell_area [expr {$cell_area + $area}]
    }
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $um2}]

proc slack_ns {value} {
    if {abs($value) > 1e20} {
        error "corner_report.tcl: no constrained path"
    }
    return [format %.3f [expr {$value * 1e9}]]
}

set report $::env(REPORT)
set out [open $report w]
puts $out "corner $::env(CORNER_NAME)"
puts $out "liberty [file tail $::env(CORNER_LIB)]"
puts $out "cell_count $cells"
puts $out "cell_area_um2 [format %.0f $cell_area]"
puts $out "core_area_um2 [format %.0f $core_area]"
puts $out "utilisation_pct [format %.1f [expr {100 * $placed_area / $core_area}]]"
puts $out "setup_slack_ns [slack_ns [sta::worst_slack_cmd max]]"
puts $out "hold_slack_ns [slack_ns [sta::worst_slack_cmd min]]"
puts $out "setup_violations [sta::endpoint_violation_count max]"
puts $out "hold_violations [sta::endpoint_violation_count min]"
close $out

report_clock_skew -setup -digits 3 >> $report
report_clock_skew -hold -digits 3 >> $report
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3 >> $report
