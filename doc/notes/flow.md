# Place and route of the logic

`rx_digital` goes through the stock OpenROAD-flow-scripts (ORFS) flow for sky130hd. `make flow` runs `flow/run.sh`, which calls the ORFS Makefile in `$FLOW_HOME` with `flow/config.mk` and writes everything under `build/flow`, so nothing lands in the ORFS tree. When the flow has finished, the script times the routed layout again with one corner loaded at a time (`flow/corner_report.tcl`) and writes `6_corner_slow.rpt` and `6_corner_fast.rpt` beside the ORFS reports. The sign-off bench `benches/flow.py` runs the same script into `$SIGNOFF_DIR/flow`, then works out the logic's power on the routed layout (see Power), and reads the two timing reports, the power report and the detailed router's log.

ORFS reads `rtl/*.sv` itself through Yosys's built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`), so there is no pre-synthesis step. `make timing` times the same synthesis without placement in about a minute (receiver logic note) and is the check to run before the flow.

## Settings

Most of the flow's CPU time goes to the detailed router and to pin access, the step in which the router works out how to reach every pin of every cell. The settings below keep everything the bench judges (a routed layout, extracted parasitics, both corners, the derate at every stage, hold repair) and cut the work around it.

| Setting | Value | Why |
|---|---|---|
| Synthesis Liberty (`LIB_FILES`) | ss_100C_1v60 | ABC maps against the corner that binds. The platform sets the typical view, so config.mk overrides it. |
| `ABC_CLOCK_PERIOD_IN_PS` | 4000 | ORFS hands ABC the SDC's first period as picoseconds, and our SDC is in nanoseconds. |
| `CORNERS` | slow fast | ss_100C_1v60 and ff_n40C_1v95 from the PDK's `libs.ref`. The kit has no view at 105 C, and ss_100C_1v60 is the only slow view that bounds the specification's 1.71 V, 105 C corner. |
| `HOLD_SLACK_MARGIN` | 0.08 ns | hold repair aims a little past zero |
| `CORE_UTILIZATION` | 45 % | a square core with a 4 um margin, sized from the synthesised area (148,016 um2 for about 67,400 um2 of cells). The repairs and the tap cells bring it to 53 %. |
| `PLACE_DENSITY` | 0.55 | a little below the platform's 0.60 |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 | one site of padding on each side of every cell, room for the router's pin access on met1 |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | global routing capacity cut by 50 % on met1 and 30 % on met2 (the platform cuts 20 % everywhere), so that fewer wires crowd the cells' pins |
| `POST_GLOBAL_ROUTE_TCL` | `flow/grt_antennas.tcl` | a second antenna repair on the global routes, with a margin of 20 % on every ratio (`RX_DIGITAL_ANTENNA_MARGIN`) |
| `DETAILED_ROUTE_ARGS` | `-no_pin_access` and the stock arguments | the detailed router takes the access points that pin access stored during global routing |
| `PRE_DETAIL_ROUTE_TCL` | `flow/access_points.tcl` | runs pin access first if any pin has no stored access point |
| `SKIP_ANTENNA_REPAIR_POST_DRT`, `POST_DETAIL_ROUTE_TCL` | 1, `flow/routed_antennas.tcl` | the stock antenna loop after detailed routing, except that the new diodes get access points before the router runs again |
| `SKIP_REPORT_METRICS` | 1 | ORFS's metrics reports at every stage, which nothing reads |
| `POST_SYNTH_TCL` | `flow/word_clock.tcl` | root buffer of ck125 and the divider's drive (see Constraints) |
| `VERILOG_DEFINES` | `-D RX_DIGITAL_KIT_CELLS` | `rx_clock_gate` places the kit's `sky130_fd_sc_hd__dlclkp_1` (see Clock gates) |
| `CTS_ARGS` | the stock arguments and `-no_insertion_delay` | CTS takes the clock gates as plain sinks (see Clock gates) |
| `LAYER_PARASITICS_FILE` | `flow/rc_derate.tcl` | the platform's wire RC, then the 5 % derate (see Problems met) |
| `NUM_CORES` | 2 unless set | in sign-off the flow shares the machine with single-threaded benches, and the same run took less CPU time on 2 threads than on 8 (Results). Sign-off's `OMP_NUM_THREADS=1` is not used (see Problems met). |

