# Fukari

Fukari is a 2 Gb/s NRZ receiver lane in SKY130 at 1.8 V for accelerator-to-accelerator links over a board trace or a short cable. The line is terminated on chip, equalised by two CML CTLE stages and sampled at half rate by four StrongARM samplers, two for data and two for edges. Two current-mode phase interpolators place the data and edge clocks 90 degrees apart. A bang-bang CDR with Alexander phase detection closes the loop in SystemVerilog (`rtl/`), and an IBIS-AMI GetWave model (`model/`) carries the same loop bit by bit for channel simulation.

Every block of the data path is a hand-written SPICE subcircuit in `spice/`. The logic calibrates the samplers and locks the loop on the model, whose parameters come from the block decks at the same corner, and the transistor lane then carries PRBS7 from the bench transmitter through pads and a 30 cm FR-4 channel at the codes and trims that the logic found. The clock receivers, the interpolator and the CML-to-CMOS buffers are drawn (`layout/`), and every bench simulates their netlists as Magic extracts them. The logic goes through the stock OpenROAD flow on sky130hd (`flow/`) and routes with no violation and meets setup and hold at the slow and fast corners.

```
 rxp,rxn -- rx_term --- ctle_stage --- ctle_stage --+-- sampler D0 (ckd rise)  -- demux --+ data[7:0]
  (pad, ESD, 2x50 ohm   (peaking about 6 dB each)   +-- sampler D1 (ckd fall)  -- demux --+
   to VTERM, cal_en)                                +-- sampler E0 (cke rise)  -- demux --+ edge[7:0]
                                                    +-- sampler E1 (cke fall)  -- demux --+
 ck0,ck90,ck180,ck270 -- clkin_buf* --+-- interp* (code c)      -- cml2cmos* -- ckd, ckdb -- clkdiv -- ck250
                                      +-- interp* (code c + 16) -- cml2cmos* -- cke, ckeb
 iref -- bias -- vbn to every tail

 * drawn in layout/, simulated as extracted

 ck250, data[7:0], edge[7:0] -- rx_digital (rtl/) -- steering, trims, cal_en back to the lane; 16-bit words, lock, registers on clk_cfg
```

## The loop

The CDR is a bang-bang loop with Alexander phase detection, designed in normalised bang-bang units after Walker ("Designing Bang-Bang PLLs for Clock and Data Recovery in Serial Data Transmission Systems", in Phase-Locking in High-Performance Systems). It updates once a ck250 cycle, so one update is 8 UI. Every transition in the 8-bit data word gives an early or a late vote from the edge sample between its two bits, bits without a transition give none, and the word's vote is the majority. The data code is held as the interpolator's steering and moves by at most one code an update. A vote moves a two-bit fraction of quarter codes by Kp, the frequency register adds into a fine accumulator of 2-bit slices whose carry asks for a code step, and the frequency register itself changes once every four updates from the summed votes, so no recurrence of the loop carries more than a few bits a cycle (loop note). `doc/notes/loop.md` gives the arithmetic exactly, and the RTL and the model compute the same integers.

| Quantity | Value |
|---|---|
| update time | 4 ns (8 UI) |
| bang-bang step Kp | 0.5 code, 1/64 UI (register KP, 1/4 or 1/2 code) |
| integral step Ki | 2^-8 code per update per vote |
| stability factor psi = 2 Kp / Ki | 256 |
| latency L, sampled word to interpolator step | 5 updates (2 in the lane, 3 in the logic), 5.2 from the earliest sample of a word |
| integral clamp | 600 ppm |

A frequency offset of 300 ppm drifts the phase by 0.077 code an update, and 0.5 UIpp of sinusoidal jitter at 1 MHz needs at most 0.20 code an update, so one proportional step slews both. Lock means that the data are being sampled correctly, whatever the payload. A window of 256 updates must hold enough transitions, words voting each way, no run of equal votes longer than 16 updates (which would mean slew-rate limiting, and lies well above 2L+1), and few edge samples that differ from two equal data neighbours. Silence, noise from a dead line and a plain timer never set it.

