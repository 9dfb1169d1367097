# Receiver logic

`rx_digital` closes the CDR loop on the lane's 250 MHz words, calibrates the four sampler offsets, widens the data to 16-bit words at 125 MHz with a PRBS7 checker behind them, and brings the lane up from reset under a sequencer with a register port. The loop arithmetic, the votes, the lock detector and the calibration search follow the loop note (*Clock and data recovery loop*). This note covers how the logic is built around them and what its testbench showed.

## Clocks and modules

There are three clocks. The loop runs on ck250 from the lane (4 ns, one update a cycle). The data path runs on ck125, which the logic divides from ck250 with one flop, so it needs no synchroniser against ck250. The sequencer and the registers run on `clk_cfg` (50 MHz), which is asynchronous to the lane and keeps running when the lane clock is missing. Each domain has its own reset synchroniser, so reset asserts at once and releases on the second edge of that domain's clock. The lane's lock flag reaches `word_valid` from a copy on the falling edge of ck250, like the words, because the word clock arrives at its registers through the divider and its own tree well after ck250.

| Module | Clock | Function |
|---|---|---|
| rx_alexander | ck250 | words and per-bit decisions on the falling edge, pair counts on the rising edge, word vote and counts summed from the pairs |
| rx_cdr_filter | ck250 | density hold, integral with its neighbours and clamp, the phase of every outcome, mean code |
| rx_pi_decode | ck250 | steering of the data and edge interpolators for the chosen code, registered |
| rx_lock_detect | ck250 | vote runs, lock windows and the longest runs, two and three cycles behind the filter |
| rx_offset_cal | ck250 | trim search of the four samplers with `cal_en` set |
| rx_widen | ck125 | two 8-bit words into 16-bit data and edge words, bit 0 the earliest |
| rx_prbs_check | ck125 | self-synchronising PRBS7 checker with a saturating count |
| rx_seq | clk_cfg | lane clock watchdog, line wait, calibration, acquisition and lock, with time-outs |
| rx_regs | clk_cfg | register block |
| rx_handshake, rx_sample, rx_sync, rx_reset_sync | both sides | crossings and resets |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ck250 | in | lane word clock |
| data[7:0], edges[7:0] | in | demux words, bit 0 the earliest (`edge` is a reserved word in Verilog, hence `edges`) |
| pid_therm[15:0], pid_sign[1:0] | out | data interpolator steering, sign bits {sq, si} |
| pie_therm[15:0], pie_sign[1:0] | out | edge interpolator steering, 16 codes after the data code |
| trim_d0, trim_d1, trim_e0, trim_e1 [7:0] | out | sampler trims, bit 7 the sign (set below zero), bits 6 to 0 the magnitude |
| cal_en | out | line cut off for calibration |
| clk_cfg, rst_n | in | register clock and the asynchronous reset, active low |
| cfg_addr[5:0], cfg_wdata[31:0], cfg_write | in | register port, a write taking effect on the clk_cfg edge that sees `cfg_write` |
| cfg_rdata[31:0] | out | read data, one clk_cfg cycle after the address |
| lock | out | high in the locked state, on clk_cfg |
| word_clk | out | ck125 |
| word_data[15:0], word_edge[15:0], word_valid | out | 16-bit words on word_clk, valid while the lane's lock detector holds lock |

## The loop stage

The demux changes its words 200 to 390 ps after ck250 rises. The logic takes every bit's decision (early, late, bad edge) straight from the `data` and `edges` ports and registers it with the words on the falling edge, half a cycle away from the change, so the ports need no hold repair. The bit before `data[0]` is the last bit of the word already held. On the next rising edge the decisions are added up in pairs, which is as much as the half cycle holds at the slow corner (see Problems met).