`TMPDIR` is set to `/tmp` for every run, because Yosys's ABC hangs when it is long. The GDS is still written at the end. It takes about 6 s and nothing judges it.

Pin access costs the same whatever routes next, 4 to 9 CPU minutes on the rebuilt logic and 11 to 13 on the first loop, depending also on the load of the machine. The stock flow ran it once in global routing and once more in every call of the detailed router, which is three or four times a run. With the stored access points it runs once, unless a diode is added after detailed routing (see Problems met).

## Constraints

`flow/constraint.sdc` holds the constraints of the one functional mode.

| Clock | Source | Period | Relation |
|---|---|---|---|
| ck250 | port `ck250` | 4 ns | |
| ck125 | generated, divide by 2 from ck250, on `word_clock_root/X` | 8 ns | synchronous to ck250 |
| clk_cfg | port `clk_cfg` | 20 ns | asynchronous to ck250 and ck125 |

The logic divides ck250 by one flop (`lane_divider[0]`). CTS crashes when a generated clock sits on a divider's own output, and it leaves a net alone when a clock buffer already drives it (CTS-0105). `flow/word_clock.tcl` therefore puts a plain `sky130_fd_sc_hd__buf_4` named `word_clock_root` between the divider and the register clock pins of the ck125 domain (138 of them), marks it dont-touch and reads the SDC again, which then places ck125 on the buffer's output. The SDC falls back to the divider register when the buffer does not exist yet. The `word_clk` port stays on the divider's own net and is not timed.

The divider's output belongs to the clock network, which the resizer leaves alone, and the placer puts the root buffer among the word clock's registers (about 200 um from the divider in run A below). A `dfrtp_1` drove that wire with a 0.93 ns slew, so `flow/word_clock.tcl` makes the divider a `dfrtp_4`. At ss_100C_1v60 the divider and the root buffer then take 1.28 ns instead of 1.73 ns, and ck125 reaches its registers that much earlier against ck250.

The crossings between clk_cfg and the lane clocks are handshakes and settings read while they cannot change (*Receiver logic*, Crossings), so the SDC declares the two groups asynchronous. `rst_n` only reaches the asynchronous pins of the three reset synchronisers, and each releases on its own clock, so paths from it are false. The loop filter's frequency register and its batch change once every four updates and have a four-cycle multicycle path (loop note). Derates are 0.95 early and 1.05 late on cells and nets.

| Ports | Clock | Input or output delay (ns) | Reason |
|---|---|---|---|
| `data[*]`, `edges[*]` | ck250 | input, min 0.18, max 0.40 | the lane's words change 203 to 383 ps after ck250 (see below), with about 20 ps added on each side |
| steering, trims, `cal_en` | ck250 | output, min 0, max 0.5 | they must settle within the update that registered them, with 0.5 ns left for the interpolators and converters before the next ck250 edge (loop note, Latency) |
| `word_data[*]`, `word_edge[*]`, `word_valid` | ck125 | output, min 0, max 4.0 | half of the word clock's period for the receiver of `word_clk` |
| `cfg_addr[*]`, `cfg_wdata[*]`, `cfg_write` | clk_cfg | input, min 0.5, max 10 | half of the register clock's period for the host |
| `cfg_rdata[*]`, `lock` | clk_cfg | output, min 0, max 10 | the same |

The word delays come from `word_delay_min_ps` and `word_delay_max_ps` of the sign-off run at 68e8bdb (transistor lane, extracted clocking): 359 to 383 ps at ss_hot, 364 to 376 ps at ss_cold and 203 to 218 ps at ff_cold. Every input is driven by a `sky130_fd_sc_hd__buf_4` and every output carries 10 fF. The port delays count from ck250 at the port, not from the mean clock arrival at the registers, because the lane's figures are measured from ck250 at its own output and the lane sees the steering against the same edge. The SDC therefore does not change once the tree is built, and the stock timing repair after CTS is kept.

## Clock gates

The logic gates the clock of six register groups that sit still in mission mode (*Receiver logic*, Clock gating). Each gate is a `sky130_fd_sc_hd__dlclkp_1`, five on ck250 and one on `clk_cfg`, and CTS builds a tree of its own behind each, named after the gated net (for example `offset_cal.search_clock` with 237 sinks). The gate itself is a sink of the tree above it, and OpenSTA propagates the clock through it, so the corner reports include every gated register and every gate's enable.

