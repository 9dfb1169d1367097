# Receiver logic

`rx_digital` closes the CDR loop on the lane's 250 MHz words, calibrates the four sampler offsets, widens the data to 16-bit words at 125 MHz with a PRBS7 checker behind them, and brings the lane up from reset under a sequencer with a register port. The loop arithmetic, the votes, the lock detector and the calibration search follow the loop note (*Clock and data recovery loop*). This note covers how the logic is built around them and what its testbench showed.

## Clocks and modules

There are three clocks. The loop runs on ck250 from the lane (4 ns, one update a cycle). The data path runs on ck125, which the logic divides from ck250 with one flop, so it needs no synchroniser against ck250. The sequencer and the registers run on `clk_cfg` (50 MHz), which is asynchronous to the lane and keeps running when the lane clock is missing. Each domain has its own reset synchroniser, so reset asserts at once and releases on the second edge of that domain's clock. The lane's lock flag reaches `word_valid` from a copy on the falling edge of ck250, like the words, because the word clock arrives at its registers through the divider and its own tree well after ck250.

| Module | Clock | Function |
|---|---|---|
| rx_alexander | ck250 | words and per-bit decisions on the falling edge, pair counts on the rising edge, word vote and counts registered on the next |
| rx_cdr_filter | ck250 | the data code held as its steering, proportional fraction, fine accumulator, frequency register once a batch with the density hold and clamp, binary code, mean code |
| rx_pi_decode | ck250 | steering of a forced code, registered with the force |
| rx_lock_detect | ck250 | vote runs, lock windows and the longest runs, two and three cycles behind the filter |
| rx_offset_cal | ck250 | trim search of the four samplers with `cal_en` set |
| rx_widen | ck125 | two 8-bit words into 16-bit data and edge words, bit 0 the earliest |
| rx_prbs_check | ck125 | self-synchronising PRBS7 checker with a saturating count |
| rx_seq | clk_cfg | lane clock watchdog, line wait, calibration, acquisition and lock, with time-outs |
| rx_regs | clk_cfg | register block |
| rx_handshake, rx_sample, rx_sync, rx_reset_sync | both sides | crossings and resets |
| rx_clock_gate | any | latch-based clock gate (see Clock gating) |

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

In the next cycle the pairs are summed into the word's vote, transition count and bad-edge count, which are registered for the filter and the lock detector. The sums are built as levels, without adders (loop note, Problems met).

The filter cycle follows (loop note, Filter). The data code is held as its steering, which drives `pid_therm` and `pid_sign` straight from registers, and each update moves it by one code at most. The state one code up and one code down is formed from the registers, the outcome of the update for each of the three votes is kept decoded in registers, and the registered vote picks the outcome, which picks the state. The edge steering is the data state rewired one quadrant on, its thermometer reversed and inverted and its sign pair {sq, si} taken as {si, ~sq}. The frequency register changes once every four updates over a declared multicycle path. `rx_pi_decode` decodes a forced code into its steering and registers it with the force, so the filter loads a forced code from registers. The update enable is registered in `rx_digital` from the inputs of the tracking, clear and force registers.

The latency is L = 5 updates, two in the lane and three in the logic (loop note, Latency; case `loop_latency`). The lane takes two because the routed logic drives the steering about 3 ns after ck250 at the slow corner.

## Crossings