The filter cycle follows. The word's vote and transition count are summed from the pair counts, and the density hold compares the count with a margin taken from the history of earlier words. The filter keeps the integral one step up and one step down ready in registers, already clamped, and forms the phase of each outcome beside the vote: a zero vote, and a vote up or down with or without the hold. The vote and the hold pick one of them (or the forced or the kept phase), `rx_pi_decode` registers the steering of its code, and the phase and integral registers take the same outcome. The edge steering is the data steering moved on by one quadrant. Its sign pair steps along the Gray sequence 00, 01, 11, 10 and its thermometer is reversed and inverted.

A step of the integral from a neighbour back towards its middle returns to the integral itself unless the neighbour sits on the clamp, so only the outer neighbours need an adder. This holds because every acquisition starts from zero and the settings cannot change while the loop tracks (see Crossings), which keeps the integral inside the clamp.

The latency measured on the model is L = 3 updates: one from presenting a steering change to the first word sampled with it, and two in the logic from that word to the new steering (case `loop_latency`).

## Crossings

| From | To | What | How |
|---|---|---|---|
| clk_cfg | ck250 | force and forced code, calibration and tracking levels, calibration and acquisition counts (13 bits) | held copy with a request and acknowledge toggle |
| clk_cfg | ck250 | loop, lock and calibration settings | read in place, written only while the lane does not use them |
| ck250 | clk_cfg | calibration and acquisition counts seen by the lane (4 bits) | held copy with a request and acknowledge toggle |
| ck250, ck125 | clk_cfg | phase, integral, mean code, longest runs, PRBS error count (86 bits) | sampled on request and read in place |
| ck250 | clk_cfg | rail flags, trims | read in place once calibration has ended |
| ck250 | clk_cfg | ck250 divided by 16, and the lane's lock flag | two-flop synchronisers |
| clk_cfg | ck125 | PRBS count clear | toggle through a two-flop synchroniser |

The settings that the lane uses (`kp`, `ki`, `integ_limit`, `density_floor`, the lock settings and `cal_words`) cross without flops of their own. Their registers take no writes from the sequencer's entry into calibration until 16 `clk_cfg` cycles after calibration or tracking has ended, and the commands that start and stop the lane need less than half of that to arrive, so the lane never uses a setting while it changes. The timing of these paths is therefore not checked. A write in the locked period is dropped, which a read-back shows.

The sequencer sends levels (calibrate, track) and counts of its entries into calibration and acquisition, so that no entry is lost however quickly states follow each other. The lane clears the integral and restarts the lock windows on each new acquisition count and sends back the count it has seen. The sequencer takes lock only for the current count, which keeps a window that ends just after a time-out from raising lock for one window. The rail flags settle in the same lane cycle as the finished calibration count, which reaches the sequencer through its handshake, so they are stable when it reads them.

The read-only status is sampled rather than copied continuously. Writing `sample` toggles a request into the lane domain, where the status is taken into one register set. The `sampling` bit of STATUS stays high until the answer has come back, and from then the set does not change until the next request, so the register reads use it in place. A sample takes under 200 ns.

## Sequencer

| Code | State | Leaves for |
|---|---|---|
| 0 | idle | 1 when `run` is set |
| 1 | clock check | 2 after four edges of the divided lane clock |
| 2 | line wait | 3 after `line_wait` cycles (default 300,000, 6.0 ms) |
| 3 | calibrate | 4 when the search ends with no rail flag, 9 with one, 10 after `cal_timeout` cycles |
| 4 | acquire | 5 on lock, or itself again after `acq_timeout` cycles, counting retries |
| 5 | locked | 4 when lock falls |
| 8 | no lane clock | only by restart |
| 9 | calibration rail | only by restart |
| 10 | calibration time-out | only by restart |

In states 1 to 5 a watchdog counts `clk_cfg` cycles since the divided lane clock last toggled, and after `clock_timeout` cycles the state becomes 8. Every entry into state 4 clears the integral. Writing `restart` or clearing `run` returns to state 0.

## Registers

