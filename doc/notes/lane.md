# Lane

One script, `benches/lane.py`, serves the sign-off benches `model` and `lane`. Both start the same way at the corner:

1. The block decks that the model needs run through sign-off's header and cells (`fukari/model_params.py`): the front end's ac response from the pads, the CTLE swing, the sampler's aperture, regeneration and short trim table, the termination's input capacitance, the divider's ck250 delay and the interpolator phase table. Each bench runs them in its own run folder, so the `model` and `lane` benches at one corner run the same decks twice (model note).
2. They become the model's parameter file, `model.params` in the run folder.

The `model` bench then runs the model's own loop for jitter tolerance, jitter transfer, dither, latency and psi (`fukari/model.py`), and the lock cases of `rx_digital` in Icarus on the model (`benches/logic/runner.py`), worst of +300 and -300 ppm at eight start phases. A lock case that never locks, or that makes errors after the flag, counts as the 8,256 word clocks after which the cases give up.

The `lane` bench goes on:

3. `rx_digital` brings the lane up on the model (calibration, then acquisition from a line at 0 ppm) and reads the mean code and the trims. With the code forced, it gives rx_pi_decode's steering, and the deck drives exactly those steering and trim bits.
4. The model's own line is shifted so that its bit boundaries reach the sampler inputs where the deck's transmitter puts them (`line_phase`). Without this a code found on the model is a code for the model's own timing, and at tt the deck then sampled 0.12 UI late with every Alexander vote late.
5. The lane deck sends 312 bits of PRBS7 from 1 ns on, from the bench transmitter through the channel, the coupling caps and rx_lane, and bits are compared from the 40th. Data words are read at the falling edge of ck250, joined with bit 0 first and aligned to the sent PRBS7.
6. The same pattern runs through the AMI model by pyibis-ami (`fukari/ami.py`). Its eye is compared with the transistors' eye at the sampler inputs, and its timing margins at the data sampling instants with the transistors' margins at theirs (the data clock's crossings plus the aperture). `margin_error_ui` is the largest of the four differences.

The transistors' Alexander votes at the found code are printed beside it (`votes_early`, `votes_late`).

`tail_vds_min_mv` is the lowest VDS of the four CTLE tails from the start of the pattern to the end of the run, and `tail_vds_min_stage1_mv` and `tail_vds_min_stage2_mv` give it for each stage. The tails' sources sit on vss, so it is the lowest voltage of the stages' source nodes. The CTLE stage note (Headroom) gives the knee and the largest input.

## Drawn clocking blocks

With clkin_buf, interp and cml2cmos extracted from their layouts the lane gives nearly the same figures as before the layout. Each cell gives the schematic figure (sign-off run at commit 9f6afa9, estimated wire loads), then the extracted one (sign-off run at commit 68e8bdb).

| Corner | Errors (bits compared) | Eye width (UI) | Eye height (mV) | Energy (pJ/bit) | Data code |
|---|---|---|---|---|---|
| tt | 0 (262), 0 (262) | 0.86, 0.86 | 470, 470 | 10.6, 10.7 | 59, 55 |
| ss_hot | 0 (260), 0 (258) | 0.80, 0.80 | 591, 590 | 9.8, 9.8 | 51, 49 |
| ss_cold | 0 (262), 0 (255) | 0.81, 0.81 | 557, 557 | 9.7, 9.5 | 50, 13 |
| ff_cold | 0 (262), 0 (262) | 0.90, 0.90 | 352, 352 | 11.4, 11.4 | 2, 63 |

The longer clock path moves the code that the logic finds, and the loop takes the delay up. The largest move is at ss_cold, where the extracted cml2cmos takes about 400 ps from input to output (cml2cmos note). The eye at the sampler inputs does not depend on the clock path, and the energy moves by at most 0.2 pJ/bit.

## Run time

The lane deck runs with KLU and lets the truncation-error control choose its steps up to 20 ps (`tran 20p`, see Clock sources; every run above that section had pulse clock sources and `tran 100p`, or the steps its row names). The edge clock carries gate stand-ins for the divider and demux clock pins instead of a dummy divider and four dummy demultiplexers, the same load model as the interpolator bench. Against the committed deck of the first lane (sparse solver, `tran 5p`, dummies) at tt and code 20, both with 330 bits:

| Deck | Errors (bits) | Eye width (UI) | Eye height (mV) | Energy (pJ/bit) | Time points | CPU (s) |
|---|---|---|---|---|---|---|
| first lane, `tran 5p`, sparse, dummies | 0 (281) | 0.859 | 485.3 | 10.85 | 39,661 | 2,948 |
| `tran 20p`, sparse, dummies | 0 (281) | 0.861 | 481.8 | 10.86 | 14,840 | 1,680 |
| `tran 100p`, KLU, gate stand-ins | 0 (281) | 0.858 | 479.8 | 10.54 | 13,480 | 525 |

These are own runs of the lane deck (schematic, sign-off's header and start-up file, machine loaded by other runs). The eye moves by 1 %. The energy falls by 3 %, because the dummy flip-flops no longer toggle their internal nodes, which the stand-ins do not have. Steps longer than 50 ps gave no fewer time points, so the truncation error sets them.

With the drawn clocking blocks extracted the deck took 14 to 15 CPU minutes at tt with pulse clock sources (about 12 now, see Clock sources), about twice the 7 minutes a corner that the CI budget of 200 CPU minutes can spend on it. We looked for the time in copies of the deck that `signoff sim signoff/fukari.toml lane --corner tt` wrote (working copy on commit bba7408, extracted, code 55 and trims -1, 1, -1, -1 from the logic). Each copy changes one setting and runs under `ngspice -b` with that run's start-up file, and each result goes through the bench's own `analyse()` and `compare()`. CPU times are user plus system from `/usr/bin/time` while other runs shared the machine, and they scatter by about 10 % with the load. The Newton iteration count does not scatter: the unchanged deck gave 59,381 transient iterations in both of its runs.

### Where the time goes

The operating point takes about 20 s and the transient the rest, about 59,000 Newton iterations of 13 ms each. Three quarters of an iteration is spent loading the devices, nearly all of it in the 1,630 transistors, of which the four demultiplexers hold 784. A time point takes 4.2 to 4.9 iterations on average in every run below, however long its steps.

The number of time points is set by the sources and the channel. The four clock phases have their corners at eight instants in every nanosecond. After each breakpoint ngspice restarts at first order with a tenth of the step before it, so each 117 to 133 ps between corners takes about eight points. The channel alone, behind the same transmitter and clock sources and ended in 50 ohm and 300 fF on each side, takes 10,700 points at the deck's settings and still 7,300 with the truncation error ignored (trtol = 1000), against 13,188 for the whole lane. Without the clock sources it takes 6,357.

| Change to the bench's deck | CPU (s) | Time points | Newton iterations (transient) |
|---|---|---|---|
| none | 922, 930 | 13,188 | 59,381 |
| abstol = 1 nA | 963 | 13,178 | 58,916 |
| reltol = 2e-3 with trtol = 3.5 (looser Newton, same truncation error) | 817 | 13,161 | 58,482 |
| TMAX = 25 ps | 835 | 13,058 | 58,337 |
| pattern from 1 ns instead of 5 ns | 886 | 12,933 | 58,178 |
| pattern from 1 ns, 312 bits (the deck now) | 912 | 13,004 | 58,500 |
| trtol = 3.5 | 1,235 | 18,326 | 77,050 |
| reltol = 2e-3 | 730 | 10,270 | 48,434 |
| trtol = 14 | 807 | 10,259 | 48,941 |
| trtol = 50 | 682 | 8,249 | 42,939 |
| method = gear | 1,288 | 19,468 | 82,407 |
| bypass = 1 | 619 | 12,247 | 45,706 |

| Change to the bench's deck | Errors (bits) | Eye width (UI) | Eye height (mV) | Energy (pJ/bit) | Input mean (mV) | Margins D0 left, right, D1 left, right (UI) | Word delay (ps) | margin_error_ui |
|---|---|---|---|---|---|---|---|---|
| none | 0 (262) | 0.858 | 469.7 | 10.66 | 2.62 | 0.3882, 0.4695, 0.3873, 0.4704 | 266 to 286 | 0.0265 |
| abstol = 1 nA | 0 (262) | 0.858 | 469.7 | 10.66 | 2.62 | 0.3882, 0.4696, 0.3874, 0.4704 | 266 to 286 | 0.0264 |
| reltol = 2e-3 with trtol = 3.5 | 0 (262) | 0.858 | 469.6 | 10.65 | 2.62 | 0.3882, 0.4697, 0.3875, 0.4704 | 267 to 286 | 0.0264 |
| TMAX = 25 ps | 0 (262) | 0.859 | 470.4 | 10.66 | 2.62 | 0.3895, 0.4691, 0.3885, 0.4701 | 266 to 286 | 0.0253 |
| pattern from 1 ns | 0 (262) | 0.858 | 469.7 | 10.66 | 2.62 | 0.3882, 0.4695, 0.3874, 0.4703 | 267 to 286 | 0.0264 |
| pattern from 1 ns, 312 bits | 0 (262) | 0.858 | 469.7 | 10.66 | 2.62 | 0.3882, 0.4695, 0.3874, 0.4703 | 267 to 286 | 0.0265 |
| trtol = 3.5 | 0 (262) | 0.857 | 471.9 | 10.66 | 2.62 | 0.3913, 0.4659, 0.3911, 0.4660 | 266 to 285 | 0.0229 |
| reltol = 2e-3 | 0 (262) | 0.856 | 465.4 | 10.65 | 2.63 | 0.3815, 0.4741, 0.3802, 0.4753 | 266 to 288 | 0.0336 |
| trtol = 14 | 0 (262) | 0.855 | 465.8 | 10.65 | 2.63 | 0.3812, 0.4743, 0.3802, 0.4753 | 266 to 288 | 0.0336 |
| trtol = 50 | 0 (262) | 0.852 | 457.1 | 10.65 | 2.63 | 0.3729, 0.4795, 0.3713, 0.4810 | 265 to 291 | 0.0425 |
| method = gear | 0 (262) | 0.855 | 466.7 | 10.64 | 2.63 | 0.3798, 0.4751, 0.3798, 0.4751 | 268 to 287 | 0.0344 |
| bypass = 1 | 5 (144) | 0.073 | 0.2 | 5.02 | 2.62 | wrong, see Problems met | | |

The Newton tolerances and TMAX save 1 to 2 % each, within the scatter of the CPU time. Only the step control saves more, and it moves the data against the clock. Taking the run with trtol = 3.5 as the reference, the zero crossings at the sampler inputs come 2.8 ps later in the bench's deck, 6.7 ps later with trtol = 14 and 12.2 ps later with trtol = 50, and the data clock (ckd) comes 0.8, 1.9 and 3.5 ps later. The trapezoidal rule adds delay to the channel ladder and the CTLE as the steps grow. The transistors' left margins shrink with it, and margin_error_ui goes from 0.0229 through 0.0265 and 0.0336 to 0.0425 UI. Gear is both slower and later (5.9 ps at the sampler inputs). Even trtol = 50 saves only 28 % of the iterations, and it adds 0.016 UI to a row that had 0.005 UI left at ss_cold in the sign-off run at commit 68e8bdb. The bench's own figure carries integration error too. From trtol = 7 to 3.5 the data still gain 2.1 ps on the clock, so at tt margin_error_ui sits at least 0.0036 UI above what finer steps give.

So the deck kept its step control and ngspice's default tolerances, and took only the changes that move no figure. The pattern starts at 1 ns, one ck250 period earlier than the 5 ns used before, so the words fall on the same bits and the line phase is unchanged. The 4 ns dropped are 2 % of the iterations. The deck sends 312 bits instead of 310 (see below), which gives back 0.5 %. No setting of the same circuit, loads, sources and channel that we tried halves the deck without moving margin_error_ui.

### Clock sources

The clock phases are now B sources with the same trapezoid as the pulse sources, as in the interpolator deck, and the step is held to 20 ps (`tran 20p`). The breakpoints of the pulse sources gave the finest steps at the clock edges, so without them the truncation error alone let the steps grow and moved the data against the clock, as a larger trtol does. The 20 ps limit gives the resolution back. Copies of the deck that `signoff sim signoff/fukari.toml lane --corner tt` wrote on the working copy of e4ec619 (clkin_buf, interp and cml2cmos extracted, the rest schematic; code 55, trims 129, 1, 129 and 129), under `ngspice -b` and `/usr/bin/time`, each through the bench's `analyse()` and `compare()`, two to four at a time on the 8 cores:

| Deck at tt | CPU (s) | Time points | Eye width (UI) | Eye height (mV) | Margins D0 left, right, D1 left, right (UI) | Word delay (ps) | margin_error_ui |
|---|---|---|---|---|---|---|---|
| pulse sources, `tran 100p` (the deck before) | 900 | 11,729 | 0.858 | 469.7 | 0.3882, 0.4695, 0.3874, 0.4703 | 267 to 286 | 0.0261 |
| B sources, `tran 100p` | 683 | 6,934 | 0.850 | 462.7 | 0.3766, 0.4735, 0.3756, 0.4745 | 266 to 291 | 0.0380 |
| B sources, `tran 100p`, trtol = 3.5 | 970 | 10,793 | 0.857 | 471.2 | 0.3893, 0.4679, 0.3893, 0.4680 | 266 to 285 | 0.0248 |
| B sources, `tran 20p` (the deck now) | 732 | 9,246 | 0.859 | 470.9 | 0.3891, 0.4699, 0.3887, 0.4704 | 266 to 285 | 0.0250 |
| B sources, `tran 25p` | 652 | 7,926 | 0.857 | 467.9 | 0.3842, 0.4732, 0.3835, 0.4739 | 266 to 287 | 0.0300 |

Every run had 0 errors in 262 bits. At 20 ps the margins lie within 0.002 UI of the run with trtol = 3.5, closer than the deck before, for 0.81 of its CPU time. The whole bench was then run at both corners where the row is tightest, each through `signoff sim` on its own, with the deck before on a clone of e4ec619 and the deck now on the working copy:

| Bench run | CPU (s) | Time points | Data code | Errors (bits) | Eye width (UI) | Margins D0 left, right, D1 left, right (UI) | margin_error_ui |
|---|---|---|---|---|---|---|---|
| tt, deck now | 1,282 | 9,246 | 55 | 0 (262) | 0.859 | 0.3891, 0.4699, 0.3887, 0.4704 | 0.0250 |
| ss_cold, deck before | 1,468 | 12,004 | 14 | 0 (263) | 0.808 | 0.3624, 0.4452, 0.3662, 0.4415 | 0.0466 |
| ss_cold, deck now | 1,226 | 9,116 | 14 | 0 (263) | 0.809 | 0.3627, 0.4462, 0.3665, 0.4424 | 0.0475 |

At ss_cold the transistors' right margins grew by 0.001 UI, away from the model's, so margin_error_ui rose by 0.001 to 0.0475 UI against its limit of 0.05. The bench took 242 CPU s less there. The lane deck is now about 12 CPU minutes a corner.

### Operating point

At tt dynamic gmin stepping fails and true gmin stepping converges, in about 1,770 iterations and 21 s (an `op` run of the same deck). At ss_cold dynamic gmin stepping converges in 12 s. With `.option noopiter` the operating point is the same to the last digit and takes as long. Fixed gmin steps (gminsteps = 10, which fails and goes on to source stepping, 17 s) and source stepping alone (gminsteps = 0, 14 s) are faster but reach another operating point: 273 nodes of the divider and the demultiplexers latch the other way, ck250 among them, which moves the word boundaries. A `.nodeset` would need the operating point that it sets, which the bench would have to simulate first at its corner. The deck keeps ngspice's default sequence.

### Bits

How many bits are compared depends on where the last ck250 edge before the stop falls, which moves with the phase of the clock path. With 310 bits the sign-off run at commit 68e8bdb compared 262, 258, 255 and 262 bits at tt, ss_hot, ss_cold and ff_cold, one bit above the 254 of the prbs_bits row at ss_cold. Over the phases of ck250 the count takes eight neighbouring values, and the four corners gave 255 to 262, so the deck now sends 312 bits, which keeps about 257 or more. At tt the two bits add no word and 262 bits are still compared. The deck saves only the 17 outputs and the ten probes that the bench reads, so saving costs nothing worth measuring.

### At ss_cold

The chosen start was checked once at ss_cold, on the bench's tt deck with only its corner header changed to that of a `signoff sim` run at ss_cold. The codes and trims are therefore tt's (at ss_cold they sample late, with all 133 votes late), the deck has 310 bits and the aperture comes from the tt model. The AMI figures need the ss_cold model and are left out.

| Deck at ss_cold | CPU (s) | Time points | Newton iterations (transient) | Errors (bits) | Eye width (UI) | Eye height (mV) | Energy (pJ/bit) | Input mean (mV) | Margins D0 left, right, D1 left, right (UI) | Word delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| pattern from 5 ns | 1,031 | 13,736 | 61,146 | 0 (262) | 0.806 | 567.7 | 9.53 | 2.82 | 0.6363, 0.1697, 0.6398, 0.1662 | 366 to 378 |
| pattern from 1 ns | 1,012 | 13,453 | 59,706 | 0 (262) | 0.806 | 567.9 | 9.53 | 2.82 | 0.6360, 0.1698, 0.6399, 0.1660 | 366 to 378 |

The margins move by at most 0.0003 UI.

### The bench

The whole `lane` bench took 1,479 CPU seconds and as many seconds of wall time in `signoff sim signoff/fukari.toml lane --corner tt` on a working copy of commit 48641b6 (extracted). The block decks and the logic took the first 485 s, and the lane deck the rest. The logic found code 56 there, and a copy of that deck took 982 CPU seconds (58,106 Newton iterations) on its own while the machine was loaded. The same bench on the working copy of commit bba7408, with the pattern from 5 ns and 310 bits, took 2,131 CPU seconds and 3,036 s of wall time on a machine loaded by other runs. Its lane deck took about 920 of them (the unchanged deck above), and its block decks and the logic, which changed between the two runs, about 1,200.

| Bench run at tt | Data code | Errors (bits) | Eye width (UI) | Eye height (mV) | Energy (pJ/bit) | Input mean (mV) | Votes early, late | Word delay (ps) | AMI height error (%) | AMI width error (%) | margin_error_ui |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bba7408 working copy, from 5 ns, 310 bits | 55 | 0 (262) | 0.858 | 469.7 | 10.66 | 2.62 | 98, 35 | 266 to 286 | 2.37 | 0.36 | 0.0265 |
| 48641b6 working copy, from 1 ns, 312 bits | 56 | 0 (262) | 0.858 | 468.8 | 10.66 | 2.62 | 84, 49 | 267 to 287 | 2.55 | 0.31 | 0.0273 |

The code moved with the logic between the two runs, not with the deck, and the votes and margins moved with the code. The bench's time-out of 75 minutes is three times the wall time of the run on 48641b6 and one and a half times that of the run on bba7408.

## Sampler decks on the CTLE's output

The sampler decks that give the model its aperture, regeneration and trim table now drive the sampler from both CTLE stages at the corner's own common mode, with a 400 mV aperture step at about the slope of the lane's data (sampler note). At ss_cold that moves the aperture from 45.6 to 56.5 ps, regen_tau_ps from 71.6 to 68.6 ps, late_input_mv from 0.139 to 0.129 and the trim table's ends from -76.9 and 77.0 mV to -71.3 and 71.2 mV. The whole bench ran once on the working copy with `signoff sim signoff/fukari.toml lane --corner ss_cold --out build/d3/lane_ss_cold -j 1` (clkin_buf, interp and cml2cmos extracted, the rest schematic), in 1,406 CPU seconds and 1,427 s of wall time. Beside it stands the run at ss_cold of the deck now in Clock sources:

| Figure | Clock sources run | Decks on the CTLE |
|---|---|---|
| line_phase_ui | | 0.4214 |
| code_data, code_edge | 14 | 14, 30 |
| trims d0, d1, e0, e1 | | 129, 1, 1, 129 |
| errors (bits) | 0 (263) | 0 (263) |
| bit_offset | | -17 |
| eye_width_ui | 0.809 | 0.809 |
| eye_height_mv | | 557.3 |
| energy_pj_per_bit | | 9.53 |
| input_mean_mv | | 2.85 |
| votes_early, votes_late | | 71, 62 |
| word_delay_min_ps, word_delay_max_ps | | 365.7, 375.8 |
| tail_vds_min_mv (stage 1, stage 2) | | 240.6 (240.6, 281.1) |
| margins D0 left, right, D1 left, right (UI) | 0.3627, 0.4462, 0.3665, 0.4424 | 0.3845, 0.4244, 0.3883, 0.4207 |
| AMI margins D0 left, right, D1 left, right (UI) | | 0.4032, 0.3907, 0.4131, 0.3808 |
| ami_eye_width_ui, ami_eye_height_mv | | 0.794, 572.0 |
| ami_width_error_pct, ami_height_error_pct | | 1.86, 2.62 |
| margin_error_ui | 0.0475 | 0.0399 |

The logic found the same code, and the transistors' margins moved by 0.022 UI, which is the aperture's move of 10.9 ps, because the bench takes the sampling instants as the data clock's crossings plus the model's aperture. margin_error_ui is now the D1 right margin, 0.0399 UI against the limit of 0.05.

With no signal the tails' VDS is 350 mV in stage 1 and 398 mV in stage 2 at ss_cold. Over the pattern, with the pads at up to +307 and -293 mV, it falls to 241 and 281 mV, which leaves stage 1's low-side tail 58 mV above the knee of the CTLE stage note (Headroom). The other corners were not run.

## Problems met

- **A pattern repeat won the alignment.** The first bit comparison took the offset with the lowest error rate. PRBS7 repeats every 127 bits, so an offset one period early compared fewer bits, skipped two injected errors and won. The comparison now takes the offset with the highest correlation (matches less errors), which a shorter overlap cannot win.
- **The eye saw only rising edges.** The eye measurement folded only rising zero crossings, which hides half of the crossing spread. A test with two moved crossings caught it, and both directions are folded now.
- **A warning read as a failure.** At tt the lane's operating point goes through "Dynamic gmin stepping failed", then true gmin stepping, and converges. The runner treated every line with "failed" as an error and stopped the bench. Lines that ngspice marks as a warning or a note no longer count, and errors, aborted analyses, singular matrices and time-step failures still do.
- **A short smoke run compared too few bits.** A 100-bit run left only 46 bits after the channel fill and the demux latency, below the comparison's 64-bit floor, and reported 42 errors from a wrong alignment although the bits were right by eye.
- **The lane bench ran past its time-out on a slower machine.** With `tran 5p` and the sparse solver the tt deck took 52 minutes on a machine of the same kind, past the bench's 30 minutes. The deck now takes about a sixth of the CPU time (table above).
- **The found code sampled late.** The first run on found codes gave code 63 at tt with 0 early and 133 late votes on the transistors, because the model's line had its own timing. The line phase above moved the code to 59.
- **Failed lock cases still gave a lock time.** A lock case that raised the flag and then made errors returned its lock time, so a planted sign error in the votes still printed a lock time. Such a case now counts as the give-up time.
- **B-source clocks let the steps grow.** Without the pulse sources' breakpoints the truncation error alone set the steps, 6,934 time points instead of 11,729 at tt, and the data came later against the clock: margin_error_ui rose from 0.026 to 0.038 UI. A 20 ps step limit gives the resolution back (Clock sources).
- **Device bypass stopped the clocks.** With `.option bypass=1` the deck ran a third faster and was wrong: in the first 20 ns ckd crossed mid-supply once instead of 39 times, and the supply current fell to a quarter, with KLU and with the sparse solver alike. The deck leaves bypass off, as ngspice does by default.
- **A faster operating point latched the other way.** Fixed gmin steps and source stepping reach the operating point sooner than ngspice's default sequence, but with the divider and the demultiplexers in other states, so ck250 starts at another phase and the words are cut at other bits. The deck keeps the default sequence (Run time).
- **The bits compared had one bit to spare.** With 310 bits the ss_cold lane compared 255 bits against the 254 of the prbs_bits row, because the last ck250 edge before the stop moves with the clock phase. The deck now sends 312 bits.
