# rx_digital timing constraints, sky130_fd_sc_hd
current_design rx_digital

# lane clock
create_clock -name ck250 -period 4.0 [get_ports ck250]

# Word clock. CTS crashes on a generated clock placed on the divider's own Q
# pin, so flow/word_clock.tcl puts a root buffer behind the divider and the
# clock goes on that buffer's output. Before the buffer exists we fall back to
# the divider register itself.
set word_clock_root [get_pins -quiet word_clock_root/X]
if {[llength $word_clock_root] == 0} {
    set word_clock_root [get_pins -of_objects [get_cells -quiet {lane_divider[0]*}] -filter "direction == output"]
}
create_generated_clock -name ck125 -source [get_ports ck250] -divide_by 2 $word_clock_root

# register clock
create_clock -name clk_cfg -period 20.0 [get_ports clk_cfg]

# clk_cfg crosses to the lane only through handshakes and settings that are
# read while they cannot change (see the logic note, Crossings)
set_clock_groups -name lane_and_host -asynchronous -group {ck250 ck125} -group {clk_cfg}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The loop filter's frequency register, the batch it is taken from and the
# transition history change only at slot 3 of a four-update batch, so every
# path from them into the frequency register and the history has four ck250
# cycles (loop note). The slot decode that enables them stays a one-cycle path.
set batch_from [get_cells {filter.integ* filter.batch_votes* filter.batch_transitions* filter.history*}]
set batch_to [get_cells {filter.integ* filter.history*}]
set_multicycle_path -setup 4 -from $batch_from -to $batch_to
set_multicycle_path -hold 3 -from $batch_from -to $batch_to

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Demux words, from the lane's word_delay_min_ps and word_delay_max_ps in the
# sign-off run at 68e8bdb (transistor lane, extracted clocking): 359 to 383 ps
# at ss_hot, 364 to 376 ps at ss_cold, 203 to 218 ps at ff_cold. We add about
# 20 ps on each side.
set lane_words [get_ports {data[*] edges[*]}]
set_input_delay -clock ck250 -max 0.400 $lane_words
set_input_delay -clock ck250 -min 0.180 $lane_words

# The steering, trims and cal_en must settle within the update that registered
# them, with 0.5 ns left for the interpolators and converters before the next
# ck250 edge. The routed clock tree alone puts them about 3 ns after ck250 at
# ss_100C_1v60, so the lane takes two updates to return words sampled at a new
# code, and the model's steering delay is that figure (loop note, Latency).
set lane_controls [get_ports {pid_therm[*] pid_sign[*] pie_therm[*] pie_sign[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] cal_en}]
set_output_delay -clock ck250 -max 0.5 $lane_controls
set_output_delay -clock ck250 -min 0.0 $lane_controls

# words leave on ck125 for a receiver clocked by word_clk, with half its period
set words [get_ports {word_data[*] word_edge[*] word_valid}]
set_output_delay -clock ck125 -max 4.0 $words
set_output_delay -clock ck125 -min 0.0 $words

# register port, half a clk_cfg period on each side of the host
set host_inputs [get_ports {cfg_addr[*] cfg_wdata[*] cfg_write}]
set_input_delay -clock clk_cfg -max 10.0 $host_inputs
set_input_delay -clock clk_cfg -min 0.5 $host_inputs
set host_outputs [get_ports {cfg_rdata[*] lock}]
set_output_delay -clock clk_cfg -max 10.0 $host_outputs
set_output_delay -clock clk_cfg -min 0.0 $host_outputs

# rst_n only reaches the asynchronous set and reset pins of the three reset
# synchronisers, and each releases on its own clock
set_false_path -from [get_ports rst_n]
