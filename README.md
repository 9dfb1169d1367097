# Fukari

Fukari is a 2 Gb/s NRZ receiver lane in SKY130 at 1.8 V for accelerator-to-accelerator links over a board trace or a short cable. The line is terminated on chip, equalised by two CML CTLE stages and sampled at half rate by four StrongARM samplers, two for data and two for edges. Two current-mode phase interpolators place the data and edge clocks 90 degrees apart. A bang-bang CDR with Alexander phase detection closes the loop in SystemVerilog (`rtl/`), and an IBIS-AMI GetWave model (`model/`) carries the same loop bit by bit for channel simulation.

Every block of the data path is a hand-written SPICE subcircuit in `spice/`. The logic calibrates the samplers and locks the loop on the model, whose parameters come from the block decks at the same corner, and the transistor lane then carries PRBS7 from the bench transmitter through pads and a 30 cm FR-4 channel at the codes and trims that the logic found. The drawn clocking blocks and the logic's flow are still open (see `signoff/pending`).

```
 rxp,rxn -- rx_term --- ctle_stage --- ctle_stage --+-- sampler D0 (ckd rise)  -- demux --+ data[7:0]
  (pad, ESD, 2x50 ohm   (peaking about 6 dB each)   +-- sampler D1 (ckd fall)  -- demux --+
   to VTERM, cal_en)                                +-- sampler E0 (cke rise)  -- demux --+ edge[7:0]
                                                    +-- sampler E1 (cke fall)  -- demux --+
 ck0,ck90,ck180,ck270 -- clkin_buf --+-- interp (code c)      -- cml2cmos -- ckd, ckdb -- clkdiv -- ck250
                                     +-- interp (code c + 16) -- cml2cmos -- cke, ckeb
 iref -- bias -- vbn to every tail

 ck250, data[7:0], edge[7:0] -- rx_digital (rtl/) -- steering, trims, cal_en back to the lane; 16-bit words, lock, registers on clk_cfg
```

## The loop

The CDR is a bang-bang loop with Alexander phase detection, designed in normalised bang-bang units after Walker ("Designing Bang-Bang PLLs for Clock and Data Recovery in Serial Data Transmission Systems", in Phase-Locking in High-Performance Systems). It updates once a ck250 cycle, so one update is 8 UI. Every transition in the 8-bit data word gives an early or a late vote from the edge sample between its two bits, bits without a transition give none, and the word's vote is the majority. The filter adds a proportional step Kp and an integral path Ki to a phase accumulator of 6 code bits and 12 fractional bits, whose top 6 bits are the data interpolator's code. `doc/notes/loop.md` gives the arithmetic exactly, and the RTL and the model compute the same integers.

| Quantity | Value |
|---|---|
| update time | 4 ns (8 UI) |
| bang-bang step Kp | 0.5 code, 1/64 UI |
| integral step Ki | 2^-8 code per update per vote |
| stability factor psi = 2 Kp / Ki | 256 |
| latency L, sampled word to interpolator step | 3 updates (1 in demux and interpolator, 2 in the logic), 3.5 from the earliest sample of a word |
| integral clamp | 600 ppm |

A frequency offset of 300 ppm drifts the phase by 0.077 code an update, and 0.5 UIpp of sinusoidal jitter at 1 MHz needs at most 0.20 code an update, so one proportional step slews both. Lock means that the data are being sampled correctly, whatever the payload. A window of 256 updates must hold enough transitions, words voting each way, no run of equal votes longer than 16 updates (which would mean slew-rate limiting, and lies well above 2L+1), and few edge samples that differ from two equal data neighbours. Silence, noise from a dead line and a plain timer never set it.

## Results

Figures from the sign-off run of `make check` at each corner, on the schematic netlists of every leaf block in ngspice 45. The codes in these runs come from block measurements at the corner (the interpolator phase table, the sampler aperture and the eye centre of a short line-side run), because the logic that will find them on the model is not built yet. Trims are zero. `doc/img/eye_tt.png` is the eye of a `make lane` run at tt (0.86 UI, 476 mV).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors (bits compared) | 0 (281) | 0 (276) | 0 (279) | 0 (278) | 0, at least 254 bits |
| Eye width at the sampler inputs (UI) | 0.86 | 0.80 | 0.81 | 0.90 | at least 0.40 at the slow corners |
| Eye height at the sampler inputs (mV) | 475 | 594 | 559 | 354 | at least 80 at the slow corners |
| Receiver energy, clock path included (pJ/bit) | 10.9 | 10.0 | 9.9 | 11.7 | at most 22 at tt |
| Mean differential input at the pads (mV) | 2.7 | 3.0 | 2.9 | 2.4 | at most 5 |
| Alexander votes, early and late | 87, 53 | 70, 68 | 70, 69 | 73, 66 | |
| ck250 to word change (ps) | 265 to 284 | 360 to 382 | 366 to 374 | 201 to 217 | |
| Interpolator INL (degrees) | 3.8 | 5.4 | 3.6 | 3.5 | at most 15 |
| Interpolator non-monotonic steps | 0 | 0 | 0 | 0 | 0 |
| Edge to data clock spacing error (degrees) | 0.44 | 0.55 | 0.34 | 0.22 | at most 11 |
| Sampling clock duty-cycle error (ps) | 2.5 | 3.4 | 5.1 | 1.9 | at most 8 |
| Sampler trim, largest step (mV) | 1.73 | 1.41 | 1.02 | 1.96 | at most 2 |
| Sampler trim, reach (mV) | 46 | 37 | 27 | 55 | at least 60, not met |