| From | To | What | How |
|---|---|---|---|
| clk_cfg | ck250 | force and forced code, calibration and tracking levels, calibration and acquisition counts (13 bits) | held copy with a request and acknowledge toggle |
| clk_cfg | ck250 | loop, lock and calibration settings | read in place, written only while the lane does not use them |
| ck250 | clk_cfg | calibration and acquisition counts seen by the lane (4 bits) | held copy with a request and acknowledge toggle |
| ck250, ck125 | clk_cfg | code and fractions, integral, mean code, longest runs, PRBS error count (86 bits) | sampled on request and read in place |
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
| 0x03 | PHASE | r | | [5:0] data code (the binary code, one update behind the steering), [7:6] proportional fraction in quarter codes, [9:8] the integral step that waits (two's complement, -1 to 1), [21:10] fine accumulator in 2^-12 code (carries still in flight left out), [29:24] edge code |
| 0x04 | INTEGRAL | r | | frequency register in 2^-12 code per update, sign extended |
| 0x05 | MEAN_CODE | r | | [5:0] mean code rounded, [27:16] mean code in 1/64 code, both modulo 64 |
| 0x06 | TRIMS | r | | [7:0] D0, [15:8] D1, [23:16] E0, [31:24] E1, as driven, valid outside calibration |
| 0x07 | VOTE_RUNS | r | | [7:0] longest run of +1 votes, [15:8] of -1 votes, saturating at 255 |
| 0x08 | PRBS_ERRORS | r | | [23:0] errors counted while the words are valid, saturating |
| 0x10 | KP | rw | 2 | [1:0] proportional step in quarter codes, 1 or 2 (a write of 0 or 3 leaves it unchanged) |
| 0x11 | KI | rw | 16 | [7:0] integral step, 2^-12 code per update per vote |
| 0x12 | INTEG_LIMIT | rw | 630 | [10:0] integral clamp, 2^-12 code per update, 0 to 2047 |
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

PHASE, INTEGRAL, MEAN_CODE, VOTE_RUNS and PRBS_ERRORS read the last sample of the lane status, so a read of fresh values first writes `sample` and waits for `sampling` to clear. The settings from KP to CAL_WORDS take writes only while the lane does not use them (see Crossings). The other registers take writes at any time. A code force holds the code state at the forced code with no fraction, so the steering at any code can be read from the lane ports. Tracking resumes from that code when the force is released.

## Lock

The lock criterion is the loop note's (*Clock and data recovery loop*, Lock), including the `lock_min_votes` condition. No register of the detector depends on itself through more than a nibble of carry in one ck250 cycle, and the detector is a pipeline that takes one update a cycle.

| Stage | Registers | Work |
|---|---|---|
| inputs | `high`, `low`, `opens`, `continues`, counts, `active` | the vote is classified against the run before it, so the next stage only steps |
| run | `run_length`, `run_carry`, `run_full` | the run in two nibbles, the carry into the upper one and the saturation at 255 decided a cycle ahead |
| limit | `at_limit`, `over`, copies of the update | `run_length == run_limit` registered and taken by the next update, which is the one that can pass the limit |
| window | `left`, `last`, `reload`, the sums | the window position counted down in three Johnson-coded nibbles, the sums in carry-save form |
| groups | `*_groups` | generate and propagate of each sum in four nibble groups |
| signs | `enough_*`, `few_bad_edges`, `run_ok` | the sign of each total |
| verdict, lock | `passed`, `lock` | |

A Johnson-coded nibble is a ring of 8 flops that shifts in its inverted end bit, so a step needs no logic and each of the 16 values is told by two adjacent bits. The window sums (transitions, bad edges, words voting +1 and words voting -1) are each kept as a sum vector and a carry vector, so adding an update costs one full adder per bit. Each starts from minus its limit, transitions and votes from -limit and bad edges from -limit - 1, so the window passes on a sum when its total is not negative (for bad edges, when it is negative), and only the sign of the total is ever resolved. A window holds at most 4096 words, which the 14-bit vote sums cover, so they no longer saturate at 255.

Lock rises and falls seven cycles after the filter's update for the window's last word, three more than in the detector with binary sums. A restart (a new acquisition or the end of tracking) clears lock in the next cycle and drops any verdict still in the pipeline. On the same recorded streams the two detectors gave the same rises and falls, the new one three cycles later except for the falls on a restart, which came at the same cycle (own comparison in Icarus of the committed detector and this one, three runs on streams of `tests/test_rtl_counters.py`).

The longest runs for the registers are cleared by a new acquisition and by a rise of lock. After a clear the record is taken from the run in progress, and from then a run can pass the record only by growing one past it, so the record follows the run while the run holds it, and an equality compared a cycle ahead tells when an extended run has reached the record. In the 16 lock cases of one `make logic` run on the working copy of this change the longest vote runs after lock were 8 to 11 updates, against a `run_limit` of 16.

`tests/test_rtl_counters.py` runs the detector in Icarus (`benches/logic/lock_tb.sv`) against a model of the criterion, the latency and the longest runs, and compares lock and both runs after every edge: a locked loop, a window failing on each criterion alone, a run of exactly `run_limit` and one of one more, a run saturating at 255, sums of 32,760 transitions and bad edges and 255 votes against limits at and one beyond them, windows of 1, 2, 3 and 4096 updates, a restart with a verdict in the pipeline, the longest runs across a rise of lock, and random streams.

## Offset calibration

The search follows the loop note (*Clock and data recovery loop*, Offset calibration), step for step. Each sampler's balance counts ones minus two in every word, so its sign is the decision and no comparison against `cal_words` is needed. It is kept in carry-save form, and the first counted word is added to -1, so that a positive balance leaves the sign clear. GROUP and DECIDE resolve the sign (carries of nibble groups, then the sign) and STEP applies it. The trims are held as sign and magnitude: the first step sets the sign and a magnitude of 64, and step k then keeps or clears bit k + 1 of the magnitude and sets bit k, which is the binary search with no adder. The words of each phase are counted down in two Johnson-coded nibbles.

A new count starts the search a cycle later. After each trim change the search skips 8 words, because the demux, the capture and the count still hold about four words of decisions made with the old trim. It then counts `cal_words` words and takes three more cycles to decide and step the trims, and the rail flags are set a cycle after the last step. It takes 7 x (8 + 16 + 3) + 1 = 190 words, 0.76 us, at the defaults, 14 more than the search with binary counts. In `benches/logic/offset_tb.sv` the finished count came back 192 cycles after the new one at `cal_words` 16, and the trims and rail flags matched a model of the search at `cal_words` 1, 16, 255 and 0. The search uses the falling-edge words, taken once more on the rising edge and counted a cycle later.

A `cal_words` of 0 counts 256 words, outside the register's range of 1 to 255. The binary search with an 11-bit count of ones minus zeros overflowed there (up to 1,024) and drove every trim to a rail in the same testbench. The balance in ones minus two reaches at most 512.

## Mean code

The lane deck runs open loop at one code, so the logic keeps the mean of the applied data code over blocks of 64 updates (*Clock and data recovery loop*, Code for the transistor lane). Each code is unwrapped against the block's first code, so a loop dithering across 63 and 0 averages near 0 and not 32. The offset from the first code counts up and down with the binary code, the block sum is carry-save, and its carries are added back one bit a cycle once a block, so none of it has a carry chain. For example the codes 63, 63, 63, 0, 0, 1, 0, 0 repeated give 63.75, which the register rounds to 0.

## Clock gating

Most of the logic's power is clock: every register on ck250 takes about 45 fJ a cycle whether its value changes or not (flow note, Power). Register groups that sit still in mission mode therefore take their clock through `rx_clock_gate`, a latch-based gate. The enable passes a latch while the clock is low and is ANDed with the clock, so a change of the enable in the high phase can neither cut a pulse nor add one. In the flow the module is the kit's integrated gate `sky130_fd_sc_hd__dlclkp_1`, selected by the define `RX_DIGITAL_KIT_CELLS` that `flow/config.mk` sets. Icarus and `make rtl` see the same latch and AND written out.

A gated register takes an edge exactly when its enable was high at the end of the low phase before it, as a register with a load enable would. Each enable below is high in every cycle in which a register of its group would change, apart from counters of the calibration that nothing reads (see below), so the gated group computes what it computed with an open clock, bit for bit.

| Group | Clock | Registers | Enable |
|---|---|---|---|
| offset calibration search (`offset_cal.search_clock`) | ck250 | 237 | `run`, or `run` in any of the last four cycles |
| status copy of the lane (`status_sample.copy_clock`) | ck250 | 63 | a sample request pending (`request_sync != taken`) |
| mean code block (`filter.block_clock`) | ck250 | 35 | the first update of a block, carries left in the block sum, or the copy into `mean_code` |
| forced code and its steering (`pi_decode.code_clock`) | ck250 | 23 | a new code (`code != forced_code`) |
| command copy in the lane (`command_crossing.copy_clock`) | ck250 | 14 | a new command (`request_sync != acknowledge`) |
| settings registers (`regs.write_clock`) | clk_cfg | 183 | `cfg_write` |

The register counts are the sinks of each clock net in CTS of the flow run in the flow note (Power). Of the 996 registers on ck250 372 are gated, and 183 of the 322 on `clk_cfg`. In mission mode `run` of the calibration is low, no sample or command is on its way, and the settings take no writes.

Some registers stay on the open clock on purpose. `cal_en` and the four trims drive ports, whose output delay counts from ck250 at the port, and a register behind a gate sees its clock later by the gate and its own tree (flow note, Clock gates). `cal_en` is therefore a register of its own with the search's conditions (cleared while `run` is low, set when a search starts, cleared in CHECK). `forcing` in `rx_pi_decode` stays ungated because it lies on the filter's longest paths. The command pulses of `rx_regs` (`restart`, `prbs_clear`, `sample`) must fall again in the cycle after a write, and `cfg_rdata` follows the address.

The edges of the enables are where the care is needed.

- Calibration. The gate opens on the first edge that sees `run` high, so `starting` is decided on that edge as before. When `run` falls, the state goes to IDLE on the first edge, and on the second the trim write strobes clear and the trims take their last write. The gate keeps the clock for four edges. The word count, the balances and the captured words ran on unused with an open clock. A search reloads the count when it starts and the balances when COUNT begins, and the captured words are read only while `cal_en` is set, from the second edge after the gate has opened, so none of their frozen values is ever read.
- Status and command copies. The enable is the copy's own load condition, so a cycle without it changed nothing before.
- Forced code. The steering registers always hold the steering of `forced_code`, from reset on, so in a cycle with `code == forced_code` the load would write the values already held.
- Mean code block. Outside the first update of a block the resolved sum adds its carries back, which changes nothing once they are all zero, and `mean_code` loads only at count 16.
- Settings. They change only in a cycle with `cfg_write`. The host's `cfg_write` is timed against `clk_cfg` like the data (input delay 0.5 to 10 ns), so it reaches the gate's latch well before the next edge.

`benches/logic/clock_gate_tb.sv` drives the gate with a random enable that changes at random times in both phases of the clock (4,000 cycles, three seeds, in `tests/test_rtl.py`). It counts the gated rising edges against the cycles whose enable was high at the end of the low phase and flags any gated edge away from a clock edge. Each seed passed every one of its 1,936 to 2,013 enabled edges, none of its 1,990 to 2,066 disabled ones, and no edge out of place. The same bench with a plain AND in place of the gate finds misplaced edges, which the test also checks.

`make logic` on the working copy of 6d02588 with the gates printed the same line for every one of its 26 cases as on the same working copy without them (lock times, vote runs, integrals, states and rail flags), and the reset test found no unknown output bit (own runs, 385 and 505 CPU s, run side by side). On the routed netlist of the flow run with the gates, `make logic-gates` gave the same lane settings as the ungated layout (flow note, Gate-level simulation). `tests/test_rtl.py` and `tests/test_rtl_counters.py` still hold the filter against the model and the calibration against its reference with the gates in place.

## Testbench

`make logic` runs `benches/logic.py`, which builds the cocotb bench on Icarus, runs every case around the model with the typical parameter set `model/corners/tt.params` (built into the library too), then runs the reset test. The bench steps the model once per ck250 cycle through its C interface. It passes the steering, trims and `cal_en` that the logic drives 300 ps after ck250 rises, and presents the model's words from then until the next edge. Lock time counts 125 MHz word clocks from the sequencer's entry into acquisition to the `lock` port. Lock cases start with the line wait set to 20 cycles, and each checks 512 word clocks (8,192 bits) of PRBS after lock. Reads of the lane status sample it first. `benches/logic/runner.py` also gives `lock_time(params)`, the worst lock time on any parameter file, and `lane_settings(params)`, the mean code, trims and steering after lock.

The figures below are model figures, from one run of `make logic` on the working copy of commit 48641b6 with the steering delay of 3.2 ns and L = 5, and its typical parameter file regenerated there (26 cases, 0 failures, 448 CPU s). The same cases at L = 4 on the commit itself gave the same lock times.

| Case | Result |
|---|---|
| lock at +300 and -300 ppm, start phases 0 to 7/8 UI (16 cases) | all locked in 150 or 278 word clocks (worst 278, limit 4,000), with 0 PRBS errors in 8,192 bits each, longest vote runs after lock 8 to 11 |
| calibration with D1's offset at 300 mV, beyond the trim's reach | state 9, rail flag of D1 alone, lock never set |
| lock, 50 us of dead-line noise, PRBS at +300 ppm again | lock dropped within two windows and stayed down through the noise, integral -198 (clamp 630), relock in 274 word clocks, 0 PRBS errors |
| the 14 mixed combinations of static sampler outputs, 1,024 updates each | no lock, largest integral 630 |
| ck250 held low from reset, and stopped after lock | state 8 both times, `lock` low |
| silent line, 2,048 updates of acquisition | no lock |
| dead-line noise, 2,048 updates of acquisition | no lock |
| PRBS15 payload at +300 ppm | locked in 278 word clocks, held for 512 |
| loop latency L | 5 updates (model 2, logic 3) |
| a write of 1 to KP in lock, one with `run` cleared, then writes of 3 and 0 | dropped in lock, taken when stopped, 3 and 0 left KP at 1 |
| default line wait, and a bring-up from reset at it | 300,000 cycles (6.0 ms), locked 6.004 ms after reset with 0 PRBS errors |
| reset test (Icarus) | 0 unknown output bits in reset and after its release |

With `LOCK_MIN_VOTES` at 0 the static case set lock with three of those combinations (d0 1 d1 0 e0 0 e1 0, d0 0 d1 1 e0 0 e1 0 and d0 0 d1 1 e0 1 e1 1). We ran that once on this RTL with a copy of the bench that clears the register.

`tests/test_rtl.py` holds `rx_cdr_filter` against the model's own filter (`fk_filter_update`) on the recorded vote stream `tests/cases/votes.txt`, written by `benches/logic/make_votes.py`, register by register at every update: the code state, the edge steering, the fraction, the pending step, the fine accumulator with its carries, the integral, the batch and the binary code. It does this at the default settings and at kp 1, ki 200, integ_limit 2047, density_floor 30, checks that the step is one code at most and that the state matches the quadrant table at the binary code, and counts in the stream the integral steps that wait inside runs of equal votes, both clamps, the batches held by the density floor and the wraps from 63 to 0 and from 0 to 63. A second stream steps the code through all 64 codes both ways. The same file tests the mean code across the wrap, `rx_pi_decode` at all 64 codes against the quadrant table, the Alexander vote on hand-made words presented as the demux does (including the carry from bit 7 into the next word) and on 600 random words against the reference, the PRBS checker's counts, the reset test on a planted unknown bit, and the latency measurement on a stand-in lane with a known delay. `tests/test_logic_runner.py` runs `lane_settings` on the typical parameters and checks the steering against the quadrant table at the code it returns, and the trims, which must end within 4 steps of zero because those parameters have no sampler offsets.

## Synthesis and timing

`make rtl` synthesises `rx_digital` with Yosys (`read_slang`) to generic cells and fails on any warning. Yosys's default ABC script includes `scorr`, which warns about every purely combinational network, so the target runs the same script without it. The settings are read in place and the status is sampled, where both used to be held in full on each side, which keeps the crossings small.

The flow's own synthesis (the unplaced check below) gives the lock detector 286 flops, the offset calibration 274 (270 before its clock gate) and the PRBS checker 73, where the binary counts of the committed tree had 159, 156 and 37. The carry-save sums with their sign stages, the Johnson-coded counts and the registered decisions cost these registers, and they keep every recurrence of those blocks within a few gates.

The stock ORFS flow (`flow/run.sh`, flow note) places and routes the RTL of the committed tree with no route violation. Timed routed with one corner loaded at a time, it gave the figures below (own run of the flow on this RTL before the lock flag moved to the falling edge, 4 cores, extracted parasitics). The worst setup path runs from `filter.phase[0]` to `pi_decode.pid_therm[6]`.

| Worst slack (ns), routed | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup | -8.21 (393 endpoints) | 0.17 |
| hold | -0.98 (the lock flag into `word_valid`) | -0.38 (the same path) |

The constraints for the flow must declare `clk_cfg` asynchronous to ck250 and ck125, because the settings, the sampled status, the rail flags and the trims are read in place across them. With yosys's default script the routed ck250 setup slack of the committed tree at ss_100C_1v60 was -8.56 ns, so its loop did not meet 4 ns at the slow corner (see Problems met). The flow has not been run on the reworked logic, whose first measure is the unplaced check below. The paths from the ports pass with half a cycle of hold margin.

## Unplaced timing check

`make timing` times `rx_digital` without placement in about a minute, so that a slow recurrence shows up before the 30-minute flow. `flow/unplaced.sh` runs the flow's own synthesis (`make synth` of the ORFS Makefile with `flow/config.mk`) into `build/timing/orfs`, so the netlist has the flow's Liberty, ABC target and instance names. `flow/unplaced.tcl` then loads it in OpenROAD with both corners' Liberty, `flow/constraint.sdc` (derates and multicycle paths included) and the platform's `setRC.tcl`, and writes the worst path to every timed endpoint at both corners into `build/timing/unplaced.rpt`. Clocks are ideal and there are no wires. `flow/unplaced.py` reads that report and prints the table, which `flow/unplaced.sh` also keeps in `build/timing/table.txt`.

The table has one row per recurrence, a named group of registers that feed themselves, with the worst setup slack of any path ending in the group at ss_100C_1v60 and that path's start and end. Below it come the worst setup and hold slack of each clock at both corners, recovery and removal included, with their paths. The target fails when the report is missing or has a line it cannot read, when a pattern of a row matches no timed register, and on any negative slack in the table. The groups are the `RECURRENCES` table at the top of `flow/unplaced.py`, by register name (the instance name without bit index and cell suffix, such as `lock_detect.run_length` for `lock_detect.run_length[4]$_DFFE_PN0P_`) with shell wildcards. Every pattern must match, so a renamed register fails the check rather than leaving its row quietly. `tests/test_timing.py` tests the parser on hand-written reports in `tests/cases/timing_*`.

Before timing, the check removes ABC's buffers and buffers the fanout by gain (`remove_buffers`, `repair_design -pre_placement`). The flow's timing-driven placement removes ABC's buffers too, and ABC leaves high-fanout selects on chains of buffers with ten loads each, which put 1.2 ns on the start select of the window sums. Plain `repair_design` has no wires to work with before placement and left each reset net on one flop, at -10 ns of recovery slack.

These are unplaced figures, not the flow's. In the project's earlier runs the flow added 1.1 to 1.3 ns of wire and skew to the unplaced worst path, so we aim at +1.3 ns on every ck250 recurrence, and a row below that is marked in the table. The check repairs no timing, whereas the flow does. ABC maps to a 4,000 ps target between registers, which does not count their clock-to-Q and setup (about 1.05 ns together), so on any path that passes its own estimate it keeps small, slow cells, such as an `or4_1` at 1.2 ns or a full-adder sum at 1.1 to 1.2 ns. The figures of such paths are pessimistic.

Setup slack at ss_100C_1v60 (ns), from `make timing` on the committed tree at bba7408 (its RTL and SDC with these scripts, 51 CPU s) and on the working copy of this change (44 CPU s). The filter's rows are left out here, because they change with its rework.

| Row | Registers | Committed | Working copy |
|---|---|---|---|
| lock run length | `run_length`, carry and saturation flags, the limit comparison | -1.33 | 1.27 |
| lock window position | `left` and its flags, or the binary `window_count` | -0.25 | 1.28 |
| lock window sums | the four sums, `exceeded` | -4.59 | 1.49 |
| lock totals | sign stages, `passed`, `lock`, or the binary totals | -4.59 | 1.52 |
| lock longest runs | `run_*_longest` and their flags | -2.39 | 1.42 |
| PRBS count (ck125) | the count, its carry and flags | -3.18 | 2.16 |
| PRBS word sum (ck125) | `halves`, or `counted` | -1.45 | 1.50 |
| offset calibration counts | the balances and their sign groups, the word count | -2.11 | 1.32 |
| offset calibration search | state, steps, decisions and trims | -2.79 | 1.52 |
| sequencer timer (clk_cfg) | `timer`, `quiet` | 9.71 | 9.58 |

In the same runs the worst clk_cfg setup slack was 6.82 and 6.77 ns, so the sequencer and the registers were left as they were. Hold slack was positive at both corners in both runs: 0.19 ns on ck250, 0.14 to 0.16 ns on ck125 (removal of the word reset) and 0.20 ns on clk_cfg at ff_n40C_1v95. The worst ck125 setup path of the working copy is no longer the PRBS count but the half cycle from the falling-edge words into `widen` (0.77 ns), which the word clock's later tree helps in the flow. Both runs fail on the half cycle from the `data` port into the falling-edge decisions of `rx_alexander` (-0.09 ns, the same in both).

The clock gates cost nothing in this check, whose clocks are ideal, but they change the netlist that ABC maps, and the filter's rows moved with it. `make timing` on the working copy of 6d02588 without the gates and with them gave the figures below, together with two copies of the gated RTL, one with the settings registers of `rx_regs` ungated and one with `rx_pi_decode` ungated (each `flow/unplaced.sh` on its own copy of the tree).

| Row (ns) | Without gates | With gates | Settings ungated | Forced code ungated |
|---|---|---|---|---|
| filter code state | 0.294 | -0.055 | 0.141 | 0.149 |
| filter fraction and deferred step | 0.206 | -0.199 | 0.178 | -0.041 |
| integral (multicycle) | 1.086 | 0.433 | 0.199 | 0.119 |
| worst ck250 setup | -0.088 (`data[0]`) | -0.199 (`filter.integral[10]` to `filter.up_if_early`) | -0.088 (`data[0]`) | -0.088 (`data[0]`) |

The settings gate is on `clk_cfg` and has no path into the filter, so the spread of 0.4 ns on the same filter RTL is the mapping alone. The worst of these paths runs through a half adder and a `mux2_1` of 0.7 ns each, which the flow's repair resizes. The routed flow with the gates met 4 ns at ss_100C_1v60 with 0.030 ns to spare, on a path of `rx_alexander` (flow note, Clock gates), so the gated RTL stays as it is. The unplaced check now fails on two filter endpoints (-0.199 and -0.055 ns) besides the nine of the half cycle from the port, which failed without the gates too.

**Adders became chains of slow full adders.** The flow's synthesis extracts full and half adders from any adder-shaped logic (`extract_fa`), and a written-out lookahead is extracted the same way, because a carry is a majority function whatever its form. At ss_100C_1v60 a full adder's sum takes 1.1 to 1.2 ns and its carry 0.9 ns, so the PRBS sum of 16 bits, written as a loop of adds, missed 8 ns by 1.45 ns. The counts that must step in one cycle now step Johnson-coded nibbles or nibbles whose carry is decided a cycle ahead, the sums that need no binary value until a window ends are in carry-save form, and the PRBS checker counts each half word on the word's own clock and adds the halves into the count on the next. Its upper bits step a clock after a carry out of the low six, and the count shows its previous value for that clock. `benches/logic/prbs_count_tb.sv` checks the count at every word clock on all-ones words from six start values forced into its registers, across each nibble's carry and into saturation at 2^24 - 1 (`tests/test_rtl_counters.py`). One run from zero through 1,048,600 words to saturation took 50 CPU s in Icarus and is not part of the tests.

**The first count of a balance was dropped.** The first carry-save balance loaded -1 in the first cycle of COUNT instead of adding that cycle's word to it, so with `cal_words` 1 every trim ran to a rail in the offset testbench. The first word is now added to -1.

## Problems met

**The vote did not fit in half a cycle.** We took the words on the falling edge and worked out vote, transition count and bad edges for the next rising edge. At ss_100C_1v60 that half cycle missed by about 2.5 ns in the unplaced check, because a popcount and compare of eight decisions is some 15 gates deep and a gate there takes 0.2 to 0.4 ns. We now take each bit's decision from the ports before the falling edge, add pairs in the half cycle and finish the sums in the next cycle into the vote register, which adds the fourth update of latency.

**The loop stage misses 4 ns at the slow corner (open).** The filter cycle must add an integral to the 18-bit phase, select by the vote and decode the code before the steering register, and the integral's neighbours must add, clamp and select. The 3-update latency leaves no register to add in the loop, and retiming cannot help, because the phase update feeds itself every cycle. We made three attempts, each bit-exact with the model's filter (`tests/test_rtl.py`) and with L = 3, and kept none of them in the tree. Their figures are from an unplaced check (Yosys and ABC with the flow's speed script and a 4 ns target, OpenSTA with ideal clocks, the derates, constraints and corners above) and from the flow.

- A, increments in registers. Each outcome's phase increment was held in registers, so each outcome became a two-operand prefix add, and the fraction's carry picked between two code sums. Unplaced the ck250 setup slack went from -9.07 to -9.27 ns, because ABC mapped the 12-bit carry as a chain of 14 majority gates and the vote was still summed in the filter's cycle.
- B, the outcome on the falling edge. The vote, the count and the density hold get the full cycle from the decisions and are registered as one of five outcomes on the next falling edge, and every outcome's code is decoded for both carries of the fraction, so the outcome and the carry only pick. The loop path improved to -3.99 ns unplaced. Routed (flow/run.sh, 10,526 cells after synthesis) the worst ck250 path at ss_100C_1v60 was the mean code at -5.08 ns, ck125 missed by 1.43 ns in the PRBS count, and the logic bench gave the same summary as this RTL. The flow took 70 min of wall time and 122 min of CPU on two cores.
- C, B with every wide sum and comparison built as a Kogge-Stone adder whose tree levels are kept nets, the values derived from the settings registered one add per cycle and a reset synchroniser on the falling edge. ABC maps every path to the delay of the longest one it sees and rates majority and wide OR cells as fast, although they take 0.7 to 1.0 ns each at ss_100C_1v60, so any adder off that path became a chain of `maj3` cells. C gave -3.52 ns unplaced, but after global routing in the flow the worst path was the vote into the outcome register at -4.86 ns, built from the flow's extracted full adders, with 18,241 cells after synthesis. Its logic bench passed every case up to the loop latency with the same figures, and the longer cases had not finished in an hour of Icarus time, because the kept adder trees slow the simulation.

From the phase register to the steering register an update needs the 12-bit carry (a level of generate and propagate and four of and-or), the pick of carry and outcome with a fanout of about 24, and the 12-way selection, with the 6-bit code sum and its decode beside the carry. That is 10 to 12 levels on the best structure. At ss_100C_1v60 with the 1.05 derate a flop costs about 1.1 ns, so 4 ns leaves 2.9 ns. That holds 10 to 12 inverting two-input gates at low fanout (0.15 to 0.3 ns each), but only three or four of the majority, full-adder and wide OR cells (0.7 to 1.1 ns) that ABC and the flow's adder extraction put on these paths. The row therefore stays open with the routed figure of this RTL.

What would close it is a filter that updates once per 125 MHz word. With 8 ns per update C's structure would meet the period unplaced. The loop would still take 3 updates, but of 16 UI each, 48 UI instead of 24, and the design review's R1 fix asks for updates on ck250, so R1's recurrence would have to be run again at 3 word clocks with a smaller proportional step before such a loop could replace the present one.

The filter has since been rebuilt on ck250 with the code held as its steering, a registered vote and L = 5 (loop note, Filter, Latency and Problems met), which removes every wide carry from the loop. The routed figures above are of the earlier RTL, and the flow has not been run on the rebuilt filter. The routed flow on that logic meets 4 ns at both corners (README, Results).

**The lock flag broke hold into the word clock.** In the routed runs `lock_detect.lock` on ck250 fed `widen.word_valid` on ck125 with no logic between them, and ck125 reaches its registers through the divider flop and a tree of its own about 1.8 ns after ck250 at ss_100C_1v60. Hold missed by 0.98 ns there and 0.38 ns at ff_n40C_1v95, and the flow's hold repair did not fix it. A copy of the flag on the falling edge of ck250 now feeds `word_valid`, as the words already do.

**Static samplers could pass the lock windows.** With only the first three conditions of the lock criterion, D0 unequal to D1 and E0 equal to E1 tie every word's vote with eight transitions and no bad edge, and the static case locked. The `lock_min_votes` condition was added, and the loop note now includes it.

**Lock stayed up when ck250 stopped.** The lane's lock flag freezes with its clock, so the synchronised flag stayed high after the lane clock stopped. The `lock` port now follows the sequencer's locked state, which the watchdog ends.

**The logic took 13.4 pJ/bit.** The routed logic took 26.78 mW at the typical corner, and with the lane's transistors the receiver was over the specification's 22 pJ/bit (flow note, Power). Flops and clock tree took 24.9 mW of it, because every ck250 register was clocked in every cycle, including the 270 of the offset calibration that only work while `cal_en` is set. The groups of Clock gating now have their clock gated, which brought the logic to 19.18 mW, 9.59 pJ/bit, with the loop unchanged bit for bit. Most of what is left is the lock detector, the filter and the votes, which must run in every update.

**Synthesis warnings from ABC.** See Synthesis and timing.
