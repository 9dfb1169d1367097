# Clock and data recovery loop

The loop is a bang-bang CDR with Alexander phase detection. It runs once a ck250 cycle (one update, 8 UI), and both the RTL (`rtl/rx_alexander.sv`, `rtl/rx_cdr_filter.sv`) and the model (`model/`) compute it with the same integers, so a recorded vote stream gives the same filter state in both, register by register and update by update.

## Units

| Quantity | Value |
|---|---|
| UI | 500 ps |
| update | one ck250 cycle, 4 ns, 8 UI |
| code | 1/64 of the 1 ns clock period, 1/32 UI, 15.6 ps |
| Kp (register `kp`, 2 bits, quarter codes, 1 or 2) | 2, that is 0.5 code, the bang-bang step |
| Ki (register `ki`, 8 bits, LSB 2^-12 code per update) | 16, that is 0.0039 code per update per vote |
| psi = 2 Kp / Ki | 256 |
| integral clamp (register `integ_limit`, 11 bits, LSB 2^-12 code per update) | 630, that is 0.154 code per update or 600 ppm |
| latency L, sampling instant to interpolator step | 5 updates |

A frequency offset of 300 ppm drifts the phase by 300e-6 x 8 UI x 32 = 0.077 code an update, and 0.5 UIpp of sinusoidal jitter at 1 MHz needs a slope of 0.20 code an update, both within one bang-bang step.

## Votes

Each update sees one data word and one edge word of 8 bits, bit 0 the earliest. `edge[i]` is the sample taken between `data[i-1]` and `data[i]`, and `edge[0]` the one between bit 7 of the previous data word and `data[0]`. For each i, with `prev` the data bit before `data[i]`:

- `prev == data[i]`: no transition and no vote. When `edge[i] != data[i]` the edge sample is counted as a bad edge (used by the lock detector).
- `prev != data[i]` and `edge[i] == prev`: the clock is early, vote +1.
- `prev != data[i]` and `edge[i] == data[i]`: the clock is late, vote -1.

The word's vote is the sign of (early count - late count), 0 on a tie. A vote of +1 moves the clock later, that is to a higher code. The word's transition count (0 to 8) goes to the filter's density hold and, with the bad-edge count, to the lock detector.

## Filter

The filter never adds a wide number in one update. The data code is held as its interpolator steering and moves by at most one code an update. A vote moves a fraction of quarter codes, and a carry out of it steps the code. The frequency register adds into a fine accumulator of 2-bit slices whose carries are registered one slice an update, and the top carry asks for a code step. The frequency register itself changes once every four updates, from the votes of a batch of four words.

| State | Bits | Meaning |
|---|---|---|
| `therm`, `sign` | 16 + 2 | the code state: the data interpolator's steering, as in the README's quadrant table, `sign` = {sq, si} |
| `fraction` | 2 | proportional fraction, 0 to 3 quarter codes |
| `pending` | 2 | an integral step that waited, -1, 0 or +1 |
| `fine[0..5]`, `carry[0..4]`, `carry_top`, `sign_top` | 12 + 5 + 2 | fine accumulator: slice i holds bits 2i+1..2i, with the carry out of each slice and the integral's sign registered |
| `integ` | 12 | frequency register, signed, 2^-12 code per update, at most `integ_limit` either way |
| `slot` | 2 | the update's place in its batch of four |
| `vote_sum` | 3 | votes of the batch so far |
| `batch_votes` | 4 | votes of the last complete batch, -4 to 4 |
| `word_transitions`, `batch_transitions` | 3 x 4, 4 x 4 | transitions of the batch's words so far, and of the last complete batch's four words |
| `history` | 3 x 6 | transition sums of the three batches before that |
| `code`, `moved` | 6, 2 | binary code, one update behind the code state, and the step that it takes next |

With the word's vote v (-1, 0, +1) and its transitions t, an update while the loop tracks does this. Every value on the right is the one from before the update, as in a register, and lists start with index 0.