Addresses are word addresses on `cfg_addr`. Reserved bits read 0.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | ID | r | 0x464B0001 | identity |
| 0x01 | CONTROL | rw | 0x00000001 | [0] run, [1] restart (write 1), [2] clear the PRBS count (write 1), [3] force the code, [4] sample the lane status (write 1), [13:8] forced code |
| 0x02 | STATUS | r | | [3:0] state, [4] lock, [5] sampling, [11:8] rail flags (e1, e0, d1, d0 from bit 11 down), [23:16] acquisition retries |
| 0x03 | PHASE | r | | [17:0] phase (data code in [17:12]), [29:24] edge code |
| 0x04 | INTEGRAL | r | | integral in phase LSBs, sign extended |
| 0x05 | MEAN_CODE | r | | [5:0] mean code rounded, [27:16] mean code in 1/64 code, both modulo 64 |
| 0x06 | TRIMS | r | | [7:0] D0, [15:8] D1, [23:16] E0, [31:24] E1, as driven, valid outside calibration |
| 0x07 | VOTE_RUNS | r | | [7:0] longest run of +1 votes, [15:8] of -1 votes, saturating at 255 |
| 0x08 | PRBS_ERRORS | r | | [23:0] errors counted while the words are valid, saturating |
| 0x10 | KP | rw | 128 | proportional step, 2^-8 code |
| 0x11 | KI | rw | 16 | integral step, 2^-12 code per update |
| 0x12 | INTEG_LIMIT | rw | 630 | integral clamp, 2^-12 code per update, 0 to 32767 (larger values act as 32767) |
| 0x13 | DENSITY_FLOOR | rw | 16 | transitions in 16 words below which the integral holds |
| 0x14 | LOCK_WINDOW | rw | 256 | updates a lock window, 1 to 4095 |
| 0x15 | LOCK_MIN_TRANSITIONS | rw | 256 | transitions a window needs |
| 0x16 | RUN_LIMIT | rw | 16 | longest run of equal votes a window allows |
| 0x17 | LOCK_MAX_BAD_EDGES | rw | 8 | bad edges a window allows |
| 0x18 | LOCK_MIN_VOTES | rw | 1 | words voting +1, and words voting -1, that a window needs (0 turns the check off) |
| 0x19 | CAL_WORDS | rw | 16 | words counted before each calibration step, 1 to 255 |
| 0x1A | CLOCK_TIMEOUT | rw | 64 | clk_cfg cycles without a lane clock toggle |
| 0x1B | LINE_WAIT | rw | 300000 | clk_cfg cycles of bias and line settling |
| 0x1C | CAL_TIMEOUT | rw | 1000 | clk_cfg cycles for calibration |
| 0x1D | ACQ_TIMEOUT | rw | 5000 | clk_cfg cycles for one acquisition attempt |

PHASE, INTEGRAL, MEAN_CODE, VOTE_RUNS and PRBS_ERRORS read the last sample of the lane status, so a read of fresh values first writes `sample` and waits for `sampling` to clear. The settings from KP to CAL_WORDS take writes only while the lane does not use them (see Crossings). The other registers take writes at any time. A code force holds the phase at the forced code with no fraction, so the steering at any code can be read from the lane ports. Tracking resumes from that code when the force is released.

## Lock

The lock criterion is the loop note's (*Clock and data recovery loop*, Lock), including the `lock_min_votes` condition. The detector registers the vote, counts and commands of each update once, counts the vote runs in the next cycle, and adds the update to its window sums a cycle after that, together with the run as it stood after the update. At the end of a window the totals are registered and judged over two more cycles, so lock rises and falls four cycles after the filter's update for the window's last word. A new acquisition clears it at once.

In the lock cases the longest vote runs after lock were 7 to 9 updates against a `run_limit` of 16.

## Offset calibration

