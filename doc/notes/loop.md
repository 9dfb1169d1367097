# Clock and data recovery loop

The loop is a bang-bang CDR with Alexander phase detection. It runs once a ck250 cycle (one update, 8 UI), and both the RTL (`rtl/rx_alexander.sv`, `rtl/rx_cdr_filter.sv`) and the model (`model/`) compute it with the same integers, so a recorded vote stream gives the same phase in both, update by update.

## Units

| Quantity | Value |
|---|---|
| UI | 500 ps |
| update | one ck250 cycle, 4 ns, 8 UI |
| code | 1/64 of the 1 ns clock period, 1/32 UI, 15.6 ps |
| phase LSB | 2^-12 code |
| Kp (register `kp`, 8 bits, LSB 2^-8 code) | 128, that is 0.5 code, the bang-bang step |
| Ki (register `ki`, 8 bits, LSB 2^-12 code per update) | 16, that is 0.0039 code per update per vote |
| psi = 2 Kp / Ki | 256 |
| integral clamp (register `integ_limit`, LSB 2^-12 code per update) | 630, that is 0.154 code per update or 600 ppm |

A frequency offset of 300 ppm drifts the phase by 300e-6 x 8 UI x 32 = 0.077 code an update, and 0.5 UIpp of sinusoidal jitter at 1 MHz needs a slope of 0.20 code an update, both within one bang-bang step.

## Votes

Each update sees one data word and one edge word of 8 bits, bit 0 the earliest. `edge[i]` is the sample taken between `data[i-1]` and `data[i]`, and `edge[0]` the one between bit 7 of the previous data word and `data[0]`. For each i, with `prev` the data bit before `data[i]`:

- `prev == data[i]`: no transition and no vote. When `edge[i] != data[i]` the edge sample is counted as a bad edge (used by the lock detector).
- `prev != data[i]` and `edge[i] == prev`: the clock is early, vote +1.
- `prev != data[i]` and `edge[i] == data[i]`: the clock is late, vote -1.

The word's vote is the sign of (early count - late count), 0 on a tie. A vote of +1 moves the clock later, that is to a higher code. The word's transition count (0 to 8) and bad-edge count go to the density hold and the lock detector.

## Filter

The phase is an unsigned 18-bit accumulator, 6 code bits above 12 fractional bits, wrapping modulo 64 codes. The integral is a signed 16-bit value in phase LSBs per update. With the word's vote v in {-1, 0, +1}, an update in the tracking states does, in this order:

```
if v != 0 and not hold:
    integ = clamp(integ + v * ki, -integ_limit, +integ_limit)
phase = (phase + v * (kp << 4) + integ) mod 2^18
```

`hold` is true while the transitions of the last 16 words, the current word included, add up to less than `density_floor` (register, default 16). Both the phase and the integral stay put outside acquisition and lock. The integral is cleared on every entry to acquisition.

The data code is `phase[17:12]` and the edge code is that plus 16, modulo 64. `rx_pi_decode` turns a code c = 16q + k into the steering of the README's quadrant table and registers it.

## Latency

The latency L counts updates from the sampling instant of a bit to the interpolator step that its vote causes. One update passes in the lane, from a steering change to the first word that the demux returns with bits sampled at the new phase, and the model accounts for it. The logic takes two more. Each bit's decision is taken with the word on the falling edge of ck250 and the decisions are summed in pairs on the next rising edge. In the following cycle the filter update and `rx_pi_decode` finish and the new steering is registered. So L = 3 updates, the specification's limit. The logic bench measures it on the model (case `loop_latency`).

## Jitter transfer

The model bench measures the jitter transfer with 0.1 UIpp of SJ, which is less than the locked loop's own dither (0.22 UIpp at tt). At that amplitude the dither linearizes the bang-bang detector, and the peaking is set by the latency and Kp. A vote moves the clock by Kp, but only 3.5 updates after the bits that caused it (the model's latency_updates with the vote register), so near 12 MHz the correction arrives late enough to add to the SJ instead of cancelling it. With psi = 256 the integral path takes almost no part, so the bench's 3.56 dB at tt comes from the delay in the proportional path. The peaking falls with less latency, a smaller Kp or a larger SJ, as these own runs of the model at tt over the bench's 13 frequencies show (seed 1, 0.01 UI rms RJ):