```
code = (code + moved) mod 64

p = fraction + v * kp                          # proportional path
pstep = +1 if p >= 4, -1 if p < 0, else 0
fraction = p mod 4

request = carry_top - sign_top + pending       # integral path
if pstep != 0 and pstep == request:
    step = pstep;  pending = request           # the integral step waits one update
else:
    step = pstep + request;  pending = 0
move the code state by step;  moved = step

for i in 0..5:                                 # fine accumulator, carry[-1] = 0
    {carry[i], fine[i]} = fine[i] + integ[2i+1:2i] + carry[i-1]    # carry[5] is carry_top
sign_top = integ < 0

if slot == 3:                                  # once a batch, from the batch before
    T = sum of batch_transitions
    if T + sum of history >= density_floor:
        integ = clamp(integ + batch_votes * ki, -integ_limit, +integ_limit)
    history = [T, history[0], history[1]]
    batch_votes = vote_sum + v;  vote_sum = 0
    batch_transitions = [word_transitions[0], word_transitions[1], word_transitions[2], t]
else:
    vote_sum = vote_sum + v
word_transitions = [word_transitions[1], word_transitions[2], t]
slot = (slot + 1) mod 4
```

The fine accumulator is the integral's share of the phase. With the carries in flight counted at their weight, it gains exactly `integ` each update, less 4096 for every code step it has asked for, because `integ` is added as a 12-bit unsigned number and the borrow of a negative one is the sign bit in `sign_top`. The density hold looks at the four batches before the one being added, 16 words in all, so it holds the integral while the line is too quiet to trust the votes. The default floor of 16 asks for one transition a word on average.

### Moving the code state

