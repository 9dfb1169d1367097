# Model

The model is a C++ library, `build/model/libfukari_ami.so`, that carries the lane from its pads to the demux words bit by bit: the front end as a rational fit with a limiter, four samplers with their offsets, trims and noise, the data and edge clocks from the interpolators' measured phase table, the demux pipeline, and the same bang-bang loop as the logic. It serves three users. Channel tools load it as an IBIS-AMI GetWave model through `model/fukari.ibs` and `model/fukari.ami`. The logic bench steps it one ck250 cycle at a time through the C interface in `model/fukari_lane.h`, so that `rx_digital` closes its loops around it. The `model` bench runs the model's own copy of the loop for jitter tolerance, jitter transfer, dither and latency. Every figure it uses comes from block decks at the corner (`fukari/model_params.py`).

`make model` builds the library with g++ -O2 and puts the .ibs and the .ami beside it. The parameter sets of the four corners are built into the library (Corner sets), so these three files are the whole model and a user picks the corner with the `corner` parameter.

## Signal path

### Front end

The front end is measured from the pads to the sampler inputs by `benches/decks/front_ac.sp`, which is the circuit of `ctle_ac.sp` with the response taken at the pads instead of the stage 1 gates. We fit the pads rather than the gates because rx_term's switch and gate load add a pole between them (5.8 GHz at ss_cold), which is about 28 ps of delay, more than half of the 0.05 UI that the model and the transistors may differ by in timing margin.

The fit is a vector fit of

H(s) = d + sum over k of r_k / (s - p_k)

with the lowest order (4 to 10 poles) whose largest relative error up to 10 GHz stays within 0.2 %. At tt it takes six poles, at 0.91 GHz and 2.5 GHz (two pairs), 8 GHz and 77 GHz, and its two zeros near 0.37 GHz are the Rs Cs zeros of the two stages. The gain is 0.3 dB at DC and 12.5 dB at 1 GHz. Each pole is stepped exactly for an input that is linear between samples,

x(n+1) = e^(ph) x(n) + (b0 - b1) u(n) + b1 u(n+1), with b0 = (e^(ph) - 1)/p and b1 = (e^(ph) - 1 - ph)/(p^2 h),

so the filter holds at any AMI sample interval. A memoryless limiter follows,

y = x / (1 + |x / L|^n)^(1/n),

with L and n fitted to the seven amplitudes of `ctle_swing.sp` (898 mV and 3.7 at tt, within 0.75 % at every amplitude).

### The line in the model's own runs

For the C interface and the model bench the lane makes its own line, PRBS7 as `fukari/tx.py` sends it (800 mVppd, 40 ps edges, 50 ohm and 200 fF per side). The voltage at the sampler inputs is the superposition

v(t) = lim( d0 S(inf)/2 + sum over n of (d(n) - d(n-1))/2 S(t - T(n)) ),

where S is the front end's response to one TX step from the low to the high level. `model_params.py` computes the pad step in the frequency domain from `fukari/channel.py`'s line, with the 50 ohm source and 200 fF pad at the TX end and rx_term's measured termination and input capacitance at the RX end. The 100 nF coupling capacitors are left out, because their 10 us time constant droops a PRBS7 pattern by well under a millivolt. The library applies the front end to the pad step on a 1 ps grid.

The transition times are

T(n) = n UI (1 - ppm) + start + SJ(t) + walk(t) + RJ(n),