By default CTS counts the tree behind a gate as that sink's insertion delay and balances the rest of the clock against it. In the first run with the gates it put a delay buffer at the root of the ungated ck250 tree and one more level under it, and after CTS the port registers saw ck250 about 2.34 ns after the port at ss_100C_1v60 (placement parasitics), against 1.6 to 1.7 ns without the gates. The steering and trim outputs then missed their output delay (see Problems met). `CTS_ARGS` now repeats the stock arguments with `-no_insertion_delay`, which builds the ungated tree as before and leaves the gated trees later. In run D (Results) the command copy's gate, for example, sits at the leaf level of the ck250 tree, adds 0.34 ns at ss_100C_1v60, and its own tree two levels of `clkbuf_16`. At ss_100C_1v60 the ungated ck250 registers see their clock from 1.44 ns after the port and the gated ones up to 2.97 ns, which is most of the ck250 setup skew of 1.45 ns (0.56 ns at ff_n40C_1v95). Paths from the open clock into a gated group therefore need hold buffers, and the hold repair put in 153 where the layout without gates had 30. The worst setup path of the run lies between ungated registers (`alexander.early_pairs[4]` to `alexander.vote[0]`, 0.030 ns), and the worst hold path runs into a gated group (`filter.integral[8]` to `status_sample.sample[36]`, 0.085 ns at ff_n40C_1v95).

OpenSTA times each gate's enable against the clock at the gate with the cell's setup and hold checks (clock gating checks). On the layout of run D the worst of them had 0.355 ns of setup slack at ss_100C_1v60 (the new code into `pi_decode.code_gate`) and 0.311 ns of hold slack at ff_n40C_1v95 (`offset_cal.run_history[3]` into `offset_cal.search_gate`), own OpenSTA run with one corner loaded at a time.

## Results

The figures below come from the flow bench run alone (`benches/flow.py` with `NUM_CORES=2` and `SIGNOFF_DIR` in a folder of its own) on the working copy of commit d260333 with the settings above, which differs from that commit in `flow/config.mk` (cell padding) and a comment in `flow/grt_antennas.tcl`. Slack and skew are from the extracted, routed layout (OpenRCX), one corner loaded at a time. The machine was shared with other runs (load average 9 to 13 on 8 cores).

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup slack (ns) | 0.221 | 1.423 |
| worst hold slack (ns) | 0.095 | 0.148 |
| endpoints failing setup or hold | 0 | 0 |
| ck250 setup skew (ns) | 0.229 | 0.090 |
| ck125 setup skew (ns) | 0.090 | 0.037 |
| clk_cfg setup skew (ns) | 0.106 | 0.043 |

| Figure | Value |
|---|---|
| cells in the routed layout (no fill, tap or decap) | 6,629, 76,512 um2 |
| core | 148,016 um2, 53.3 % placed |
| detailed-route violations | 0 |
| wall and CPU time, 2 threads | 26.5 min and 46.8 CPU min |
| wall and CPU time, 8 threads | 16.1 min and 54.4 CPU min |

The worst setup path at the slow corner runs from `updating` to `filter.up_if_early` on ck250, and the worst hold path from `cfg_wdata[0]` to `regs.clock_timeout[0]`. At the fast corner both are reset paths (`lane_reset_sync.sync_reset_n` to `alexander.data_word[7]` for setup, `word_reset_sync.sync_reset_n` to `prbs_check.held[2]` for hold).

The port paths at ss_100C_1v60 have at least 0.242 ns of setup slack on the steering and trims, 0.588 ns from `data` and `edges` and 1.572 ns to the words (own OpenSTA run on the same layout and parasitics). The half cycle from `data` into the falling-edge decisions of `rx_alexander`, which misses by 0.09 ns in the unplaced check with ideal clocks, passes routed, because its input delay counts from ck250 at the port and the capturing register sees the falling edge about 1.6 ns later through the tree.

The 8-thread figures are those of `signoff sim signoff/fukari.toml flow` with `NUM_CORES` at 8, on the same working copy, timed with `/usr/bin/time` while up to four single-threaded simulations shared the machine. It gave the same slack, skew, cell count and area to the last digit. Eight threads took 7.6 CPU minutes more for 10.4 minutes less wall time. In CI the other benches keep most cores busy, so `flow/run.sh` takes 2 threads unless `NUM_CORES` is set, and the bench's 26 minutes of wall time run beside the lane benches, which take longer.