## The model

The IBIS-AMI model is three files, `fukari.ibs`, `fukari.ami` and `libfukari_ami.so`, which `make model` writes into `build/model/`. The .ibs names the other two in its `[Algorithmic Model]` and gives C_comp from rx_term loaded by the lane's equaliser. The parameter sets of the four corners, made from the block decks by `scripts/make_model_params.py`, are built into the library, and the model parameter `corner` picks one (tt, ss_hot, ss_cold or ff_cold, tt by default). `parameter_file` can name a set of one's own instead. An unknown corner, an unreadable parameter file or a value outside its range makes AMI_Init return 0 with the reason in its message, and every GetWave call after that returns 0 with the same reason.

GetWave takes any whole number of bits a call, one bit included, and gives the same decisions and clock times as one long call. Each call returns the clock times it has ready, ended by -1 as the AMI standard asks. A clock time is a data sampling instant less half a UI, and a call returns at most one for each of its bits. A word needs about 5 ns of waveform, so the first calls return none and the last few times of a call come with the next ones. pyibis-ami 10.1.0 joins each call's whole clock buffer, so in a run of several calls its list holds a -1 and unused zeros after each call's times. Take each call's times up to its -1, or pass the whole waveform in one call. The model note gives the equations and the parameters.

## Results

The datasheet (`doc/datasheet.md`) gives every row of the specification and every row of the project at every corner, each tagged model, schematic or extracted, from the sign-off run that a clean-clone `.ci/run` made at the commit named at its top. `make datasheet` writes it from that run, together with the receiver's energy with its routed logic and the further figures of the same benches: the data code and trims that the logic found on the model, the Alexander votes and the ck250-to-word delay of the transistor lane, the CTLE tails' lowest VDS and the largest input, and the model's dither, latency and longest vote runs. The status of each row is the sign-off's, and `signoff/pending` holds what stays open.

"Extracted" figures are transistor simulations with clkin_buf, interp and cml2cmos as Magic extracts them from their layouts (capacitance only) and every other block as its schematic netlist with junction areas and estimated wire loads. "Model" figures come from the GetWave model with its parameters from the block decks at the same corner, which the `model` and `lane` benches each simulate for themselves. The codes and trims are the ones that `rx_digital` found on the model at that corner, and they drive the transistor lane through rx_pi_decode's steering. The logic's energy is OpenROAD's power report of the routed `rx_digital` at the typical Liberty corner with the switching activity of a gate-level run of the logic bench (flow note, Power).

A transient run shows no low error rate: ngspice's devices are silent in transient, and the PRBS figure is the count of bits simulated, not a rate. A rate from the model is an estimate under 0.01 UI rms random jitter, 2 mV rms sampler noise and offsets of +6 and -6 mV on the data samplers. The channel is the project's own RLGC model (`fukari/channel.py`, 14.0 dB at 1 GHz), and no compliance with a standard is claimed.

The jitter-transfer peaking misses its stretch row. The bang-bang loop peaks near 12 MHz, and the peaking grows as the small-signal SJ falls below the loop's own dither (model note). The offset bench's 20 mismatch samples run at tt in CI, and `make offset-corners` runs them at ss_cold and ff_cold (sampler note).