A transient run shows no low error rate: ngspice's devices are silent in transient, and the figure above is the count of bits simulated, not a rate. The channel is the project's own RLGC model (`fukari/channel.py`, 14.0 dB at 1 GHz), and no compliance with a standard is claimed. `doc/img/channel_loss.png` shows its loss.

## Using it

| Command | What it does |
|---|---|
| `make check` | the model library, the tests, synthesis of the logic, then `signoff run` on `signoff/fukari.toml` and `signoff/clocking.toml` at every corner |
| `make lane` | the `lane` bench at typical through `signoff sim` (`make lane CORNER=ss_cold` for another corner), printing its figures (about 15 CPU minutes) |
| `make model` | the GetWave library, with its `.ibs`, `.ami` and typical parameters, in `build/model/` |
| `make rtl` | `rx_digital` through Yosys (`read_slang`) to generic cells, failing on any warning |
| `make logic` | the logic bench around the model with the typical parameters, and the reset test |
| `make interp` | the interpolator bench alone |
| `make offset-corners` | the 20 mismatch samples of the offset bench at ss_cold and ff_cold, outside CI |
| `make crossed` | every block deck at the crossed corners of `benches/crossed.toml`, outside CI |
| `make tables` | the gm/ID, ft, intrinsic gain and inverter delay tables in `doc/device_tables.rst` (on the project's own corner header) |
| `python3 scripts/sim.py DECK CORNER` | one block deck through `signoff sim` |

`make check` is the project's test command, and `.ci/run` calls it on a clean clone after installing what it needs. A whole sign-off run takes about 25 minutes on 8 cores, most of it the four transistor lanes running side by side.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the benches in `signoff/fukari.toml` and `signoff/clocking.toml` at the typical, slow and fast corners of the locked limits files and holds every figure to the specification. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The project also needs ngspice 45, the sky130A PDK under `PDK_ROOT`, g++, Icarus Verilog 13 and Yosys with `read_slang`. cocotb and pyibis-ami come from PyPI through `requirements.txt`.

## Lane ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V +-5 % |
| rxp, rxn | in | line, AC coupled, common mode set by VTERM (about 1.25 V) |
| ck0, ck90, ck180, ck270 | in | 1 GHz quadrature CML clocks |
| iref | in | 50 uA reference current sunk by the lane |
| pid_t15..pid_t0, pid_si, pid_sq | in | data interpolator steering (thermometer and signs) |
| pie_t15..pie_t0, pie_si, pie_sq | in | edge interpolator steering |
| trim_d0_7..0, trim_d1, trim_e0, trim_e1 | in | sampler trims, bit 7 the sign, bits 6..0 the magnitude |
| cal_en | in | 1 cuts the line off and ties the CTLE inputs to VTERM |
| data7..data0 | out | 250 MHz data word, bit 0 the earliest |
| edge7..edge0 | out | 250 MHz edge word, edge[i] the sample taken between data[i-1] and data[i] |
| ck250 | out | word clock; both words change a short delay after it rises (see Results) |

An interpolator code c = 16q + k places the clock about c x 5.625 degrees after code 0, which is in phase with ck0. Cell j of the 16 steering cells carries its current on the Q side when t(j) is 1. With nq thermometer bits set from t0 up:

| Quadrant q | si | sq | nq |
|---|---|---|---|
| 0 | 0 | 0 | k |
| 1 | 1 | 0 | 16 - k |
| 2 | 1 | 1 | k |
| 3 | 0 | 1 | 16 - k |

so each side changes sign only while it carries no current. The edge interpolator runs at code c + 16 (mod 64), 250 ps after the data clock.

A sampler trim of magnitude m with sign 0 raises the sampler's threshold by about m x 0.6 to 0.9 mV depending on the corner, so the sampler gives fewer ones. Sign 1 lowers it by as much. Calibration relies on this polarity.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and `rx_lane.spice`, which joins them |
| `rtl/` | the logic, one SystemVerilog module a file, with `rx_digital` on top |
| `model/` | the GetWave library in C++, its `.ami` and `.ibs` files |
| `benches/` | the model and lane benches (`lane.py`), the logic bench (`logic.py` and `logic/`), the interpolator post-processing, the block decks in `decks/` and the crossed corners (`crossed.toml`) |
| `fukari/` | the deck runner, the channel and transmitter generators, the measurements, the model's parameter builder and its drivers |
| `tests/` | tests of the measurements, the channel, the transmitter, the model and the logic, the test inputs the project writes (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | the sign-off configurations, the locked limits copies and the pending list |
| `doc/` | design review (`design_review.rst`), device tables, a note for each block and for the loop, logic, model, lane and corners with its figures and the failures met, and plots |