Where the CPU time goes, in CPU minutes, for the flow on the committed tree at bba7408 (the first loop, the former settings, `flow/run.sh` on a copy of that tree, 2 threads) and for the run above:

| Stage | bba7408, former settings | this run |
|---|---|---|
| synthesis | 0.6 | 0.5 |
| floorplan | 1.6 | 0.3 |
| placement | 3.4 | 1.5 |
| clock tree with its repair | 5.8 | 0.5 |
| global routing with its repair (pin access) | 18.9 (12.1) | 7.9 (4.1) |
| detailed routing | 72.0 | 34.7 |
| of it pin access | 35.1 (three times) | 5.0 (once, for the diodes) |
| of it routing | 35.0 | 29.7 |
| finishing, GDS, corner reports and the bench | 2.0 | 1.5 |
| total (`/usr/bin/time`, user and system) | 104.2 | 46.8 |

The setup repair worked hard on the first loop's -8.56 ns, about 200 s of wall time in each of the clock tree and global routing stages. The smaller core has 1,930 tap cells instead of 2,838, and shorter wires. The detailed router's first pass over the whole die is the largest item left: its first three iterations rip up and reroute everything and cost 4 to 7 CPU minutes each, and it ends only when no violation is left.

Earlier runs of this change, each `flow/run.sh` on a copy of the tree at 2 threads on the shared machine:

| Run | RTL and SDC | Settings | Setup slack, slow and fast (ns) | Hold slack, slow and fast (ns) | Cells | CPU min |
|---|---|---|---|---|---|---|
| former | bba7408 | former | -8.557, 0.052 | 0.049, 0.128 | 7,589 | 104.2 |
| A | 48641b6 | core 45 %, density 0.55, stored access points, no metrics reports | -1.030, 0.876 | 0.164, 0.126 | 6,705 | 52.8 |
| B | c3a7570 (commit d260333) | A with the layer adjustment, the antenna margin and the divider's drive (flow files of 12b7b02) | 0.119, 1.421 | 0.204, 0.094 | 6,618 | 50.8 |
| C | c3a7570 | B with cell padding and an antenna margin of 50 % | 0.166, 1.411 | 0.135, 0.148 | 6,663 | 43.0 |
| D | 6d02588 with the clock gates | the settings above with `CTS_ARGS` (flow bench, Power) | 0.030, 1.414 | 0.239, 0.085 | 6,791 | 39.1 |

Every run routed with 0 violations. A missed setup on two groups of paths at the slow corner (see Problems met), which the RTL and constraints of c3a7570 resolved. Run-to-run CPU time differs by up to a fifth with the load of the machine. The router's first iteration on the same global routes took 5.9 CPU minutes in run A and 7.6 in a repeat.

## Gate-level simulation

`make logic-gates` runs the routed netlist (`6_final.v`) in the logic bench with the functional Verilog models of sky130_fd_sc_hd. The option `--netlist` of `benches/logic/runner.py` puts the netlist and the cell models in place of `rtl/*.sv`, and writes a copy of `logic_bench.sv` into the build folder in which the sequencer state comes from the Q pins of the four state registers. The target runs the reset test and the case `lane_settings`, which brings the lane up from reset, locks on the model with PRBS7 and reads the mean code, the trims and the steering.