Plots: `doc/img/channel_loss.png` (channel loss), `doc/img/eye_tt.png`, `doc/img/eye_ss_hot.png` and `doc/img/eye_ss_cold.png` (transistor eyes at the sampler inputs from the `lane` bench of a sign-off run, extracted, `make plots-eye`, each naming its run), `doc/img/jtol_tt.png` (jitter tolerance from 0.1 to 20 MHz on the model with the committed typical parameters, same criterion as the 1 MHz row, `make plots-jtol`), `doc/img/training_tt.png` (data code against word clocks from +300 ppm, rx_digital on the model with the typical parameters, `scripts/plot_training.py`) and `doc/img/bathtub_tt.png` (the model's BER estimate against the data clock phase with the committed typical parameters, estimates below 1e-40 drawn at 1e-40, `scripts/plot_bathtub.py`).

## Drawn blocks

The clock receivers, the interpolator (one cell for both instances) and the CML-to-CMOS buffers are drawn, each by its own Magic script in `layout/` that places the PDK's device generators and paints the wiring. `make layout` writes their GDS into `build/gds/` in about 10 seconds, and no GDS is committed. `signoff/clocking.toml` checks them with the PDK's KLayout deck and Magic's full rules, extracts them with Magic (capacitance only) and compares them with their schematics in netgen. `signoff/fukari.toml` gives the same cells their layouts, so the lane, model and interpolator benches simulate the extracted netlists, and the schematics no longer carry estimated wire loads. The wires between blocks stay as capacitors in `spice/rx_lane.spice` and in the benches.

From the sign-off run of `signoff/clocking.toml` at commit 68e8bdb (extracted):

| Cell | Size (um) | Area (um2) | Extracted wiring (fF) | DRC errors | LVS |
|---|---|---|---|---|---|
| clkin_buf | 47.2 x 35.5 | 1,676 | 114.1 | 0 | match, 16 devices |
| interp | 63.8 x 54.3 | 3,466 | 316.8 | 0 | match, 100 devices |
| cml2cmos | 64.0 x 94.1 | 6,022 | 359.4 | 0 | match, 55 devices |

The interpolator's 16 unit cells sit in one row in the order t8 t6 t10 t4 t12 t2 t14 t0 t15 t1 t13 t3 t11 t5 t9 t7, so that for every code both the I and the Q cells have their centroid within half a pitch of the row's centre, with a shorted dummy column at each end. Its four pairs stand in one row on their sign switches, with equal wiring to the loads. The I and Q receivers mirror each other, and so do the ck and ckb chains of cml2cmos. Each block note gives its floorplan and the failures met while drawing. The drawn wiring made the first cut of cml2cmos ring at ss_cold, and its first stage is now twice as wide (cml2cmos note).

Schematic against extracted, each cell giving the sign-off run at commit 9f6afa9 (schematic, estimated wire loads) and then the one at commit 68e8bdb (extracted):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Interpolator INL (degrees) | 3.8, 3.7 | 5.4, 5.1 | 3.6, 3.2 | 3.5, 2.7 |
| Interpolator non-monotonic steps | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Edge to data clock spacing error (degrees) | 0.44, 0.34 | 0.55, 0.46 | 0.34, 0.91 | 0.22, 0.27 |
| Sampling clock duty-cycle error (ps) | 2.5, 2.8 | 3.4, 3.8 | 5.1, 4.7 | 1.9, 1.7 |
| PRBS7 bit errors (bits compared) | 0 (262), 0 (262) | 0 (260), 0 (258) | 0 (262), 0 (255) | 0 (262), 0 (262) |
| Eye width at the sampler inputs (UI) | 0.86, 0.86 | 0.80, 0.80 | 0.81, 0.81 | 0.90, 0.90 |
| Eye height at the sampler inputs (mV) | 470, 470 | 591, 590 | 557, 557 | 352, 352 |
| Receiver energy (pJ/bit) | 10.6, 10.7 | 9.8, 9.8 | 9.7, 9.5 | 11.4, 11.4 |

The layout fault (`tests/faults/interp_bit_via_missing.patch`) leaves out the via2 on each interpolator unit's steering bit, and LVS finds every t input open. Pictures of the three cells are `doc/img/layout_clkin_buf.png`, `layout_interp.png` and `layout_cml2cmos.png` (`scripts/plot_layout.py`, from the GDS of `make layout`).

## Using it

| Command | What it does |
|---|---|
| `make check` | the model library, the tests, synthesis of the logic, then `signoff run` on `signoff/fukari.toml` and `signoff/clocking.toml` at every corner |
| `make lane` | the `lane` bench at typical through `signoff sim` (`make lane CORNER=ss_cold` for another corner), printing its figures (about 25 CPU minutes at tt) |
| `make model` | the GetWave library with the four corner parameter sets built in, and its `.ibs` and `.ami`, in `build/model/` |
| `make rtl` | `rx_digital` through Yosys (`read_slang`) to generic cells, failing on any warning |
| `make logic` | the logic bench around the model with the typical parameters, and the reset test |
| `make timing` | the flow's synthesis of `rx_digital` timed without placement at both corners, with the setup slack of every recurrence (about a minute) |
| `make flow` | `rx_digital` through the stock OpenROAD flow on sky130hd into `build/flow`, then its routed timing at the slow and fast corners one at a time (about 25 minutes and 40 to 50 CPU minutes on 2 threads). The `flow` bench of sign-off adds the logic's power at the typical corner (flow note, Power) |
| `make logic-gates` | the routed netlist of `make flow` in Icarus: the reset test and one lock case |
| `make datasheet RUN=COMMIT` | `doc/datasheet.md` from the sign-off run in `build/signoff` made at that commit |
| `make plots-jtol`, `make plots-eye RUN=COMMIT` | the jitter tolerance curve, and the eyes at the slow corners of a sign-off run |
| `make interp` | the interpolator bench alone |
| `make offset-corners` | the 20 mismatch samples of the offset bench at ss_cold and ff_cold, outside CI |
| `make crossed` | every block deck at the crossed corners of `benches/crossed.toml`, outside CI |
| `make layout` | the GDS of the drawn blocks in `build/gds/`, each from its own Magic script in `layout/` |
| `make plots-layout` | the pictures of the drawn blocks in `doc/img/layout_*.png` from that GDS |
| `make tables` | the gm/ID, ft, intrinsic gain and inverter delay tables in `doc/device_tables.rst` (on the project's own corner header) |
| `python3 scripts/sim.py DECK CORNER` | one block deck through `signoff sim` |
| `.venv/bin/python scripts/make_model_params.py` | the four corner parameter sets of the model in `model/corners/` from the block decks at each corner, two corners at a time (53 CPU minutes and 28 minutes of wall time in an own run) |
| `.venv/bin/python scripts/make_ibs.py` | `model/fukari.ibs` from rx_term loaded by the equaliser at the four corners |

`make check` is the project's test command, and `.ci/run` calls it on a clean clone after installing what it needs. The last `.ci/run` on a clean clone, at commit 1fc99da with an empty HOME and `../shared` beside it, passed with `SIGNOFF PASS` on both configurations in 69.5 minutes of wall time on 8 cores and 330.8 CPU minutes (user plus system, `/usr/bin/time`), while a `signoff run --release` of both configurations shared the machine at a lower priority. The `fukari` configuration's benches took 49 minutes of it. The two configurations run one after the other, and sign-off runs the faults two at a time.

Whole CI stays over the 200 CPU minutes allowed, and over the 30 minutes aimed at. The store of block-deck results that the benches once shared is gone (design review D6): every bench simulates what it judges, and the decks were made cheaper instead. The table gives the CPU time (user plus system, `/usr/bin/time`) of one run of each bench, from own `signoff sim` runs at tt (ss_cold for the lane) on the working copies of e4ec619 and 6d02588, two to six at a time on the 8 cores, times the runs that CI makes: four corners, and the planted faults, which run the `trim` bench again at all four corners twice and the `logic` bench once.

| Bench | Runs in CI | CPU minutes a run | CPU minutes in CI |
|---|---|---|---|
| `model` (block decks 1.6, interpolator deck 9.7 to 11.3, the model's figures and lock cases 0.5) | 4 | 12.5 | 50 |
| `lane` (block decks, interpolator deck and the logic on the model as above, lane deck 12.2) | 4 | 23.4 | 94 |
| `interp`, in both configurations | 8 | 10.5 | 84 |
| `trim` | 12 | 1.6 | 19 |
| `offset`, 20 samples | 1 | 4.5 | 4.5 |
| `logic` (most of it the case `default_line_wait`, 6 ms of RTL in Icarus) | 2 | 6.4 | 13 |
| `flow`, 2 threads, with the gate-level run for the power | 1 | 39 | 39 |
| tests, synthesis, layout, DRC, LVS and extraction | 1 | about 5 | 5 |
| total | | | about 310, against 330.8 measured |

Four attempts at the budget are recorded:

1. The block decks went from 494 to 74 CPU seconds at tt, the interpolator deck to about half of its CPU time, the trim bench to about a quarter and an offset sample to about a fifth (block notes), and the flow from 104 to 51 CPU minutes on a core sized to the logic with stored pin access (flow note).
2. The interpolator deck again: device bypass, a looser Newton tolerance, a shorter dwell, and for the model a half-length table with the other half taken by sign symmetry. None was kept. They saved 10 to 23 % at tt and moved the phases by 0.9 to 1.8 ps, or cost time at ff_cold, and the symmetry holds only to 7.4 ps at ss_cold (interpolator note, Cuts tried and not taken).
3. The lane deck's clocks as B sources with a 20 ps step limit, 0.81 of the deck's CPU time with the margins within 0.002 UI of a run at finer steps (lane note, Clock sources), and the flow on 2 threads with cell padding, 46.8 CPU minutes against 54.4 on 8 threads (flow note).
4. The planted sampler fault is now caught by the `trim` bench, which measures the trim directly, instead of the `model` bench, which saves four runs of the interpolator deck (about 46 CPU minutes), and the series-switch study of rx_term runs outside CI (12 CPU s a run against 44). The sampler and rx_term decks took the real CTLE (design review D2, D3), which gave back about 5 CPU minutes. A duty loop for cml2cmos that would have let the interpolator deck shrink was drawn and not kept (cml2cmos note, Problems met).

200 CPU minutes is out of reach with the interpolator as it is: CI runs its deck 16 times at about 10 CPU minutes, about 170 CPU minutes on its own, and what sets the deck's length is the duty loop of cml2cmos, which trails every code step by several ns and rings at ss_cold (45 ns of start-up, 6 ns a code).

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the benches in `signoff/fukari.toml` and `signoff/clocking.toml` at the typical, slow and fast corners of the locked limits files and holds every figure to the specification. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The project also needs ngspice 45, the sky130A PDK under `PDK_ROOT`, g++, Icarus Verilog 13, Yosys with `read_slang`, Magic, Netgen, KLayout, and OpenROAD with the stock OpenROAD-flow-scripts under `FLOW_HOME`. cocotb and pyibis-ami come from PyPI through `requirements.txt`.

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
| `layout/` | the Magic script that draws each drawn block with the PDK's device generators |
| `rtl/` | the logic, one SystemVerilog module a file, with `rx_digital` on top |
| `model/` | the GetWave library in C++, its `.ami` and `.ibs` files, and the four corner parameter sets built into it (`corners/`, generated by `scripts/make_model_params.py`) |
| `benches/` | the model and lane benches (`lane.py`), the logic bench (`logic.py` and `logic/`), the interpolator post-processing, the block decks in `decks/` and the crossed corners (`crossed.toml`) |
| `fukari/` | the deck runner, the channel and transmitter generators, the measurements, the model's parameter builder and its drivers |
| `tests/` | tests of the measurements, the channel, the transmitter, the model and the logic, the test inputs the project writes (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | the sign-off configurations, the locked limits copies and the pending list |
| `doc/` | design review (`design_review.rst`), device tables, a note for each block and for the loop, logic, model, lane and corners with its figures and the failures met, and plots |