| Change from the defaults | Peaking | At |
|---|---|---|
| none | 3.56 dB | 12 MHz |
| Ki 8 (psi 512) | 3.53 dB | 12 MHz |
| no vote register | 2.18 dB | 12 MHz |
| Kp 64 | 1.25 dB | 5 MHz |
| Kp 64, Ki 8 | 0.82 dB | 7 MHz |
| Kp 64, no vote register | 0.58 dB | 3 MHz |
| Kp 32, Ki 4 | 0.42 dB | 1 MHz |
| Kp 32 | 1.76 dB | 3 MHz |
| SJ of 0.3 UIpp | 0.79 dB | 5 MHz |

Note that Kp lowered alone also lowers psi, and the integral path then peaks at a lower frequency (Kp 32 gives psi 64). None of these changes reaches the 0.1 dB stretch target, and a smaller Kp also lowers the frequency offset and SJ slope that the loop can follow, so the registers keep their defaults.

## Lock

Lock means that data are being sampled correctly, whatever the payload. It is judged over windows of `lock_window` updates (default 256). A window passes when all of these hold:

- transitions in the window at least `lock_min_transitions` (default 256);
- no run of equal nonzero votes longer than `run_limit` (default 16; a zero vote neither ends nor extends a run);
- bad edges in the window at most `lock_max_bad_edges` (default 8);
- at least `lock_min_votes` words voting +1 and as many voting -1 (default 1, and 0 turns the check off).

The lock flag rises at the end of the first window that passes in acquisition and falls at the end of a window that fails. Silence fails the transition count, and noise from a dead line fails the bad-edge count, because its edge samples disagree with equal neighbours about half the time. A timer never sets it.

The vote condition catches static samplers. With D0 unequal to D1 and E0 equal to E1 the data alternate, and every word has eight transitions, no bad edge and four early against four late votes. Such words pass the first three conditions but never vote. A locked loop dithers and votes both ways in every window.

The run limit sits well above what a locked loop produces. After the phase crosses the lock point the loop keeps stepping the same way until the votes taken after the crossing reach the interpolator, L updates later, so runs of about 2L + 1 = 7 updates are normal, and a random payload adds a few more. In the lock cases of the logic bench on the model the longest runs after lock were 7 to 9 updates. A default of 16 clears them and still flags a loop that slews, whose runs last as long as the slewing.

## Offset calibration

With `cal_en` set, the line is cut off and the CTLE inputs sit at VTERM, so each sampler decides on its own offset. `rx_offset_cal` searches the four trims at once. A trim is held as a signed value t from -127 to +127, sent as sign and 7-bit magnitude (sign 1 when t < 0). A positive t raises the sampler's threshold, so the sampler gives fewer ones. The search starts at t = 0 and takes steps of 64, 32, 16, 8, 4, 2 and 1. Before each step it counts the sampler's ones over `cal_words` words (default 16, that is 64 decisions for each sampler): more than half ones adds the step, otherwise it subtracts it. A sampler whose search ends at t = +127 or -127 has its rail flag set, and calibration then ends in its failure status.

Sampler to word bits: D0 gives `data[0,2,4,6]`, D1 `data[1,3,5,7]`, E1 `edge[0,2,4,6]` and E0 `edge[1,3,5,7]`.

## Code for the transistor lane

The lane deck runs open loop at one code. It takes the mean of the applied data code (`phase[17:12]`) over a block of 64 updates, reduced modulo 64 and rounded. Each code is unwrapped against the first code of its block, so that a loop dithering across codes 63 and 0 gives 63 or 0 and not 32. The applied code is used rather than the phase with its fraction because the interpolator sees only the code. For example the codes 63, 63, 63, 0, 0, 1, 0, 0 repeated average to 63.75, which rounds to 0.
