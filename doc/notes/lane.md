# Lane

One script, `benches/lane.py`, serves the sign-off benches `model` and `lane`. Both start the same way at the corner:

1. The block decks that the model needs run through sign-off's header and cells (`fukari/model_params.py`): the front end's ac response from the pads, the CTLE swing, the sampler's aperture, regeneration and short trim table, the termination's input capacitance, the divider's ck250 delay and the interpolator phase table. Each deck runs once for the `model`, `lane` and `interp` benches at a corner, and a bench that finds a run of the same deck on the same models and cells reads it (model note).
2. They become the model's parameter file, `model.params` in the run folder.

The `model` bench then runs the model's own loop for jitter tolerance, jitter transfer, dither, latency and psi (`fukari/model.py`), and the lock cases of `rx_digital` in Icarus on the model (`benches/logic/runner.py`), worst of +300 and -300 ppm at eight start phases. A lock case that never locks, or that makes errors after the flag, counts as the 8,256 word clocks after which the cases give up.

The `lane` bench goes on:

3. `rx_digital` brings the lane up on the model (calibration, then acquisition from a line at 0 ppm) and reads the mean code and the trims. With the code forced, it gives rx_pi_decode's steering, and the deck drives exactly those steering and trim bits.
4. The model's own line is shifted so that its bit boundaries reach the sampler inputs where the deck's transmitter puts them (`line_phase`). Without this a code found on the model is a code for the model's own timing, and at tt the deck then sampled 0.12 UI late with every Alexander vote late.
5. The lane deck sends PRBS7 from the bench transmitter through the channel, the coupling caps and rx_lane for 310 bits, and bits are compared from the 40th. Data words are read at the falling edge of ck250, joined with bit 0 first and aligned to the sent PRBS7.
6. The same pattern runs through the AMI model by pyibis-ami (`fukari/ami.py`). Its eye is compared with the transistors' eye at the sampler inputs, and its timing margins at the data sampling instants with the transistors' margins at theirs (the data clock's crossings plus the aperture). `margin_error_ui` is the largest of the four differences.

The transistors' Alexander votes at the found code are printed beside it (`votes_early`, `votes_late`).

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

The lane deck runs with KLU and lets the truncation-error control choose its steps (`tran 100p`). The edge clock carries gate stand-ins for the divider and demux clock pins instead of a dummy divider and four dummy demultiplexers, the same load model as the interpolator bench. Against the committed deck of the first lane (sparse solver, `tran 5p`, dummies) at tt and code 20, both with 330 bits:

| Deck | Errors (bits) | Eye width (UI) | Eye height (mV) | Energy (pJ/bit) | Time points | CPU (s) |
|---|---|---|---|---|---|---|
| first lane, `tran 5p`, sparse, dummies | 0 (281) | 0.859 | 485.3 | 10.85 | 39,661 | 2,948 |
| `tran 20p`, sparse, dummies | 0 (281) | 0.861 | 481.8 | 10.86 | 14,840 | 1,680 |
| `tran 100p`, KLU, gate stand-ins | 0 (281) | 0.858 | 479.8 | 10.54 | 13,480 | 525 |

These are own runs of the lane deck (schematic, sign-off's header and start-up file, machine loaded by other runs). The eye moves by 1 %. The energy falls by 3 %, because the dummy flip-flops no longer toggle their internal nodes, which the stand-ins do not have. Steps longer than 50 ps gave no fewer time points, so the truncation error sets them. The operating point takes about 30 s of the run. The lane deck now has 310 bits (262 compared), and the whole `lane` bench took 922 CPU seconds in a `signoff sim` run at tt, of which the block decks took about 400 and the lane deck about 480. Its time-out is 75 minutes, about five times that.

## Problems met

- **A pattern repeat won the alignment.** The first bit comparison took the offset with the lowest error rate. PRBS7 repeats every 127 bits, so an offset one period early compared fewer bits, skipped two injected errors and won. The comparison now takes the offset with the highest correlation (matches less errors), which a shorter overlap cannot win.
- **The eye saw only rising edges.** The eye measurement folded only rising zero crossings, which hides half of the crossing spread. A test with two moved crossings caught it, and both directions are folded now.
- **A warning read as a failure.** At tt the lane's operating point goes through "Dynamic gmin stepping failed", then true gmin stepping, and converges. The runner treated every line with "failed" as an error and stopped the bench. Lines that ngspice marks as a warning or a note no longer count, and errors, aborted analyses, singular matrices and time-step failures still do.
- **A short smoke run compared too few bits.** A 100-bit run left only 46 bits after the channel fill and the demux latency, below the comparison's 64-bit floor, and reported 42 errors from a wrong alignment although the bits were right by eye.
- **The lane bench ran past its time-out on a slower machine.** With `tran 5p` and the sparse solver the tt deck took 52 minutes on a machine of the same kind, past the bench's 30 minutes. The deck now takes about a sixth of the CPU time (table above).
- **The found code sampled late.** The first run on found codes gave code 63 at tt with 0 early and 133 late votes on the transistors, because the model's line had its own timing. The line phase above moved the code to 59.
- **Failed lock cases still gave a lock time.** A lock case that raised the flag and then made errors returned its lock time, so a planted sign error in the votes still printed a lock time. Such a case now counts as the give-up time.