On the routed netlist of the 2-thread run above (`make -o flow logic-gates FLOW_NETLIST=` that run's `6_final.v`, 10 s), the reset test found 0 unknown output bits, and `lane_settings` locked in 150 word clocks with mean code 63, trims 129, 1, 129 and 129 and steering `pid_therm` 1, `pid_sign` 2, `pie_therm` 32767 and `pie_sign` 0. The RTL gives the same figures in the same case (`benches/logic/runner.py --cases lane_settings` on the same working copy).

The routed netlist of run D (Results), with the clock gates, gave the same figures in the same target, with the kit's model of `sky130_fd_sc_hd__dlclkp_1` in each gate.

The cell models give every flop a clock-to-Q of 100 ps (`UNIT_DELAY`) and every gate none. Without that delay the buffers of the clock tree would race the data in zero time, and 100 ps still lets the bench read the steering 300 ps after ck250, as it does on the RTL.

## Power

The lane's energy figure counts the supply current of the analog blocks and the clock path, so the bench adds the logic's own power, taken from the routed layout at the typical corner. After the flow it runs the routed netlist in the logic bench to get the switching activity, then loads `6_final.odb` with sky130_fd_sc_hd tt_025C_1v80 and the extracted parasitics (`6_final.spef`), reads the activity and runs OpenROAD's `report_power` (`flow/power_report.tcl`, report `6_power_typical.rpt`).

The activity comes from the case `lane_settings` of the logic bench on `6_final.v`, set up as in Gate-level simulation above, with the model at +300 ppm, 0.01 UI of random jitter and PRBS7 on the line. `flow/activity_dump.sv` starts a VCD at the first rise of `lock` and keeps it to the end of the case, about 4.5 us. That is about 1,024 ck250 cycles of tracking, then the status reads and 40 updates at the forced mean code, all with PRBS data at the samplers. The dump holds the ports of every cell, because `read_vcd` looks the activity up by pin. The power analysis therefore sees the following activity.

| Activity | In the simulation |
|---|---|
| ck250 | 250 MHz, from the bench's 4 ns clock |
| ck125 | 125 MHz at `word_clock_root/X`, from the divider |
| clk_cfg | 50 MHz |
| `data[*]`, `edges[*]` | 0.506 toggles per bit and ck250 cycle, the lane's PRBS words |
| every other net | as simulated, clock tree included |

Every cell pin gets its activity from the VCD except those of the antenna diodes, which `6_final.v` leaves out. The diodes take the activity of their nets. The bench fails when any other pin has none, when the lane loses lock in the simulation, or when the report cannot be read. The cell models switch in zero time, apart from the flops' 100 ps, so glitches on the combinational logic are not counted. That logic takes under a tenth of the total.

The figures below come from the flow bench run alone (`signoff sim signoff/fukari.toml flow --out build/e1/flow -j 1` with `NUM_CORES=2`) on the working copy of commit 6d02588 with the clock gates (*Receiver logic*, Clock gating) and the CTS setting of Clock gates, run D in Results. The column without gates is the same bench on the same commit before the gates went in.

| Group | Without gates, total (mW) | Internal (mW) | Switching (mW) | Total (mW) |
|---|---|---|---|---|
| flops (Sequential) | 12.61 | 7.94 | 0.54 | 8.48 |
| clock tree and gates (Clock) | 12.29 | 4.97 | 3.73 | 8.70 |
| other logic (Combinational) | 1.87 | 0.92 | 1.09 | 2.01 |
| total | 26.78 | 13.83 | 5.36 | 19.18 |

Leakage is 0.04 uW. At 2 Gb/s the logic takes 19.18 mW / 2 Gb/s = 9.59 pJ/bit, against 13.39 pJ/bit without the gates, and with the lane's 10.7 pJ/bit the receiver takes 20.3 pJ/bit. The table below splits the flops by module and adds the clock buffers, from `report_power` per instance on the same layout and activity (own OpenROAD run), and the same on the routed layout and activity of `make flow` on the tree without gates (26.80 mW in all).

| Flops of | Registers | Without gates (mW) | With gates (mW) |
|---|---|---|---|
| `offset_cal` | 270, with gates 274 | 2.80 | 0.38 |
| `status_sample` | 67 | 0.66 | 0.03 |
| `pi_decode` | 24 | 0.24 | 0.01 |
| `command_crossing` | 32 | 0.20 | 0.07 |
| `regs` | 218 | 0.44 | 0.08 |
| `filter` | 206 | 2.49 | 2.13 |
| `lock_detect` | 286 | 3.14 | 3.15 |
| `alexander` | 106 | 1.43 | 1.43 |
| clock buffers | 207, with gates 208 | 10.84 | 7.92 |

The six gates and the 62 buffers of the trees behind them take under 0.1 mW together. In the activity window the calibration's gate stays closed, the forced code's and the status copy's open on 0.1 % of the ck250 cycles, the command copy's on 6.7 % and the mean code block's on 9.7 %. What is left is the loop itself. The lock detector, the filter and the Alexander votes run in every update and hold 598 registers (35 of the filter's behind a gate), which with the ungated part of the tree take most of the 19.18 mW. The same bench on a copy of the tree whose settings registers were left ungated, otherwise the same, gave 19.85 mW, with 0.099 ns of setup slack at ss_100C_1v60 and 0.079 ns of hold slack at ff_n40C_1v95, so the settings gate saves 0.67 mW. The simulation and the power report add about 20 CPU seconds to the bench. The whole bench took 39.1 CPU minutes and 22.9 minutes of wall time, against 45.9 and 27.0 without the gates, on a shared machine.