The search follows the loop note (*Clock and data recovery loop*, Offset calibration). Each sampler's count is kept as ones minus zeros, so its sign is the decision and no comparison against `cal_words` is needed. After each trim change the search skips 8 words, because the demux, the capture and the count still hold about four words of decisions made with the old trim. It then counts `cal_words` words and takes one more cycle to step the trims, and the rail flags are set a cycle after the last step. It takes 7 x (8 + 16 + 1) + 1 = 176 words, 0.7 us, at the defaults. The search uses the falling-edge words, taken once more on the rising edge and counted a cycle later.

## Mean code

The lane deck runs open loop at one code, so the logic keeps the mean of the applied data code over blocks of 64 updates (*Clock and data recovery loop*, Code for the transistor lane). Each code is unwrapped against the block's first code, so a loop dithering across 63 and 0 averages near 0 and not 32. The steps, the unwrapped offsets, their sum and the final mean each take one add in their own cycle, behind the phase register and off the loop. For example the codes 63, 63, 63, 0, 0, 1, 0, 0 repeated give 63.75, which the register rounds to 0.

## Testbench

`make logic` runs `benches/logic.py`, which builds the cocotb bench on Icarus, runs every case around the model with the typical parameter file `tests/cases/model_tt.params`, then runs the reset test. The bench steps the model once per ck250 cycle through its C interface. It passes the steering, trims and `cal_en` that the logic drives 300 ps after ck250 rises, and presents the model's words from then until the next edge. Lock time counts 125 MHz word clocks from the sequencer's entry into acquisition to the `lock` port. Lock cases start with the line wait set to 20 cycles, and each checks 512 word clocks (8,192 bits) of PRBS after lock. Reads of the lane status sample it first. `benches/logic/runner.py` also gives `lock_time(params)`, the worst lock time on any parameter file, and `lane_settings(params)`, the mean code, trims and steering after lock.

The figures below are model figures, from one run of `benches/logic.py` on the model library of this tree (26 cases, 3 min 25 s of CPU).

| Case | Result |
|---|---|
| lock at +300 and -300 ppm, start phases 0 to 7/8 UI (16 cases) | all locked in 148 or 278 word clocks (worst 278, limit 4,000), with 0 PRBS errors in 8,192 bits each |
| calibration with D1's offset at 300 mV, beyond the trim's reach | state 9, rail flag of D1 alone, lock never set |
| lock, 50 us of dead-line noise, PRBS at +300 ppm again | lock dropped within two windows and stayed down through the noise, integral 282 (clamp 630), relock in 274 word clocks, 0 PRBS errors |
| the 14 mixed combinations of static sampler outputs, 1,024 updates each | no lock, largest integral 630 |
| ck250 held low from reset, and stopped after lock | state 8 both times, `lock` low |
| silent line, 2,048 updates of acquisition | no lock |
| dead-line noise, 2,048 updates of acquisition | no lock |
| PRBS15 payload at +300 ppm | locked in 278 word clocks, held for 512 |
| loop latency L | 3 updates (model 1, logic 2), limit 3 |
| a write to KP in lock, and one with `run` cleared | dropped in lock, taken when stopped |
| default line wait, and a bring-up from reset at it | 300,000 cycles (6.0 ms), locked 6.004 ms after reset with 0 PRBS errors |
| reset test (Icarus) | 0 unknown output bits in reset and after its release |

With `LOCK_MIN_VOTES` at 0 the static case set lock with three of those combinations (d0 1 d1 0 e0 0 e1 0, d0 0 d1 1 e0 0 e1 0 and d0 0 d1 1 e0 1 e1 1). We ran that once on this RTL with a copy of the bench that clears the register.

