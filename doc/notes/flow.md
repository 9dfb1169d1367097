# Place and route of the logic

`rx_digital` goes through the stock OpenROAD-flow-scripts (ORFS) flow for sky130hd. `make flow` runs `flow/run.sh`, which calls the ORFS Makefile in `$FLOW_HOME` with `flow/config.mk` and writes everything under `build/flow`, so nothing lands in the ORFS tree. When the flow has finished, the script times the routed layout again with one corner loaded at a time (`flow/corner_report.tcl`) and writes `6_corner_slow.rpt` and `6_corner_fast.rpt` beside the ORFS reports. The sign-off bench `benches/flow.py` runs the same script into `$SIGNOFF_DIR/flow` and reads those two reports and the detailed router's log.

ORFS reads `rtl/*.sv` itself through Yosys's built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`), so there is no pre-synthesis step.

## Settings

| Setting | Value | Why |
|---|---|---|
| Synthesis Liberty (`LIB_FILES`) | ss_100C_1v60 | ABC maps against the corner that binds. The platform sets the typical view, so config.mk overrides it. |
| `ABC_CLOCK_PERIOD_IN_PS` | 4000 | ORFS hands ABC the SDC's first period as picoseconds, and our SDC is in nanoseconds. |
| `CORNERS` | slow fast | ss_100C_1v60 and ff_n40C_1v95 from the PDK's `libs.ref`. The kit has no view at 105 C, and ss_100C_1v60 is the only slow view that bounds the specification's 1.71 V, 105 C corner. |
| `HOLD_SLACK_MARGIN` | 0.08 ns | hold repair aims a little past zero |
| `CORE_UTILIZATION` | 30 % | a square core with a 4 um margin, sized from the synthesised area. At 40 % the repairs filled it to 58 % and detailed routing started from 6,000 violations and took 34 min. |
| `PLACE_DENSITY` | 0.50 | a little below the platform's 0.60, for the same reason |
| `POST_SYNTH_TCL` | `flow/word_clock.tcl` | root buffer of ck125 (see Constraints) |
| `LAYER_PARASITICS_FILE` | `flow/rc_derate.tcl` | the platform's wire RC, then the 5 % derate (see Problems met) |
| `NUM_CORES` | `nproc --all` unless set | sign-off sets `OMP_NUM_THREADS=1` for its simulators, and plain `nproc` honours it, so in the sign-off run the flow routed on one thread (see Problems met) |

`TMPDIR` is set to `/tmp` for every run, because Yosys's ABC hangs when it is long.

## Constraints

`flow/constraint.sdc` holds the constraints of the one functional mode.

| Clock | Source | Period | Relation |
|---|---|---|---|
| ck250 | port `ck250` | 4 ns | |
| ck125 | generated, divide by 2 from ck250, on `word_clock_root/X` | 8 ns | synchronous to ck250 |
| clk_cfg | port `clk_cfg` | 20 ns | asynchronous to ck250 and ck125 |

The logic divides ck250 by one flop (`lane_divider[0]`). CTS crashes when a generated clock sits on a divider's own output, and it leaves a net alone when a clock buffer already drives it (CTS-0105). `flow/word_clock.tcl` therefore puts a plain `sky130_fd_sc_hd__buf_4` named `word_clock_root` between the divider and the 75 register clock pins of the ck125 domain, marks it dont-touch and reads the SDC again, which then places ck125 on the buffer's output. The SDC falls back to the divider register when the buffer does not exist yet. The `word_clk` port stays on the divider's own net and is not timed.

The crossings between clk_cfg and the lane clocks are handshakes and settings read while they cannot change (*Receiver logic*, Crossings), so the SDC declares the two groups asynchronous. `rst_n` only reaches the asynchronous pins of the three reset synchronisers, and each releases on its own clock, so paths from it are false. Derates are 0.95 early and 1.05 late on cells and nets.

| Ports | Clock | Input or output delay (ns) | Reason |
|---|---|---|---|
| `data[*]`, `edges[*]` | ck250 | input, min 0.18, max 0.40 | the lane's words change 203 to 383 ps after ck250 (see below), with about 20 ps added on each side |
| steering, trims, `cal_en` | ck250 | output, min 0, max 2.0 | the interpolators should see a new code early in the cycle, so the outputs get half of the period |
| `word_data[*]`, `word_edge[*]`, `word_valid` | ck125 | output, min 0, max 4.0 | half of the word clock's period for the receiver of `word_clk` |
| `cfg_addr[*]`, `cfg_wdata[*]`, `cfg_write` | clk_cfg | input, min 0.5, max 10 | half of the register clock's period for the host |
| `cfg_rdata[*]`, `lock` | clk_cfg | output, min 0, max 10 | the same |

The word delays come from `word_delay_min_ps` and `word_delay_max_ps` of the sign-off run at 68e8bdb (transistor lane, extracted clocking): 359 to 383 ps at ss_hot, 364 to 376 ps at ss_cold and 203 to 218 ps at ff_cold. Every input is driven by a `sky130_fd_sc_hd__buf_4` and every output carries 10 fF. The input delays count from ck250 at the port, not from the mean clock arrival at the registers, because the lane's figures are measured from ck250 at its own output. The SDC therefore does not change once the tree is built, and the stock timing repair after CTS is kept.

## Results

The figures below come from one run of the ORFS Makefile with `flow/config.mk` at `NUM_CORES=4` on the RTL of ddb8078, with the lock flag still launched on the rising edge (see Problems met), and `flow/corner_report.tcl` after it. The machine was shared with other runs. Slack and skew are from the extracted, routed layout (OpenRCX), one corner loaded at a time. The sign-off run's figures are in the README and the datasheet.

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup slack (ns) | -8.209 | 0.166 |
| endpoints failing setup | 393 | 0 |
| worst hold slack (ns) | -0.976 | -0.384 |
| endpoints failing hold | 1 | 1 |
| ck250 setup skew (ns) | 0.263 | 0.102 |
| ck125 setup skew (ns) | 0.058 | 0.026 |
| clk_cfg setup skew (ns) | 0.104 | 0.043 |