## Problems met

**The logic put the receiver over its energy limit.** The lane's transistor figure in the datasheet (receiver energy on transistors, typical corner) is 10.7 pJ/bit. On the working copy of 6d02588 the logic took 13.39 pJ/bit, so the receiver took 24.1 pJ/bit, above the specification's 22 pJ/bit. The cause was the clock, which reached every ck250 register 250 million times a second whether its data changed or not, so that flops and clock tree took 24.9 of the 26.78 mW. The offset calibration alone held 270 of the 992 ck250 registers, and they only work while `cal_en` is set. Six register groups that sit still in mission mode now take their clock through integrated clock gates (Clock gates), and the logic takes 9.59 pJ/bit, which brings the receiver to 20.3 pJ/bit.

**CTS delayed the whole ck250 tree to the gates.** With the stock CTS arguments CTS balanced the ungated ck250 registers against the trees behind the clock gates, with a delay buffer at the root and one more level of `clkbuf_16`. The steering, trim and `cal_en` outputs count from ck250 at the port, and after CTS 94 of them missed their output delay at ss_100C_1v60, by up to 0.951 ns (`pie_therm[0]`), and still by 0.300 ns after the timing repair of that stage. The run was stopped there. With `-no_insertion_delay` the ungated tree is built as before, and the same outputs missed by at most 0.514 ns after CTS and 0.046 ns after its repair, as close as the flow without gates (0.633 and 0.026 ns), and passed routed.

**Pin access ran four times.** In the stock flow global routing runs pin access, and so does every call of the detailed router, including each rerun after an antenna repair. On the first loop (bba7408) that was four runs of 11 to 13 CPU minutes each, 47 of the flow's 104 CPU minutes. Pin access stores its access points in the database, and `detailed_route -no_pin_access` routes from them. On the routed database of that run the router then gave the same violation counts in every iteration (3,410, 1,545, 1,420 and so on to 0) in 27.7 CPU minutes without pin access (own run of `detailed_route` on `5_1_grt.odb`, 2 threads).

**The router stopped on new diodes.** A diode that `repair_antennas` inserts after detailed routing has no stored access point, and `detailed_route -no_pin_access` then fails on an assertion in the vector of pin accesses (own run on a routed database with 141 diodes forced in). Diodes inserted during global routing get theirs there. `flow/access_points.tcl` runs pin access before the router whenever a signal pin has none, and `flow/routed_antennas.tcl` does the same in the antenna loop after routing, which therefore replaces the stock loop (`SKIP_ANTENNA_REPAIR_POST_DRT`).

**Antenna repair after routing costs a pin access.** Every run so far left 3 to 8 nets over the antenna ratio after detailed routing, although global routing had repaired them all. Each round of repair then costs a full pin access and a partial reroute, 9 to 12 CPU minutes in the runs above, and the former flow needed two rounds. The second repair on the global routes with a 20 % margin adds a few jumpers and diodes in under 30 s. A margin of 50 % added 51 diodes and 54 jumpers and still left 3 nets for the loop after routing (run C). The nets were settings and status nets that cross the die, nets of inserted buffers and, in one run, an input port. A cheaper way would be to give each new diode the stored access points of an existing diode of the same orientation, which no ORFS setting offers.

**A layer adjustment in a later stage did nothing.** ORFS reads `FASTROUTE_TCL` at the floorplan, and the database keeps the adjustments, so a value passed to the global routing stage alone is ignored. Set from the floorplan on, 50 % on met1 and 30 % on met2 moved global routing from 39 % to 53 % use of the smaller met1 capacity and from 8 % to 15 % on met3, and cut the router's violations after its first iteration from 3,159 to 2,515 (met1 shorts from 1,434 to 975) on the same placement (global routing and one iteration from run A's clock tree).

**A dont-touch divider stopped placement.** With `set_dont_touch` on the divider, the timing-driven global placement could not buffer the reset net through its pins and stopped (RSZ-3006). The divider is resized but not dont-touch, and the resizer leaves it alone because its output is in the clock network.

