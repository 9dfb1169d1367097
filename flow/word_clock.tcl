# Root buffer for ck125, between the divider register and the word clock's
# register pins. The generated clock sits on its output (see constraint.sdc).
set divider_net [get_nets word_clk]
set clock_pins {}
foreach pin [get_pins -of_objects $divider_net -filter "direction == input"] {
    if {[get_property $pin is_register_clock]} {
        lappend clock_pins $pin
    }
}
if {[llength $clock_pins] == 0} {
    error "word_clock.tcl: no register clock pins on net word_clk"
}

# A plain buffer, because CTS leaves a net alone when a clock buffer already drives it (CTS-0105)
set root [insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -load_pins $clock_pins \
    -buffer_name word_clock_root -net_name ck125]

# insert_buffer makes the names unique with a suffix, and the SDC wants them plain
set root_inst [sta::sta_to_db_inst $root]
$root_inst rename word_clock_root
[[$root_inst findITerm X] getNet] rename ck125
set_dont_touch [get_cells word_clock_root]
puts "word_clock.tcl: word_clock_root drives [llength $clock_pins] register clock pins"

# The divider's output belongs to the clock network, which the resizer leaves
# alone, and it runs to a root buffer that the placer puts among the word
# clock's registers. A single-drive flop is slow on that wire and delays ck125
# against ck250, so the divider gets the strongest drive.
set divider [get_cells -of_objects [get_pins -of_objects $divider_net -filter "direction == output"]]
if {[llength $divider] != 1} {
    error "word_clock.tcl: net word_clk has no single driver"
}
# Not dont-touch, because placement buffers the reset net through its pins
replace_cell $divider sky130_fd_sc_hd__dfrtp_4

# the SDC read with the netlist placed ck125 on the divider itself
read_sdc $::env(RX_DIGITAL_SDC)