`tests/test_rtl.py` holds `rx_cdr_filter` against the model's own filter (`fk_filter_update`) on the recorded vote stream `tests/cases/votes.txt`, written by `benches/logic/make_votes.py`. It does this at the default settings and at kp 255, ki 200, integ_limit 1000, density_floor 30, and the stream reaches both clamps, the hold and the wrap. The same file tests the mean code across the wrap, `rx_pi_decode` at all 64 codes against the quadrant table, the Alexander vote on hand-made words presented as the demux does (including the carry from bit 7 into the next word), the PRBS checker's counts, the reset test on a planted unknown bit, and the latency measurement on a stand-in lane with a known delay. `tests/test_logic_runner.py` runs `lane_settings` on the typical parameters and checks the steering against the quadrant table at the code it returns, and the trims, which must end within 4 steps of zero because those parameters have no sampler offsets.

## Synthesis and timing

`make rtl` synthesises `rx_digital` with Yosys (`read_slang`) to 6,859 generic cells, 1,189 of them flops, and fails on any warning. Yosys's default ABC script includes `scorr`, which warns about every purely combinational network, so the target runs the same script without it. Most of the saving is in the crossings. The settings are read in place and the status is sampled, where both used to be held in full on each side. The filter is the largest block (about 2,600 cells), and most of it is the five outcome adders and the four steps of the integral's neighbours, which are there for timing.

We timed netlists mapped to sky130_fd_sc_hd against the ss_100C_1v60 Liberty by Yosys and ABC, with high-fanout nets buffered by OpenROAD but no placement, in OpenSTA with ideal clocks, a derate of 1.05 on late and 0.95 on early paths, 4 ns on ck250 and the words arriving 0.2 to 0.39 ns after ck250. The reset nets are not judged here, because they are buffered only in the flow. Two ABC scripts were used, yosys's default with a 4 ns target and one that balances the logic before mapping, and the second gave the figures below. These are unplaced netlist figures, not the flow's.

| Worst slack (ns) | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| ck250 setup | -3.73 | 1.23 |
| ck250 hold | 0.61 | 0.19 |
| from `data` and `edges`, setup | 0.41 | 1.23 |
| from `data` and `edges`, hold | 2.22 | 2.21 |
| ck125 setup | 2.43 | 6.34 |
| clk_cfg setup | 13.62 | 18.13 |

The stock ORFS flow (`flow/run.sh`, flow note) places and routes this RTL with no route violation. Timed routed with one corner loaded at a time, it gave the figures below (own run of the flow on this RTL before the lock flag moved to the falling edge, 4 cores, extracted parasitics). The worst setup path runs from `filter.phase[0]` to `pi_decode.pid_therm[6]`.

| Worst slack (ns), routed | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup | -8.21 (393 endpoints) | 0.17 |
| hold | -0.98 (the lock flag into `word_valid`) | -0.38 (the same path) |

The constraints for the flow must declare `clk_cfg` asynchronous to ck250 and ck125, because the settings, the sampled status, the rail flags and the trims are read in place across them. With yosys's default script the ck250 setup slack at ss_100C_1v60 is -8.56 ns. The ck250 loop does not meet 4 ns at the slow corner (see Problems met). The paths from the ports pass with half a cycle of hold margin.

## Problems met

**The vote did not fit in half a cycle.** We took the words on the falling edge and worked out vote, transition count and bad edges for the next rising edge. At ss_100C_1v60 that half cycle missed by about 2.5 ns in the unplaced check, because a popcount and compare of eight decisions is some 15 gates deep and a gate there takes 0.2 to 0.4 ns. We now take each bit's decision from the ports before the falling edge, add pairs in the half cycle and finish the sums in the filter cycle, beside the outcome adders.