One code up in a rising quadrant (si == sq) shifts a cell in, `therm = {therm[14:0], 1}`, and when `therm[14]` was set the sign pair steps forward along 00, 01, 11, 10. In a falling quadrant (si != sq) one code up shifts a cell out, `therm = {0, therm[15:1]}`, and when `therm[1]` was clear the sign pair steps forward. One code down is the reverse. In a rising quadrant the thermometer shifts right, and when `therm[0]` was clear it becomes 16'h0001 and the sign pair steps back. In a falling quadrant it shifts left with a one coming in, and when `therm[15]` was set it becomes 16'h7FFF and the sign pair steps back. For example code 15 is 16'h7FFF with signs 00, one up gives 16'hFFFF with signs 01, which is code 16, and code 0 (16'h0000, 00) one down gives 16'h0001 with signs 10, which is code 63. Each side still changes sign only while it carries no current. The RTL forms the state one code up and one code down from its registers, and the step picks one of them last. The filter tests step both ways through all 64 codes and compare the state with the quadrant table at every code.

The edge interpolator runs 16 codes on, one quadrant. Its steering is the data state rewired: the thermometer reversed and inverted and the sign pair {sq, si} taken as {si, ~sq}, which needs no logic beyond inverters.

### Why the step is one code at most

`pstep` and `request` are each one code at most, and they are never both one code the same way, so `step` is one code at most. The loop tests check this at every update of the recorded streams.

- With Kp of one or two quarter codes, a proportional step leaves `fraction` at most 1 (up) or at least 2 (down), so the next vote cannot step the same way again. The register takes only 1 and 2, because three quarter codes could step twice in a row.
- With `integ` between -2047 and 2047 its top slice is at most 1 (positive) or at least 2 (negative, as the unsigned slice). After a carry up the top slice holds at most 1, and the next sum is at most 1 + 1 + 1 < 4, so two integral steps up never follow each other. After a step down the top slice holds at least 2, and the next sum is at least 2 + 2 = 4, which carries and cancels the sign. A change of sign of `integ` between two updates only cancels a step. The clamp below 2048 is what makes this hold.
- `pending` is set only when a proportional step and the integral's step go the same way. In the next update the proportional path cannot step that way again (first point), and the integral step cannot either (second point), so `request` is `pending` or zero, the step lands, and `pending` is cleared. A step never waits twice.

### Clear, force and hold

Every new acquisition count clears `integ`, the batch (`slot`, `vote_sum`, `batch_votes`, `word_transitions`, `batch_transitions`, `history`), the fine accumulator with its carries, `fraction` and `pending`. The code state keeps its code. While the loop does not track, nothing moves. A forced code loads the code state with the steering of the forced code and holds it there with no fraction: `fraction`, `pending` and the fine accumulator go to zero, and the integral and the batch keep their values. Tracking resumes from that code.

### Binary code

The registers and the mean code need the code as a number. The filter keeps it as a counter {q, k} of 2 + 4 bits beside the state, one update behind it, which steps with the registered step. Its carry from k into q is the state's own quadrant crossing, registered, so the counter has no carry chain. A forced code loads it one update after the state. The filter testbench compares the state with the quadrant table at the counter's value at every update.

### Timing

No recurrence on ck250 has a carry chain longer than one 2-bit slice. The counters flip each bit when every bit below it is one (or zero), and the sums are kept in slices or in carry-save form. The vote arrives at the filter from a register like the filter's own state, so the outcome of the next update for each of the three votes is decoded from the next state and registered, the next code state for each vote is formed from registers, and the vote selects last. The frequency register, `batch_votes`, `batch_transitions` and `history` change only at slot 3, so the paths from them into `integ` and `history` have four ck250 cycles, which `flow/constraint.sdc` declares as a multicycle path (setup 4, hold 3) from the cells `filter.integ*`, `filter.batch_votes*`, `filter.batch_transitions*` and `filter.history*` to `filter.integ*` and `filter.history*`. These are the instance names after the flow's synthesis, for example `filter.integral[3]$_DFFE_PN0P_`. The enable at slot 3 stays a one-cycle path.

Setup slack at ss_100C_1v60 from the unplaced check (`flow/unplaced.sh`, the flow's synthesis timed without placement, working copy of this change with the other blocks as they stood, 41 CPU s), against the same check on the committed RTL at bba7408. The rows are the check's recurrence groups. The flow adds about 1.1 to 1.3 ns to an unplaced path, and the flow has not been run on this filter. Repeated runs after small changes elsewhere moved these figures by up to 0.3 ns, as ABC maps the design differently.

| Registers | Committed (ns) | Working copy (ns) |
|---|---|---|
| code state (the steering register of `rx_pi_decode` before) | -10.67 | 0.31 |
| fraction, pending step and the outcomes of the next update (the phase before) | -9.32 | 0.06 |
| fine accumulator slices | | 1.03 |
| frequency register, its one-cycle enable (its neighbours before) | -7.75 | 0.28 |
| frequency register, its four-cycle arithmetic | | 2.88 of 16 |
| batch and density | | 1.05 |
| binary code | | 1.04 |
| mean code | -6.26 | 0.80 |
| vote register in `rx_alexander`, not a recurrence | | -0.19 |

## Latency

The latency L counts updates from the sampling instant of a bit to the interpolator step that its vote causes. L = 5 updates, two in the lane and three in the logic. A demux word holds bits sampled 2 to 5 ns before the ck250 edge that loads it. The routed logic drives a new steering about 3.0 ns after ck250 at ss_100C_1v60, almost all of it the clock tree and the flops' clock to output, and the interpolator and converter add about 200 ps, so the word loaded at the next edge is still sampled at the old code and the one after it is the first at the new code. The model takes that 3.2 ns as its steering delay at every corner. On the model at tt a steering delay up to 1.2 ns gave one update in the lane and 1.5 to 3.6 ns gave two (case `loop_latency`, own runs with the committed typical parameters), so one update would need the steering at the lane within about 1.2 ns of ck250, which the logic's own clock tree cannot give at the slow corner. The flow holds the steering to settle within its own update (`flow/constraint.sdc`). In the logic each bit's decision is taken with the word on the falling edge of ck250, the decisions are summed in pairs on the next rising edge, the word's vote and counts are summed and registered on the rising edge after that, and the filter's update in the following cycle registers the new steering, which drives the interpolator. The logic bench measures L on the model (case `loop_latency`). The model's own loop has `extra_latency` 2 for the registers of the pair counts and of the vote, and its `latency_updates` (from the earliest edge sample of a word, which sits half an update before the word's mean) is 5.20 at tt.

## Jitter transfer

The model bench measures the jitter transfer with 0.1 UIpp of SJ, which is less than the locked loop's own dither (0.22 UIpp at tt). At that amplitude the dither linearizes the bang-bang detector, and the peaking is set by the latency and Kp. A vote moves the clock by Kp, but only about 4.5 updates after the bits that caused it, so near 10 MHz the correction arrives late enough to add to the SJ instead of cancelling it. With psi = 256 the integral path takes almost no part. The peaking falls with less latency, a smaller Kp or a larger SJ, as these own runs of the model's loop at tt show (the committed typical parameter file, working copy of the model, the bench's 13 frequencies, seed 1, 0.01 UI rms RJ):

| Change from the defaults | Peaking | At |
|---|---|---|
| none | 4.28 dB | 10 MHz |
| Ki 8 (psi 512) | 4.18 dB | 10 MHz |
| one register less in the logic (L = 3) | 3.54 dB | 10 MHz |
| Kp 1/4 code | 2.81 dB | 5 MHz |
| Kp 1/4 code, Ki 8 | 2.84 dB | 5 MHz |
| Kp 1/4 code, L = 3 | 0.71 dB | 5 MHz |
| SJ of 0.3 UIpp | 0.89 dB | 5 MHz |

None of these changes reaches the 0.1 dB stretch target, and a smaller Kp also lowers the frequency offset and SJ slope that the loop can follow, so the registers keep their defaults. The same runs of the first loop (18-bit phase, L = 3) gave 3.56 dB at 12 MHz at the defaults.

## Tracking budget

The design review's recurrence (R1) was run again at the chosen latency, on the model's own loop rather than by hand: the committed typical parameters, 0.01 UI rms RJ, the jitter-tolerance stimulus of 0.5 UIpp SJ at 1 MHz on top of +300 ppm, four SJ periods to settle and forty measured, the worst of seeds 1 to 3 (`scripts/loop_budget.py` at commit c3a7570, model, 4.4 CPU s). The tracking error is the largest excursion of the data clock from the line on either side, with the static offset taken out, so it holds dither, SJ lag and the loop's answer to the RJ together. The row at L = 4 takes the steering delay of the first estimate (500 ps), the row at L = 5 the routed one (3.2 ns).

| L (updates) | Dither, no SJ (UIpp) | One-sided tracking error (UI) | Longest vote run, locked / under SJ | Half eye needed (UI) | Eye needed (UI) |
|---|---|---|---|---|---|
| 4 | 0.222 | 0.150 | 12 / 20 | 0.282 | 0.56 |
| 5 | 0.252 | 0.176 | 13 / 23 | 0.308 | 0.62 |

The tracking error replaces the 0.100 UI loop line of the horizontal half-eye budget. With the other lines unchanged (random jitter at 1e-12 0.070 UI, edge-to-data spacing 0.031 UI, duty-cycle error 0.016 UI, half the aperture 0.015 UI) the half eye must be 0.308 UI, so the slow corners need an eye of 0.62 UI at L = 5. That is more than the 0.55 UI design target, so the budget now closes on the measured slow-corner eye (0.80 and 0.81 UI at ss_hot and ss_cold, extracted, in the README) and not on the target.

## At every corner

The `model` bench of the clean-clone `.ci/run` at ef7afa1 (parameters from the block decks at each corner, clkin_buf, interp and cml2cmos extracted, the rest schematic; the model's own loop at L = 5 and the logic's lock cases on the model):

| Corner | Jitter tolerance at 1 MHz (UIpp) | Jitter-transfer peaking (dB) | Dither (UIpp) | Latency from the earliest sample (updates) | Worst lock (word clocks) |
|---|---|---|---|---|---|
| tt | 1.69 | 4.47 | 0.251 | 5.20 | 278 |
| ss_hot | 1.53 | 4.84 | 0.262 | 5.22 | 278 |
| ss_cold | 1.55 | 5.46 | 0.209 | 5.21 | 278 |
| ff_cold | 1.70 | 3.86 | 0.193 | 5.18 | 278 |

Every corner meets the 0.5 UIpp row and the 1 UIpp stretch, and every lock case passed. The peaking misses the 0.1 dB stretch at every corner (Jitter transfer).

## Lock

Lock means that data are being sampled correctly, whatever the payload. It is judged over windows of `lock_window` updates (default 256). A window passes when all of these hold:

- transitions in the window at least `lock_min_transitions` (default 256);
- no run of equal nonzero votes longer than `run_limit` (default 16; a zero vote neither ends nor extends a run);
- bad edges in the window at most `lock_max_bad_edges` (default 8);
- at least `lock_min_votes` words voting +1 and as many voting -1 (default 1, and 0 turns the check off).

The lock flag rises at the end of the first window that passes in acquisition and falls at the end of a window that fails. Silence fails the transition count, and noise from a dead line fails the bad-edge count, because its edge samples disagree with equal neighbours about half the time. A timer never sets it.

The vote condition catches static samplers. With D0 unequal to D1 and E0 equal to E1 the data alternate, and every word has eight transitions, no bad edge and four early against four late votes. Such words pass the first three conditions but never vote. A locked loop dithers and votes both ways in every window.

The run limit sits well above what a locked loop produces. After the phase crosses the lock point the loop keeps stepping the same way until the votes taken after the crossing reach the interpolator, L updates later, so runs of about 2L + 1 = 11 updates are normal, and a random payload adds a few more. In the lock cases of the logic bench on the model the longest runs after lock were 8 to 11 updates. A default of 16 clears them and still flags a loop that slews, whose runs last as long as the slewing. Note that the jitter-tolerance stimulus itself, 0.5 UIpp of SJ at 1 MHz, asks for 0.2 code an update at its steepest, 40 % of the loop's slew, and gave runs of up to 23 updates at L = 5 on the model (Tracking budget), so lock can fall during SJ that large although the data are still sampled correctly.

## Offset calibration

With `cal_en` set, the line is cut off and the CTLE inputs sit at VTERM, so each sampler decides on its own offset. `rx_offset_cal` searches the four trims at once. A trim is held as a signed value t from -127 to +127, sent as sign and 7-bit magnitude (sign 1 when t < 0). A positive t raises the sampler's threshold, so the sampler gives fewer ones. The search starts at t = 0 and takes steps of 64, 32, 16, 8, 4, 2 and 1. Before each step it counts the sampler's ones over `cal_words` words (default 16, that is 64 decisions for each sampler): more than half ones adds the step, otherwise it subtracts it. A sampler whose search ends at t = +127 or -127 has its rail flag set, and calibration then ends in its failure status.

Sampler to word bits: D0 gives `data[0,2,4,6]`, D1 `data[1,3,5,7]`, E1 `edge[0,2,4,6]` and E0 `edge[1,3,5,7]`.

## Code for the transistor lane

The lane deck runs open loop at one code. It takes the mean of the applied data code (the binary code) over a block of 64 updates, reduced modulo 64 and rounded. Each code is unwrapped against the first code of its block, so that a loop dithering across codes 63 and 0 gives 63 or 0 and not 32. The applied code is used rather than the phase with its fractions because the interpolator sees only the code. For example the codes 63, 63, 63, 0, 0, 1, 0, 0 repeated average to 63.75, which rounds to 0.

The logic follows the code's offset from the block's first code with an up and down count, since the code moves one step at most, and adds the offsets into a carry-save sum that starts at 64 times the first code. Once a block it adds the sum's carries back one bit a cycle, which clears them within twelve cycles, and takes the result as the mean in 1/64 code.

## Problems met

**Adders in the flow's synthesis.** The stock flow extracts every three-input sum into the platform's full and half adder cells (`extract_fa` with `ADDER_MAP_FILE`), which take 0.5 to 1.2 ns each at ss_100C_1v60, and ABC cannot restructure them. The first cut of this filter used `+` for the vote sums, the counters and the step decision, and the unplaced check gave -1.9 ns into the vote register and -3.2 ns into the code state. We wrote the word sums as levels, the counters as bits that flip when every bit below them is one (or zero), and the step decision as plain logic. The vote register then came to -0.6 to +0.5 ns, depending on how ABC mapped the rest of the design.

**The step decision was too deep.** The vote, the fraction, the pending step and the top carry are all registers, so the step needs them all in one cycle before the 18-bit select. The outcome of the next update for each vote is now decoded from the next state and registered, the next state for each vote is formed from registers, and the vote selects last. ABC folded the vote back into the three candidate states until they were kept as nets (`(* keep *)`), which took the code state from -0.3 to +0.4 ns. The outcome registers came to about 0 ns after the fine accumulator went from 3-bit to 2-bit slices, because its top carry feeds them.

**The enable was folded into the integral's arithmetic.** ABC does not know about the multicycle path, so it moved the slot-3 enable of `integ` deep into the clamp logic, where the one-cycle enable path missed by 0.6 ns. The next value of `integ` is now a kept net, so the enable selects after it. The filter's update enable is also registered in `rx_digital` from the inputs of the tracking, clear and force registers, which takes a gate and its fanout off every step.

**The level sums slowed the logic bench.** Written as loops over bits inside functions, the vote sums and the counters made Icarus run `rx_digital` about eight times slower. The sums are now whole-vector expressions on continuous assignments, which are evaluated only when the pairs change. On 10,000 updates in Icarus, `rx_digital` with this filter and detector and the other blocks as committed ran as fast as the committed RTL on silent words and 1.4 to 1.7 times slower on changing words (two own runs of each, working copy, on a shared machine).

**The dither of a random payload no longer shows the hold on bits without transitions.** The proportional fraction and the fine accumulator carry into the code apart, so the applied code can lag the phase by up to one code where the first loop floored the whole phase. With Ki at 0 the two loops dither alike. The model test that compares the dither of a random payload with and without the hold at seed 1 gave 0.222 UIpp both ways (0.187 and 0.222 with the first loop) on the typical set of c3a7570 and was kept as a strict expected failure. On the typical set made from the CTLE-driven sampler decks (`model/corners/tt.params`) it gives 0.187 UIpp held against 0.222 repeated, so it passes again and is an ordinary test. The difference lies in the phase table and the aperture, not in the filter, so the lag above remains.