with Gaussian random jitter on every edge, sinusoidal jitter, and an accumulated clock jitter that takes one Gaussian step every update (bbsim's input and VCO jitter).

The channel's skin-effect tail is long, and the pad step is still 5 % short of its DC level at 64 ns, where the table ends. We taper the table's slope to zero over its last 16 ns. Edges of the last 8 ns are summed exactly at every instant, older ones by Taylor series that are refreshed every 2 ns (up to 24 ns back) and every 8 ns (beyond). Against a sum of every edge at every instant this differs by at most 0.1 mV over 200,000 instants. The table ends at one PRBS7 period, so the part of the tail that it drops lies below the pattern's lowest spectral line, but a random payload sees a slightly short low-frequency response.

### Samplers

A sampler decides one when

v(t_s) + noise - threshold > 0, with threshold = offset + trim table(t),

where t_s is its clock crossing plus the aperture delay of `sampler_aperture.sp`, noise is Gaussian (2 mV rms, the budget's figure, since no deck measures it), and t is the signed trim (t > 0 raises the threshold). The trim table holds the threshold at nine codes and is interpolated between them. `benches/decks/sampler_trim_table.sp` measures it at the corner.

A decision whose input (noise included) lies within `late_input_mv` of the threshold reaches the demux capture late and is read at random. `benches/decks/sampler_regen.sp` gives the regeneration time constant and that level at the corner: 21 ps and about 6e-6 mV at tt, 72 ps and 0.14 mV at ss_cold (sampler note), so late decisions matter only at ss_cold.

With `cal_en` set the sampler input is zero, as in the lane, where the CTLE inputs are tied to VTERM, and only noise, offset and trim decide.

### Clocks, demux and words

Code 0 places the data clock's rising crossing `ck_rise[0]` after the ck0 reference, so D0 samples at ck_rise[c] + aperture and D1 at ck_fall[c] + aperture. The edge interpolator at code e uses row (e - 16) mod 64 of the cke columns, which is where `interp.sp` measured it. A code change moves the clock by the wrapped difference of the table entries, so the phase is unwrapped across 63 to 0.

Each ckd cycle gives D0, E0, D1 and E1 in that order. The ck250 edge of word k follows ckd edge m = 6 + 4k by `ck250_delay_ps` (`clkdiv_tb.sp`), and the word it presents holds the cycles m - 5 to m - 2:

| Word bits | Sampler and cycle |
|---|---|
| data[2j], data[2j+1] | D0 and D1 of cycle m - 5 + j |
| edge[2j+1] | E0 of cycle m - 5 + j |
| edge[2j] | E1 of cycle m - 6 + j |

Steering, trims and `cal_en` given at ck250 edge k reach the samplers `steer_delay_ps` later, 3,200 ps at every corner. The routed logic drives them about 3.0 ns after ck250 at ss_100C_1v60, almost all of it its clock tree and clock to output (flow note), and the interpolator's load pole and cml2cmos add about 200 ps, a figure that no deck measures. The word loaded at edge k + 1 is therefore still sampled at the old code, and the word loaded at edge k + 2 is the first at the new one (loop note, Latency).

### The model's own loop

`fk_lane_loop` runs the logic's loop on the model's words, exactly as `doc/notes/loop.md` gives it: votes on transitions only, a majority over the word, and the filter of `fk_filter_update`, which takes each word's vote and transitions and keeps the density hold inside. `fk_filter` in `model/fukari_lane.h` holds the filter's whole state, field for field the registers of `rx_cdr_filter`, and `fk_filter_update` is one update while the loop tracks. `extra_latency` counts the pipeline stages between the word and the filter (default 2, the logic's registers of the pair counts and of the vote), and `tristate = 0` lets a bit without a transition repeat the last vote, as bbsim does without -z. The `code` setting puts the filter at a code with no fraction, as a forced code does in the logic.

## C interface

`fk_lane_step` is one ck250 rising edge. It takes the steering, trims and `cal_en` that the logic drives after that edge and returns the words that the demux presents. The steering is decoded back to the code with the quadrant table, and any other pattern (a gap in the thermometer, quadrant 0 with all 16 cells on Q, quadrant 1 with none, a bit above the 16 or the two signs) fails with "illegal steering". `fk_lane_sent` gives the line bits under the data word's instants, and fails while the line carries none. `fk_lane_set` takes these settings:

| Setting | Meaning |
|---|---|
| ppm, sj_uipp, sj_hz, rj_ui, walk_ui | TX frequency offset, sinusoidal jitter, random jitter per edge (UI rms), clock walk step per update (UI rms) |
| start_ui | line phase against code 0 (0 puts D0 at code 0 half a UI after a step's half-swing crossing) |
| line | 0 PRBS7, 1 silence (zero input), 2 dead line (Gaussian input, `dead_noise_mv` rms, new at every instant), 3 random bits from the model's own generator |
| noise_mv, offset_d0_mv ... offset_e1_mv | sampler noise and offsets |
| count | 1 clears and starts the counters behind the figures, 0 stops them |
| kp (1 or 2 quarter codes), ki, integ_limit (0 to 2047), density_floor, extra_latency, tristate, code | the model's own loop |

A new line starts from an idle (zero) line at the last sample taken. The seed of `fk_lane_open` sets the jitter, noise and payload draws.

## Parameters

| Name | Meaning | Source |
|---|---|---|
| ctle_poles, ctle_residues, ctle_direct | rational fit of the pads to the sampler inputs (rad/s) | front_ac |
| ctle_swing_mv, ctle_limit_order | limiter level and sharpness | ctle_swing |
| pad_step_ps, pad_step | differential pad response to one TX step through the channel (V, 10 ps grid, 64 ns, 30 cm unless another length is given) | fukari/channel.py with rx_term_tb |
| c_in_ff, r_term_ohm | rx_term input capacitance and termination | rx_term_tb |
| aperture_ps | sampler clock crossing to sampling instant | sampler_aperture |
| regen_tau_ps, late_input_mv | regeneration time constant, input below which the capture is late | sampler_regen, else sampler_aperture |
| trim_codes, trim_mv | threshold at trim codes | sampler_trim_table, else linear |
| noise_mv | sampler input noise, rms | assumed 2 mV |
| offset_mv | sampler offsets at trim 0 (D0, D1, E0, E1) | 0, set by the user |
| ck_rise, ck_fall, cke_rise, cke_fall | 64-code phase table (ps after ck0) | interp |
| ck250_delay_ps | ckd to ck250 | clkdiv_tb |
| steer_delay_ps | ck250 edge to the moved clock | estimate |

### Corner sets

The committed sets are `model/corners/tt.params`, `ss_hot.params`, `ss_cold.params` and `ff_cold.params`. Their generator is `scripts/make_model_params.py`, one command that runs `python -m fukari.model_params --write` as a command bench through `signoff sim` at the four corners, two at a time, as sign-off runs the decks (its header, cells and start-up file, the drawn blocks extracted from `build/gds`). It replaces the committed files only when every corner has written its set, so the four always come from one run, and it puts on each file's first line that the file is generated and by what. `make model` builds the four files into the library with the assembler's `.incbin`, so the library holds exactly the committed bytes, and `tests/test_model_ami.py` checks each built-in set against its file. The tt set is also the project's typical set: the logic bench, the plots and the model tests read `model/corners/tt.params`.

Inside a sign-off bench, `python -m fukari.model_params --write PATH` writes the corner's set, with `{corner}` in PATH replaced by the corner. The pad step is that of the lane's 30 cm channel unless `--length` gives another length in metres. The step depends only on the line and on c_in_ff and r_term_ohm, so `--from SET --length 0.5 --write OUT` copies a set with another channel and runs no deck, which is how the model's own loop runs take another channel.

`distance()` returns the largest relative difference of the key figures (the front end's gain at 0.1, 0.5, 1 and 2 GHz, the limiter level, aperture, regeneration time constant, c_in, r_term, ck250 delay and the pad step's final value) and of the interpolator phases against the clock period. The `model` bench prints it at tt as `params_distance`. `scripts/make_ibs.py` runs rx_term_tb at the four corners and writes `model/fukari.ibs`.

### Block decks

The `model` and `lane` benches each run every block deck of `BLOCK_DECKS` themselves, in their own run folder (`run_deck`), and the `interp` bench runs the interpolator deck in the same way. Nothing is kept between benches or between runs, and a deck that does not write its table fails even when an older one lies in the folder. CI runs these decks in two benches at each of four corners, so they are kept short. The table's last column is from before the sampler and rx_term decks took the real CTLE as their source and load (sampler and rx_term notes), which made the sampler decks 1 to 33 % dearer and rx_term_tb about 12 CPU s:

| Deck | Parameters | A run | CPU s at tt, before | now |
|---|---|---|---|---|
| front_ac | ctle_poles, ctle_residues, ctle_direct | ac analysis at 50 points a decade | 4.2 | 3.4 |
| ctle_swing | ctle_swing_mv, ctle_limit_order | one transient through seven amplitudes (CTLE stage note) | 206 | 9.9 |
| sampler_aperture | aperture_ps | 11 halvings at 10 ps steps (sampler note) | 46 | 11.0 |
| rx_term_tb | c_in_ff, r_term_ohm | unchanged | 1.3 | 0.9 |
| clkdiv_tb | ck250_delay_ps | 12 ns at 10 ps steps (demux note) | 32 | 6.9 |
| sampler_regen | regen_tau_ps, late_input_mv | 16 runs at 10 ps steps (sampler note) | 109 | 27.3 |
| sampler_trim_table | trim_codes, trim_mv | 43 runs in windows around guesses (sampler note) | 96 | 14.1 |
| interp | ck_rise, ck_fall, cke_rise, cke_fall | 45 ns start-up, 6 ns a code at 10 ps steps (interpolator note) | 1039 | 580 |

The times are user and system time from `/usr/bin/time` around own runs of `fukari.spice.run` on sign-off's header, cells and start-up file at tt, one deck after another, on the working copy, schematic but for the extracted clocking blocks of the interpolator deck, with other runs sharing the machine (load average 10 to 12 on 8 cores, which inflates CPU time). Without the interpolator the decks took 494 CPU seconds before and take 73.5 now. At ss_cold they take 83.4 (3.5, 10.9, 8.5, 1.0, 5.6, 37.4 and 16.5 in the order of the table). The vector fit on 50 points a decade gives the same poles and key gains as on 100 to within 1e-6 dB. At tt and ss_cold the aperture moved by at most 0.12 ps, the ck250 delay by 0.2 ps, the trim table by at most 0.35 mV (at the largest codes, from the longer steps) and the limiter level at tt by 0.05 %. The regeneration figures changed more, because their earlier values came from input levels that ngspice had rounded to 10 uV (sampler note, Problems met).

The interpolator deck's 580 s is from a `signoff sim` run of the `interp` bench alone on the machine at e4ec619, and its 1039 s from the deck as committed at 68e8bdb. The committed typical set was regenerated from these decks with `python -m fukari.model_params --generate` on the working copy, first with the interpolator deck as committed at 68e8bdb: its distance from the set before was 0.21, all of it in regen_tau_ps (17.16 to 20.72 ps), the other key figures moved by at most 0.26 % (the aperture), and the phase table not at all. That set, generated at c3a7570 when the interpolator deck took 15 ps steps, was the typical set until the corner sets replaced it. The four sets in `model/corners/` were made by `scripts/make_model_params.py` on the working copy of 6d02588 while the sampler, rx_term and CTLE swing decks were being changed (extracted clocking blocks, the rest schematic). In that run tt failed in `ctle_swing` on an unfinished edit of the deck, so only ss_hot, ss_cold and ff_cold were kept from it, and tt was run again alone through the same function right after it. The run took 50.4 CPU minutes and 28.4 minutes of wall time for the four corners two at a time (the failed tt included), and the tt run alone 12.5 CPU minutes and 12.8 minutes. Against the earlier typical set the new tt set has c_in_ff at 395.0 fF instead of 193.6 fF and aperture_ps at 41.5 ps instead of 38.1 ps, with the front end, limiter, regeneration, ck250 delay and pad step within 0.05 % and the phase table within 0.75 ps. These sets are interim, and the generator is run once more when those decks are final. The `model` bench's `params_distance` at tt holds the tt set to the decks as they are.

## Figures

`fk_lane_get` returns these by name. They follow the options of "bbsim - simulate a bang-bang pll" (manual page).

| Figure | Meaning |
|---|---|
| psi | 2 Kp / Ki from the loop's registers (bbsim -p) |
| latency_updates | from the earliest edge sample of a word to the clock step that its vote causes, largest (bbsim -l) |
| latency_mean_updates | the same from the mean edge-sample instant of the word |
| transition_density | transitions per bit boundary in the words voted on (bbsim -x) |
| rj_ui_actual, walk_ui_actual | rms of the TX random jitter drawn and of the clock walk's steps (bbsim -j, -q, and its STAT line) |
| vote_run_high, vote_run_low | longest runs of equal nonzero votes, zero votes skipped (bbsim -s) |
| ber_estimate, ber_timing, ber_late | BER estimate and its random-jitter and late-decision parts |
| errors, bits | data bits that differ from the line, and bits counted |
| late_edges, late_edge_share | edge decisions read at random |

`fukari/model.py` adds, at a corner:

| Bench figure | How |
|---|---|
| jtol_1mhz_uipp | bisection on the SJ amplitude at 1 MHz (0 to 4 UIpp, to 0.01) with 0.01 UI rms RJ and a residual offset of +6 mV on D0 and -6 mV on D1 (the vertical budget's target). A trial locks for 2,000 updates, settles over 4 SJ periods and counts 50 periods. It passes when the BER estimate is 1e-12 or less |
| jtol_bits | bits counted in each trial |
| jtf_peaking_db | largest gain of the jitter transfer over 0.1 to 25 MHz, at 0.1 UIpp with 0.01 UI rms RJ. The gain is the ratio of the clock's and the line's amplitudes from a triangular-windowed DFT over the run's second half (bbsim -w), which holds at least 16 periods and 20,000 updates |
| dither_uipp | peak-to-peak of clock phase less line phase over the second half of 20,000 locked updates, no SJ, 0.01 UI rms RJ |
| latency_updates, psi, vote_run_high, vote_run_low | from the same locked run |

`python -m fukari.model` is a complete command bench. It builds the parameters at the corner and prints these figures.

## BER estimate

For each data bit the estimate adds three terms:

- noise and offset: the Gaussian tail of the sampler noise beyond the voltage margin, that is the bit's noise-free input less the threshold (offset and trim included);
- random jitter: for the transition into the bit and the one out of it, the Gaussian tail of the TX random jitter beyond the shift of that transition that turns the decision, found by bisection on the step response. A shift beyond 8 sigma counts as none;
- late decisions: half the chance that the input lies within `late_input_mv` of the threshold.

The terms are added (a union bound), and the estimate is their mean over the bits counted. It assumes Gaussian sampler noise of `noise_mv` rms, Gaussian TX jitter of `rj_ui` rms on each edge independently, and jitter on the other edges of the pattern only through the waveform simulated. The SJ, the frequency offset and the clock walk are part of the simulated run, not of the tails. A rate of 1e-12 from it is always an estimate under these assumptions, and no run of the lane shows such a rate.

Where errors are frequent enough to count, the estimate and the counted errors agree within 1 % with 200 mV of offset and 60 mV of noise, and within 15 % at code 50 with 0.06 UI of RJ (`tests/test_model_loop.py`).

## IBIS-AMI use

The .ibs describes one Input model for the pins rxp and rxn (a differential pair) with C_comp from rx_term loaded by the lane's equaliser (typ at tt, min and max over the four corners) and the 50 ohm termination to VTERM as a GND clamp line. The .ami declares Init_Returns_Impulse and GetWave_Exists, and these parameters:

| Parameter | Meaning |
|---|---|
| corner | tt, ss_hot, ss_cold or ff_cold: the parameter set built into the library (default tt) |
| parameter_file | a parameter file used in place of the corner's set (absolute, or relative to the simulator's working folder), empty for none. The `lane` bench gives its own run's set here |
| code | data code held fixed, or -1 to run the loop |
| seed | seed of the sampler noise |
| clock_offset_ps | time of the lane's ck0 rising crossing in the first nanosecond of the waveform |
| noise_mv | sampler input noise |
| kp, ki, integ_limit | the loop's registers (kp 1 or 2 quarter codes, integ_limit 0 to 2047) |

AMI_Init applies the linear front end to every row of the impulse matrix. AMI_GetWave takes the pad waveform, returns the sampler input waveform in its place, and returns one clock time per recovered bit (the sampling instant less half a UI). The bit time must be 500 ps and a whole number of samples. Every entry point returns 1 for success and 0 for failure, as IBIS requires, with the reason in `msg` (AMI_Init) or as `(fukari (error "..."))` in the output parameters. A garbled or unknown parameter, a value outside its range, an unknown corner, a parameter file that cannot be read or holds a bad line, a waveform that is empty, not a whole number of bits or not finite, and a non-finite impulse each fail this way. Some tools call GetWave whatever AMI_Init returned (pyibis-ami 10.1.0 checks neither the return code nor the message), so a GetWave call without a model returns 0 with AMI_Init's error in its output parameters and no clock times. A GetWave call that fails part way through a word leaves the lane in an unknown state, so every later call of that model fails with the same error.

### GetWave blocks

GetWave takes any whole number of bits a call, one included, and the output, the clock times and the loop's decisions do not depend on how the waveform is split. The library keeps the filtered waveform of the last 64 ns. Each call appends its block, then runs the lane a word at a time for as long as the kept waveform reaches every sampling instant of the next word. Those instants are worked out with the steering changes that will have reached the clocks by then, so a word never samples outside the waveform. A word that the waveform does not reach yet waits for a later call, and so does the loop.

The clock times are the D0 and D1 sampling instants less half a UI, in order. A call writes at most one a bit of its block and ends them with -1, and the rest wait for later calls. A word needs about 5 ns of waveform past its first sample, so the first calls return none, and a run of short calls ends a few clock times behind one long call. On the 400 random bits of `tests/test_model_ami.py` (tt built-in set, model) the calls of 1, 2, 3 and 80 bits gave 390, 390, 391 and 394 clock times against 394 for one call, each the long call's first ones exactly, with the same output waveform and final code. pyibis-ami 10.1.0 appends each call's whole buffer of bits + 8 entries and cuts the joined list to the number of bits, so with several calls its list has the -1 terminators and unused zeros of every call among the times. The times of one call are the entries before its -1 (`fukari.ami.clock_times`).

`fukari/ami.py` runs the lane's own pattern through this path with pyibis-ami. It takes the TX netlist's PWL sources through the same channel and rx_term loads to the pads, then makes AMI_Init and one AMI_GetWave call (pyibis-ami joins the clock buffers of several calls with their unused ends). It returns the eye width and height of `fukari/measure.py` and the left and right timing margins of the model's D0 and D1 instants at a given code, which the lane bench compares with the transistors'. pyibis-ami drops the return codes, so `ami.py` reads the output parameters for the error.

## Results

Model figures from the `model` bench of the sign-off run that `.ci/run` made at commit 68e8bdb, with the parameters from the block decks at each corner (clkin_buf, interp and cml2cmos extracted, the rest schematic) and the logic's vote register counted (`extra_latency` 1).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| jtol_1mhz_uipp (estimated BER 1e-12, 0.01 UI rms RJ, 2 mV noise, +-6 mV offsets) | 1.83 | 1.67 | 1.72 | 1.84 |
| jtol_bits (each trial) | 100,000 | 100,000 | 100,000 | 100,000 |
| jtf_peaking_db (0.1 UIpp) | 3.56 | 3.08 | 0.99 | 2.24 |
| dither_uipp | 0.222 | 0.204 | 0.178 | 0.164 |
| latency_updates | 3.51 | 3.53 | 3.53 | 3.50 |
| psi | 256 | 256 | 256 | 256 |
| vote_run_high, vote_run_low | 9, 9 | 8, 7 | 7, 6 | 9, 10 |
| lock_word_clocks (rx_digital on the model, worst of 16 cases) | 278 | 278 | 278 | 278 |
| params_distance | 0 | | | |

These figures are of the first loop, with its 18-bit phase and L = 3. With the revised filter and L = 4, own runs of the same functions of `fukari.model` on the committed typical parameters (working copy, model, tt, not a sign-off run) gave a dither of 0.222 UIpp, `latency_updates` 4.52, vote runs of 11 and 11, psi 256, `jtol_1mhz_uipp` 1.71 and `jtf_peaking_db` 4.28, where the first loop gives 0.222, 3.51, 9 and 9, 256, 1.83 and 3.56 on the same parameters. The loop note gives the peaking against the settings.

Against the schematic run at commit 9f6afa9 (coarse phase table), the jitter tolerance moved by at most 0.04 UIpp and the peaking by up to 0.28 dB, and the lock time not at all. The committed typical parameters (then `tests/cases/model_tt.params`, now `model/corners/tt.params`) come from the extracted blocks, so params_distance was 0. With them two model tests miss and stay in the suite as expected failures, listed in `signoff/pending`: half a UI from start_ui 0 does not land on the eye edge, and the data clock follows 100 kHz SJ of 0.2 UIpp with -0.14 dB. Both are explained under Problems met. The dither test of the hold on bits without transitions missed on the set of c3a7570 and passes on the present one (loop note, Problems met).

The `model`, `lane` and `interp` benches of `signoff/fukari.toml` each run the block decks that they need (Parameters, Block decks). The `model` bench used to build a coarse phase table of its own (4.5 ns a code, two cycles), and now takes the full table from its own run of the interpolator deck.

The lock time is the same at every corner because the flag rises at the end of a 256-update window, and every case passes its second window.

With a random payload in place of PRBS7 the locked loop at tt gave 0.187 UIpp of dither and vote runs of 9 up and 8 down over 10,000 updates, and 0.223 UIpp without the hold (`fukari.model.locked` runs with one logic stage, before the vote register was counted). A run of 9 was above the lock detector's first `run_limit` of 8, which is now 16 (Clock and data recovery loop note).

On the schematic the parameter build and the bench took 8.5 to 10 CPU minutes a corner, about 4.5 of them in `interp.sp`. With the extracted clocking blocks the interpolator deck alone took about 12 (own runs at tt and ss_cold), and the build about 19 at tt while the benches shared their deck runs. The jitter tolerance meets the specification's 0.5 UIpp and its 1.0 UIpp stretch at every corner. The jitter-transfer peaking misses the 0.1 dB stretch: with 3.5 updates of latency the bang-bang loop peaks near 12 MHz, and the peaking grows as the SJ amplitude falls below the dither. Earlier runs of `fukari.model.jitter_transfer` at tt with one logic stage gave about 0.8 dB at 0.2 UIpp, and 0.2 dB at 0.5 UIpp without RJ. What sets the peaking and what would lower it is given in the Clock and data recovery loop note.

Before the lane bench compared them, `fukari.ami.lane_eye` on the lane's pattern (390 PRBS7 bits from 5 ns, eye from the 40th bit to the 330th) with the first typical parameters gave 0.861 UI and 481 mV (model), against 0.86 UI and 475 mV of the transistor lane in the README (schematic). With the ss_cold parameters of the bench run above it gives 0.794 UI and 572 mV, against 0.81 UI and 559 mV. These are runs of the model alone at code 0, not the lane bench's comparison.

The bit-by-bit loop runs about 1.1 to 1.3 million bits a CPU second with the BER estimate on (g++ -O2, shared machine).

## Problems met

- **The line froze under a frequency offset.** Bits were made up to a time on the ideal grid, so at +1000 ppm the line stopped 6.5 UI into the run and the loop stopped with it. Bits are now made up to their own nominal time. The first-order tracking test covers it.
- **A kink where the step table ends.** The skin-effect tail still rises at 64 ns, and the Taylor series of the older edges ran across the end of the table, with errors up to 2.6 mV. The table's slope is now tapered to zero over its last 16 ns, which leaves 0.1 mV.
- **The timing part of the BER estimate was low in the tail.** It first turned the random jitter into a voltage through the waveform's slope. At code 51 with 0.06 UI of RJ it gave 6.4e-4 where 1.6e-3 errors were counted, because the waveform is not linear over a 5-sigma shift. It now finds the shift of each transition that turns the decision, and gives 1.8e-3.
- **GetWave lost its early samples.** The lane keeps 64 ns of waveform, and a block longer than that was appended at once. GetWave now hands the block over 16 ns at a time.
- **pyibis-ami and several GetWave calls.** pyibis-ami appends each call's whole clock buffer, unused end and terminator included, and ignores the return codes. `ami.py` makes one call and checks the output parameters.
- **GetWave failed on blocks of fewer than four bits.** At one bit a call the ninth call failed with "a sampling instant falls outside the waveform kept", and so did nearly every call after it. Two and three bits a call failed the same way from the fifth and third calls. Before its first word the lane checked how far the waveform reached with its clocks still at reset (every crossing at 0 ps, with 100 ps of room), and it set them to their first code only when it took the word, which moved the word's last instant up to most of a clock period past the point checked. Blocks of four bits or more had always brought enough waveform to hide this. The lane now sets its clocks to the first code before the check and works out the word's sampling instants exactly, so a word waits until its waveform has arrived.
- **The model needed a file that the .ibs does not name.** AMI_Init opened `fukari_tt.params` beside the library. A copy of the three declared files therefore gave AMI_Init a return of 0 and a message that pyibis-ami does not read, and GetWave then handed the input back unchanged with no clock times, so nothing was reported. The four corner sets are now built into the library and picked by `corner`, a parameter file is an optional override, and GetWave repeats AMI_Init's failure.
- **Ill-conditioned fit.** With frequencies in Hz the vector fit lost accuracy from 8 poles up. It now works in GHz.
- **Half a UI from start_ui 0 gave few errors.** `test_half_a_unit_interval_off_gives_errors` sets start_ui to 0.5, which puts D0 exactly on a bit boundary of the error count (the lone step's half-swing crossing) and D1 a fraction of a picosecond from it (ck_fall[0] - ck_rise[0] - 500 ps, -0.08 ps with the schematic tables and +0.15 ps with the extracted ones). The PRBS7 line's own zero crossings lie from 50 ps before that boundary to 6 ps after it at tt, 20.9 ps before it on average. A sampler just before the boundary is therefore counted against the old bit and errs on nearly every transition, and one on or after it is counted against the new bit and errs only on the 5 latest of the 64 transitions. D0 and D1 gave 7 and 88 errors with the schematic tables and 7 and 7 with the extracted ones, so the test had passed on D1's 0.08 ps. We made two attempts (own runs, model, tt):
  1. The bit boundaries and start_ui = 0 were taken from the mean zero crossing of the noise-free PRBS7 line, worked out from the step table when the lane opens (2262.4 ps from the TX bit boundary, against 2283.2 ps for the lone step). start_ui 0.5 then gave 102 to 108 errors in 402 bits (seed 3) anywhere from 0.499 to 0.501, and the errors of the line-phase scan lay symmetrically about 0.5. But the line moves 20.9 ps (1.3 codes) against the clocks, and two tests that depend on that position failed: the longest run of -1 votes at seed 1 became 10 against at most 9 (the present position gives 10 too at seeds 6 and 8), and code 50 came nearer the eye edge, where at seed 5 0.04 UI of RJ gave 0.38 of the BER estimate of 0.06 UI against at most a third. It was not kept.
  2. The bit boundaries were taken from the pattern's mean crossing and start_ui kept on the lone step's. This removes the dependence on fractions of a picosecond (15 errors in 402 bits from 0.499 to 0.501), but at start_ui 0.5 the samplers then sit 20.9 ps after the boundary, where only the 5 latest transitions err. It was not kept either.

  Under the documented convention start_ui 0 puts D0 0.042 UI after the eye centre, not on it, so the test stays a listed miss. `test_a_line_phase_at_the_eye_edge_gives_errors_and_the_centre_none` checks the error count at the eye edge instead.
- **Jitter transfer at 100 kHz below unity.** `test_low_frequency_jitter_transfer_is_unity` gives -0.141 dB for 0.2 UIpp at tt against at most 0.1 dB. We made three attempts (own runs, model, tt):
  1. A longer run. 64 SJ periods in place of 16 gave -0.136 dB, and seeds 1 to 6 gave -0.094 to -0.164 dB, so the figure is not an artefact of the window or the run length.
  2. The spacing of the data and edge interpolators. It varies by less than 2 ps over the table (249.0 to 250.8 ps), and with the edge table set to exactly a quarter period after the data table the data clock still gave -0.133 dB. In the tt table the edge clock itself follows with -0.110 dB. The spacing is not the cause.
  3. The phase table. With every code step made exactly 15.625 ps (the new test `test_low_frequency_jitter_transfer_is_unity_with_an_even_phase_table`) the gain is +0.015 dB at start_ui 0, and between -0.013 and +0.022 dB at 16 line phases across a UI. With the tt table it moves with the lock point, between -0.141 and +0.110 dB. It is negative where the loop locks near a quadrant boundary (codes 63 to 2 and 14 to 16, where the steps are 18 to 23 ps) and positive in the middle of a quadrant (codes 3 to 13, steps down to 12.6 ps). The votes balance where the edge clock meets the line, so the code that the loop dithers about moves through the local steps, a line shift of d moving it by d / s codes for a local step s. The DFT measures the clock's mean, which is the table averaged over the dither of about 3 codes each way and moves by the mean step of that window per code. The gain is the ratio of the window's mean step to the local one, which is below one where the local steps are the largest. The swing matters too: 0.1 UIpp at the same lock point gives -0.013 dB.

  The shortfall is therefore a property of the interpolator's phase table and is physical in the model, and the test stays a listed miss. It would pass with an interpolator whose steps near the lock point differ less from their neighbours'.

## Open items

- `steer_delay_ps` takes the routed logic's slow-corner figure at every corner, and its last 200 ps are an estimate. A short step deck of the interpolator and cml2cmos would measure them.
- The noise is the budget's 2 mV, not a measured figure.