| Figure | Value |
|---|---|
| cells in the routed layout (no fill, tap or decap) | 7,474, 86,024 um2 |
| core | 212,722 um2, 42.1 % placed |
| detailed-route violations | 0 |
| wall and CPU time | 32 min and 88 min (global routing with its repair 10 min, detailed routing 16 min) |

The worst setup path at the slow corner runs from `filter.phase[0]` to `pi_decode.pid_therm[6]`, the loop stage that the receiver logic note discusses. The worst hold path at both corners was `lock_detect.lock` to `widen.word_valid` (see Problems met).

A second run on this RTL with the lock flag on the falling edge (`flow/run.sh`, `NUM_CORES=6`, the same machine) gave -8.557 ns of setup slack at the slow corner and 0.052 ns at the fast corner, hold slack of 0.049 ns (slow, `alexander.edge_word` to `widen.word_edge`) and 0.128 ns (fast), 0 route violations and 7,589 cells. Detailed routing took 15 min of wall time and 71 min of CPU.

Runs on two restructured versions of the loop, recorded in the receiver logic note, gave -5.08 ns routed and -4.86 ns after global routing at the slow corner, with 10,500 and 18,200 cells after synthesis and 1.6 to 2 times the flow's time.

## Gate-level simulation

`make logic-gates` runs the routed netlist (`6_final.v`) in the logic bench with the functional Verilog models of sky130_fd_sc_hd. The option `--netlist` of `benches/logic/runner.py` puts the netlist and the cell models in place of `rtl/*.sv`, and writes a copy of `logic_bench.sv` into the build folder in which the sequencer state comes from the Q pins of the four state registers. The target runs the reset test and the case `lane_settings`, which brings the lane up from reset, locks on the model with PRBS7 and reads the mean code, the trims and the steering.

On the routed netlist of the run above, the reset test found 0 unknown output bits, and `lane_settings` locked in 148 word clocks with mean code 63, trims 129, 1, 129 and 129 and the same steering as the RTL gives in the same case (own run of `benches/logic/runner.py --netlist`). On the routed netlist of an earlier run on the same RTL we also ran the 16 lock cases of `lock_from_offset` once: all locked with 0 PRBS errors, in at most 278 word clocks, as on the RTL.

The cell models give every flop a clock-to-Q of 100 ps (`UNIT_DELAY`) and every gate none. Without that delay the buffers of the clock tree would race the data in zero time, and 100 ps still lets the bench read the steering 300 ps after ck250, as it does on the RTL.

## Problems met

**CTS left ck125 without a tree.** The first root buffer was a `clkbuf_4`, and CTS skips a net that a clock buffer already drives (CTS-0105), so the 75 ck125 registers hung on one buffer. A plain `buf_4` fixed it.

**insert_buffer adds a suffix.** The buffer and its net came out as `word_clock_root1` and `ck1251`. `flow/word_clock.tcl` renames both in the database, so the SDC can name the pin.

**The derate went missing after synthesis.** ORFS writes each stage's SDC with OpenSTA's `write_sdc`, which leaves out `set_timing_derate`, so from the floorplan on the flow timed without it. `flow/rc_derate.tcl` sets it again with the wire RC at every stage's load.

**ABC got a 4 ps target.** ORFS takes the first `-period` of the SDC as picoseconds for ABC, so our 4.0 ns became 4 ps. `ABC_CLOCK_PERIOD_IN_PS` is now set.

**Synthesis mapped at the typical corner.** The platform's `LIB_FILES` is the tt view, and ORFS synthesises against it whatever `CORNERS` says. At the slow corner every gate is about 2.5 times slower, so config.mk overrides `LIB_FILES` with the slow view.

**The stock adders are ripple chains.** The platform's adder map builds every adder from `fa` and `ha` cells, which take 0.3 to 0.9 ns a bit at the slow corner, and the 18-bit phase adder and the PRBS counter are among the worst paths. We ran the flow once without the map on the RTL of ddb8078, and ABC then built the carries from `maj3` chains. At the start of the timing repair after CTS the worst setup slack was -10.17 ns without the map and -8.92 ns with it, so the map stays.

**Hold between ck250 and ck125.** ck125 reaches its registers through the divider, its root buffer and a tree of its own, about 1.8 ns after ck250 reaches its own at the slow corner. A ck250 register that fed a ck125 register directly (`lock_detect.lock` to `widen.word_valid`) missed hold by 0.98 ns at the slow corner and 0.38 ns at the fast corner in the routed layout. With both corners in one session the flow gives ck125 the slow corner's latency up to the divider at the fast corner too, so it saw a larger miss there and stopped without repairing it (RSZ-0064). The reports of `flow/corner_report.tcl` load one corner at a time and show the real miss. The flag now crosses from a copy on the falling edge of ck250, as the words do, which gives it half a cycle of margin.

**Floorplan repair on the reset nets.** Before placement the reset synchronisers drive about a thousand pins unbuffered, and the floorplan stage's setup repair spends some 40 s on their recovery paths without effect. Placement buffers them.

**The flow routed on one thread inside sign-off.** `flow/run.sh` took `NUM_CORES` from `nproc`, and sign-off runs its benches with `OMP_NUM_THREADS=1`, which `nproc` honours. In the first `.ci/run` with the flow bench, detailed routing ran with `-threads 1` and would have taken over an hour on its own. The script now takes `nproc --all`.