**The steering outputs missed 2 ns at the slow corner.** With the former 2.0 ns output delay, run A missed by 0.85 to 1.03 ns on all 69 steering, trim and `cal_en` outputs. At ss_100C_1v60 the routed ck250 tree alone takes 1.6 to 1.7 ns from the port to the flops (the port's driver, then three levels of `clkbuf_16`), the flop's clock-to-Q about 0.95 ns and the output buffer 0.2 to 0.4 ns, so no repair could reach 2 ns. The loop now counts the routed 3.2 ns as its steering delay, and the SDC asks for the outputs to settle 0.5 ns before the next ck250 edge (loop note, Latency). In the 2-thread run of Results the worst of them has 0.242 ns of slack (`offset_cal.trim_d1[1]`, own OpenSTA run on that layout and its parasitics).

**The PRBS count crossed from ck125 into ck250.** In run A the status sampler took the PRBS error count, which lives on ck125, on ck250, and 24 bits missed by up to 0.99 ns. ck125 reaches its registers through the divider and a tree of its own, about 2.4 ns after ck250 then, so a path launched on ck125 and caught on the next ck250 edge has under half of its cycle. The count now has its own sampler on ck125 (c3a7570).

**CTS left ck125 without a tree.** The first root buffer was a `clkbuf_4`, and CTS skips a net that a clock buffer already drives (CTS-0105), so the word clock's registers hung on one buffer. A plain `buf_4` fixed it.

**insert_buffer adds a suffix.** The buffer and its net came out as `word_clock_root1` and `ck1251`. `flow/word_clock.tcl` renames both in the database, so the SDC can name the pin.

**The derate went missing after synthesis.** ORFS writes each stage's SDC with OpenSTA's `write_sdc`, which leaves out `set_timing_derate`, so from the floorplan on the flow timed without it. `flow/rc_derate.tcl` sets it again with the wire RC at every stage's load.

**ABC got a 4 ps target.** ORFS takes the first `-period` of the SDC as picoseconds for ABC, so our 4.0 ns became 4 ps. `ABC_CLOCK_PERIOD_IN_PS` is now set.

**Synthesis mapped at the typical corner.** The platform's `LIB_FILES` is the tt view, and ORFS synthesises against it whatever `CORNERS` says. At the slow corner every gate is about 2.5 times slower, so config.mk overrides `LIB_FILES` with the slow view.

**The stock adders are ripple chains.** The platform's adder map builds every adder from `fa` and `ha` cells, which take 0.3 to 0.9 ns a bit at the slow corner. We ran the flow once without the map on the RTL of ddb8078, and ABC then built the carries from `maj3` chains. At the start of the timing repair after CTS the worst setup slack was -10.17 ns without the map and -8.92 ns with it, so the map stays. The rebuilt loop has no wide adder in a recurrence (receiver logic note).

**The first loop missed 4 ns at the slow corner.** On the RTL of bba7408 the loop stage from the integral and phase registers through the 18-bit phase add and the decode into the steering register missed by 8.56 ns at ss_100C_1v60, routed. The loop rebuilt at 48641b6 and c3a7570 keeps every recurrence within a few gates, and its worst ck250 path in the run above has 0.22 ns of slack.

**Hold between ck250 and ck125.** ck125 reaches its registers through the divider, its root buffer and a tree of its own, later than ck250 reaches its own. A ck250 register that fed a ck125 register directly (`lock_detect.lock` to `widen.word_valid`) missed hold by 0.98 ns at the slow corner and 0.38 ns at the fast corner in the routed layout of ddb8078. With both corners in one session the flow gives ck125 the slow corner's latency up to the divider at the fast corner too, so it sees a larger miss there and stops without repairing it (RSZ-0064). The reports of `flow/corner_report.tcl` load one corner at a time and show the real miss. The flag crosses from a copy on the falling edge of ck250, as the words do, which gives it half a cycle of margin.

**Floorplan repair on the reset nets.** Before placement the reset synchronisers drive about a thousand pins unbuffered, and the floorplan stage's setup repair spent some 56 s on their recovery paths on the first loop without effect. On the rebuilt loop the whole floorplan stage takes about 6 s. Placement buffers the reset nets.

**The flow routed on one thread inside sign-off.** `flow/run.sh` took `NUM_CORES` from `nproc`, and sign-off runs its benches with `OMP_NUM_THREADS=1`, which `nproc` honours. In the first `.ci/run` with the flow bench, detailed routing ran with `-threads 1` and would have taken over an hour on its own. The script took `nproc --all` after that, and now takes 2 threads unless `NUM_CORES` says otherwise.