**The loop stage misses 4 ns at the slow corner (open).** The filter cycle must add an integral to the 18-bit phase, select by the vote and decode the code before the steering register, and the integral's neighbours must add, clamp and select. The 3-update latency leaves no register to add in the loop, and retiming cannot help, because the phase update feeds itself every cycle. We made three attempts, each bit-exact with the model's filter (`tests/test_rtl.py`) and with L = 3, and kept none of them in the tree. Their figures are from an unplaced check (Yosys and ABC with the flow's speed script and a 4 ns target, OpenSTA with ideal clocks, the derates, constraints and corners above) and from the flow.

- A, increments in registers. Each outcome's phase increment was held in registers, so each outcome became a two-operand prefix add, and the fraction's carry picked between two code sums. Unplaced the ck250 setup slack went from -9.07 to -9.27 ns, because ABC mapped the 12-bit carry as a chain of 14 majority gates and the vote was still summed in the filter's cycle.
- B, the outcome on the falling edge. The vote, the count and the density hold get the full cycle from the decisions and are registered as one of five outcomes on the next falling edge, and every outcome's code is decoded for both carries of the fraction, so the outcome and the carry only pick. The loop path improved to -3.99 ns unplaced. Routed (flow/run.sh, 10,526 cells after synthesis) the worst ck250 path at ss_100C_1v60 was the mean code at -5.08 ns, ck125 missed by 1.43 ns in the PRBS count, and the logic bench gave the same summary as this RTL. The flow took 70 min of wall time and 122 min of CPU on two cores.
- C, B with every wide sum and comparison built as a Kogge-Stone adder whose tree levels are kept nets, the values derived from the settings registered one add per cycle and a reset synchroniser on the falling edge. ABC maps every path to the delay of the longest one it sees and rates majority and wide OR cells as fast, although they take 0.7 to 1.0 ns each at ss_100C_1v60, so any adder off that path became a chain of `maj3` cells. C gave -3.52 ns unplaced, but after global routing in the flow the worst path was the vote into the outcome register at -4.86 ns, built from the flow's extracted full adders, with 18,241 cells after synthesis. Its logic bench passed every case up to the loop latency with the same figures, and the longer cases had not finished in an hour of Icarus time, because the kept adder trees slow the simulation.

From the phase register to the steering register an update needs the 12-bit carry (a level of generate and propagate and four of and-or), the pick of carry and outcome with a fanout of about 24, and the 12-way selection, with the 6-bit code sum and its decode beside the carry. That is 10 to 12 levels on the best structure. At ss_100C_1v60 with the 1.05 derate a flop costs about 1.1 ns, so 4 ns leaves 2.9 ns. That holds 10 to 12 inverting two-input gates at low fanout (0.15 to 0.3 ns each), but only three or four of the majority, full-adder and wide OR cells (0.7 to 1.1 ns) that ABC and the flow's adder extraction put on these paths. The row therefore stays open with the routed figure of this RTL.

What would close it is a filter that updates once per 125 MHz word. With 8 ns per update C's structure would meet the period unplaced. The loop would still take 3 updates, but of 16 UI each, 48 UI instead of 24, and the design review's R1 fix asks for updates on ck250, so R1's recurrence would have to be run again at 3 word clocks with a smaller proportional step before such a loop could replace the present one.

**The lock flag broke hold into the word clock.** In the routed runs `lock_detect.lock` on ck250 fed `widen.word_valid` on ck125 with no logic between them, and ck125 reaches its registers through the divider flop and a tree of its own about 1.8 ns after ck250 at ss_100C_1v60. Hold missed by 0.98 ns there and 0.38 ns at ff_n40C_1v95, and the flow's hold repair did not fix it. A copy of the flag on the falling edge of ck250 now feeds `word_valid`, as the words already do.

**Static samplers could pass the lock windows.** With only the first three conditions of the lock criterion, D0 unequal to D1 and E0 equal to E1 tie every word's vote with eight transitions and no bad edge, and the static case locked. The `lock_min_votes` condition was added, and the loop note now includes it.

**Lock stayed up when ck250 stopped.** The lane's lock flag freezes with its clock, so the synchronised flag stayed high after the lane clock stopped. The `lock` port now follows the sequencer's locked state, which the watchdog ends.

**Synthesis warnings from ABC.** See Synthesis and timing.
