# Sampler

The sampler is a StrongARM latch followed by a NAND SR latch. While `clk` is low, PMOS devices precharge the integrating nodes `sn` and `sp` and the output nodes `outn` and `outp` to vdd, and two equalizers short `sn` to `sp` and `outn` to `outp`. On the rising edge of `clk` the tail turns on and the input pair discharges `sn` and `sp` at rates set by `inp` and `inn`. The regenerative pair then pulls one of `outn` and `outp` to ground. When `inp` is above `inn` plus the threshold, `outn` falls and the SR latch sets `q`. `q` and `qb` therefore change only just after a rising edge and hold for the rest of the period.

The input pair is 6/0.15 per side, which keeps the input near 10 fF per side (an estimate from the gate area, not a measured figure). The tail is a switch of twice the pair width, so the pair sets the current. Each integrating node carries about 55 fF, mostly the drains of its 127 trim units, a small MOS padding and wiring. The sampler draws 0.22 to 0.27 mA at 1 GHz with the trim at code 0, within its 0.3 mA budget, and up to 0.35 mA at code +-127. Every device has its reason beside it in `spice/sampler.spice`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| inp, inn | in | CTLE output, common mode 1.2 V to 1.5 V, up to +-300 mV differential |
| clk | in | rail-to-rail clock, evaluates on the rising edge |
| q, qb | out | decision, q = 1 when v(inp) - v(inn) is above the threshold |
| t7 | in | trim sign, static CMOS |
| t6..t0 | in | trim magnitude, t6 is the MSB, static CMOS |

## Trim

The trim is a signed value t from -127 to +127, sent as sign and magnitude with t7 = 1 when t < 0. A positive t raises the threshold, so the sampler gives fewer ones, and a negative t lowers it. The calibration logic relies on this polarity.

We trim with current. Each integrating node has a bank of 127 PMOS current sources, and bit i enables 2^i copies of one cell. An enabled unit has its gate at `pbias` and feeds about 1.2 uA (tt) into its node once the node falls below vdd in evaluation. Current into `sn` slows the `inp` side just as a negative input would, so sign 0 enables the `sn` bank and sign 1 the `sp` bank. The threshold moves by roughly the unit current over the pair's gm, and it grows almost linearly with the number of units (the step at code 127 is about 0.9 of the step at code 1).

The cell is a NAND of the bit and the sign select whose low rail is `pbias`, so an enabled unit's gate sits at `pbias` and a disabled one at vdd, and a 0.42/0.5 PMOS unit. The NAND is copied with every unit, so each unit sees the same drive and the bits stay in exact binary ratio. Because every code adds whole units, the trim is monotonic by construction. At code 0 every unit is off and both sides are identical. The cell is one subcircuit, `sampler_trim_cell`, instanced once per bit and side with `copies` set to 2^i.

`pbias` comes from a diode of 32 units fed by about 20 kohm of res_high_po to vss, 38 uA at tt, with 530 fF of MOS decap. The resistor makes the unit current follow the corner in the same direction as the pair's gm. At ss_cold the lower vdd, higher threshold and higher resistance take the unit current from 1.18 to 0.82 uA, which cancels most of the pair's lower gm there, so the average step stays between 0.56 and 0.89 mV at every corner at the CTLE's output common mode.

The reference current is this large for the sake of settling. Enabling a unit moves its gate charge from vdd onto `pbias`, and only the reference current pulls `pbias` back down, because the diode turns off while `pbias` is high. With 38 uA, `pbias` is back within 0.1 mV of its final value 18 to 29 ns after all 127 units switch on at once (`trim_settle_ns`), well inside the 16 words (64 ns) that `rx_offset_cal` counts at each step. With the 9.7 uA of the first current trim it was still falling 48 ns later, 18 mV above where it started.

An enabled unit draws its current from the moment its node falls until the clock falls, so at code +-127 the trim adds 40 to 90 uA on average (one-off transients at each corner). Typical codes add a few uA.

We first extended the capacitive trim of the 5-bit design (a MOS capacitor switched on the integrating node per unit) to 7 bits. It fails at ss_cold, where the step falls from 0.70 mV at code 1 to 0.14 mV at code 127 and the reach stops at 43 mV. At ss_cold a 60 mV threshold needs a capacitance imbalance close to the node capacitance itself, and the loaded side then integrates so much more slowly that each further unit counts for less. A current trim has no such compression, and its units stand in for most of the padding that the capacitive trim needed.

Note that `rx_offset_cal` ends on an odd t, because it adds or subtracts every step from 64 to 1 once. The residual after calibration is therefore up to one step rather than half a step.

## Testbenches

The block decks drive `clk` from a 40 ps pulse behind 100 ohm through two inverters. The inputs come from both CTLE stages, biased from `bias` as in the lane, with stage 1's gates at VTERM (0.695 vdd, the termination's divider), 20 fF between the stages and 30 fF on the sampler inputs. The differential sits on two sources in series with stage 2's outputs, so the sampler sees the stage's own output common mode and output impedance at every corner (1.35 V at tt, 1.22 V at ss_cold, 1.51 V at ff_cold), and a deck's level is the differential at the pins without kickback. The other three samplers load the inputs with their input pairs and tails in precharge. `q` carries a demux input stand-in of about 5 fF and `qb` is open, as in the lane. Every decision starts from the operating point at its trim and input.

The sources sit behind stage 2 rather than in front of stage 1, because with its 12.5 dB of peaking the cascade took 1.5 ns to settle within 0.1 mV after a 25 mV step at the pads (tt), where a step in series with the output settles with the output node alone. Even that leaves a tail. The 50 mV history decision that the decks used before left 90 uV at the test edge at tt, so the history decision now sits 10 mV from the level under test, which leaves 11 uV at tt and 23 uV at ss_cold 40 ps after the test edge (one-off runs with the clock held low). The tail is the same in every run of a deck, so it moves each threshold by that much and drops out of the steps, the regeneration time constant and the late input. In `sampler_hysteresis` it adds twice that to the hysteresis, since the history decisions there lie on both sides.

| Deck | Figures | Method |
|---|---|---|
| sampler_aperture | aperture_ps, clk_to_q_ps (2 mV), clk_to_q_10mv_ps, supply_ua | 11 halvings of the time of a -400 to +400 mV step (a 220 ps ramp centred on that time) across the edge, at 10 ps steps. clk to q is the slower of a rising and a falling decision, at 2 ps steps. Supply current over two periods |
| sampler_hysteresis | hysteresis_mv, kickback_mv | code 0 threshold after a zero and after a one. Kickback is the largest differential at stage 2's outputs over the period of a 2 mV decision that follows a -10 mV one |
| sampler_trim | threshold_mv, threshold_max_mv, threshold_min_mv, trim_step_max_mv, trim_step_min_mv, trim_nonmonotonic, trim_range_mv | threshold after a zero at each of the 255 codes, one run a code on the latch's linear output (see below) |
| sampler_trim_table | trim_table_m127_mv to trim_table_p127_mv | threshold after a zero at codes -127, -96, -64, -32, 0, 32, 64, 96 and 127, for the model, see below |
| sampler_regen | balance_mv, regen_tau_ps, clk_to_q_100uv_ps, capture_deadline_ps, late_input_mv | D0's sampler with its real demux, see below |
| offset | trim, residual_mv | rx_term, both CTLE stages and a sampler with the kit's mismatch, see below |

`sampler_trim` has to find 255 thresholds at every corner of every CI run, so most codes get a single run. A run does not wait for the decision. It reads `outp` - `outn` a fixed delay after their common mode falls through 0.75 vdd, when the latch has amplified the input a few hundred times and is still linear within about 0.25 V, and the threshold is the level less that output over the gain. A straight line through the last eight thresholds places each run within about 0.01 mV of its threshold, and within 0.14 mV at code 0, where the sign changes, well inside the linear range. Every 32nd code, and code 0 after a one, takes a second run on the other side of the threshold to measure the gain again as it drifts with the code. A run beyond the linear range walks outward in doubling steps until the threshold is bracketed, then halves. The first code is bisected on the sign from +-200 mV to 0.2 mV, and its last pair sets the delay for the corner, the latest of 50 to 150 ps at which the gain is at most 1000 (75 ps at ff_cold, 100 ps at tt, 125 ps at ss_hot and 150 ps at ss_cold). The deck takes 276 to 279 runs a corner.

At that delay the balance point lies within 0.05 mV of the finished decision's at codes +-127 and within 0.01 mV at code 0 (one-off runs at tt, ss_cold and ff_cold, against reads taken once the decision is in). The steps scatter about their trend by at most 0.05 mV (see Results), against steps of 0.5 to 0.9 mV and a row of 2 mV. The rows therefore need no finer resolution, and a coarser one would save nothing, since a single run gives the threshold. Runs take 7 ps steps. Against one-off bisections at tt with 2 ps steps and a reltol of 1e-5, at codes -127, -72 to -70, 0 and 127, the deck's thresholds lie 0.18 mV outward at code +-127 (0.17 %), 0.14 mV at code -71 and 0.001 mV at code 0, and its steps agree within 0.003 mV. With 5 ps steps the error at code +-127 is 0.085 mV for about 30 % more time. With 10 ps it is 0.39 mV outward, and at a reltol of 1e-4 it turned to 0.39 mV inward with steps scattered by up to 0.25 mV, so we stayed at 7 ps. Only the vectors that the search reads are saved, which takes about a third off every run.

The deck before this one bracketed every threshold to 0.08 mV by its decisions on `q`, read 550 ps after the edge, in 2.25 runs a code of 5 ps steps. Through `signoff sim signoff/fukari.toml trim --corner C` on the same working copy, schematic, with other runs sharing the machine, it took 407 CPU seconds at tt and 384 at ss_cold, and the present deck took 105 to 119 at tt and 110 at ss_cold. Started side by side at tt, the old deck took 392 CPU seconds and the present one 105, a ratio of 0.27. The old deck's largest step read 0.95 mV at tt and 0.71 mV at ss_cold, 0.06 to 0.07 mV above the present deck's, which is about its bracket, and its thresholds at ss_cold sat 0.18 mV higher on average (see Problems met).

`threshold_mv` is the centre between the code 0 thresholds after a zero and after a one, so it is the offset without the hysteresis.

`sampler_regen` clocks D0's sampler from ckd and its demux cell from ckdb, as in the lane, with `q` driving the demux and `qb` open. With ckd held high after the test edge, so that every decision finishes, it finds the balance point after a zero to 5 uV (`balance_mv`) and the clock to q at 1 and 0.1 mV above it. Each tenth of the input adds tau ln 10, and `regen_tau_ps` comes from this decade, in which the late inputs of the slow corners lie. To find the capture deadline, the deck keeps ckd's rising edge and moves its falling edge, together with ckdb's rising capture edge, until the capture flop just takes the 0.1 mV decision. Nothing before that edge changes, so the 0.1 mV decision keeps its clock to q, and the deadline of the usual 500 ps window follows. `late_input_mv` is the input whose clock to q reaches the deadline, 0.1 mV scaled down by e for every tau of slack. Inputs between the balance point and `late_input_mv` above it are captured late, that is at random. ckd and ckdb move together, as in the lane, where ckd falls and resets `outn` and `outp` at the capture edge. The deadline lies within 20 ps of 470 ps at every corner, so the search halves a window of +-48 ps around it five times, to 3 ps. The balance point moves with the time step (304.6, 305.2, 307.1 and 313.8 uV at 2, 5, 10 and 20 ps steps at tt, one-off runs), so every run of the deck takes the same 10 ps steps. Against 2 ps steps throughout, they give the clock to q at 0.1 mV 2.2 ps early and tau 1.5 % low.

The model and lane benches run `sampler_aperture`, `sampler_regen` and `sampler_trim_table` at every corner, so these decks are kept short. `sampler_trim_table` bisects each threshold in a window around a guess: code 0 within 1.5 mV of zero, code 32 at 0.55 to 0.95 mV a code, each further positive code within 2 mV of a line through the two codes before it, and each negative code within 1 mV of the positive one mirrored about code 0. Every threshold ends bracketed to 0.125 mV or finer, in 43 runs, where the deck before spent 13 halvings of +-200 mV on each code (117 runs). A search that ends on the edge of its window is repeated over +-200 mV. With the planted fault that swaps the trim's sign, code 32 needs this, and the deck takes 55 runs at tt. Runs take 10 ps steps, as in `sampler_trim`, which move the thresholds at code +-127 outward by 0.3 mV against 5 ps. The deck no longer measures `trim_settle_ns`, whose 60 ns run took a quarter of its time and feeds nothing of the model. Own runs of `fukari.spice.run` on sign-off's header, cells and start-up file (working copy, schematic, with other runs sharing the machine) took these CPU seconds, user and system time from `/usr/bin/time`:

| Deck | tt, before | tt, now | ss_cold, before | ss_cold, now |
|---|---|---|---|---|
| sampler_aperture | 46.3 | 11.0 | 31.2 | 8.5 |
| sampler_regen | 109.0 | 27.3 | 110.5 | 37.4 |
| sampler_trim_table | 96.0 | 14.1 | 87.0 | 16.5 |

The aperture moved from 38.24 to 38.14 ps at tt and from 45.52 to 45.63 ps at ss_cold, and clock to q at 2 mV by less than 0.1 ps. The trim table moved by at most 0.35 mV at tt and 0.22 mV at ss_cold. The regeneration figures changed more, because the deck before took its levels from rounded values (Problems met): at tt regen_tau_ps went from 17.2 to 20.7 ps and late_input_mv from 9.5e-7 to 6.1e-6, and at ss_cold from 79.8 to 71.6 ps and from 0.124 to 0.139 mV.

`offset` is rx_term with `cal_en` set, both CTLE stages with the lane's wire loads and bias, the sampler under test with a demux input stand-in on `q`, and the other three samplers held in precharge as input load. The clock comes through 50 ohm with 80 ps edges and 40 fF of wire, and the pads sit behind 50 ohm at VTERM. Sign-off runs each mismatch sample as one ngspice run with its own seed, and the sample keeps its mismatch through every run in `.control`. The deck first runs the search of `rx_offset_cal`, in which t starts at 0 and moves by 64, 32, 16, 8, 4, 2 and 1, up when the sampler gives a one. In a simulation without noise one decision stands for the count. It is the first decision after the operating point, in which the SR latch under test sits balanced (`q` and `qb` near 0.85 V at tt), so it carries no history. Each decision is read as the sign of `outp` - `outn` 150 ps after their common mode falls through 0.75 vdd, which is the sign that the finished decision takes, and the run ends there, about 0.34 ns after it starts.

The deck then switches the line in with both pads still at VTERM, where no current flows and the CTLE sees what it saw in calibration, and looks for the differential pad level delta at which the first decision turns to a one. It starts at delta = 0 and walks outward by 1, 2, 4 mV and so on. Each next run goes to the zero of the line through the last two, read at the latest delay at which both are linear. The first such pair at a delay of 100 ps or more fixes the delay, and the search ends when the zero there moves by less than 10 uV, after three to six runs where the 13 halvings of +-200 mV before it took 13. One-off bisections to 0.1 uV on the sign at 400 ps, once the decision is in, give residuals within 0.04 mV of the search's in samples 1, 11, 13 and 16 at tt. `residual_mv` is the differential at the sampler input at that delta less the one at delta = 0, as an absolute value. It therefore holds the offsets of both CTLE stages and of the sampler, referred to the sampler input, with the trim that the search found. The bias, both stages and the idle samplers' latches start every operating point from `.nodeset` values near their operating point at tt, ss_cold and ff_cold, the SR latch under test starts balanced and every run checks that it did, and the deck runs at a reltol of 1e-4 (see Problems met).

## Results

Schematic figures. Every deck was run on its own through `signoff sim` with the deck as its only bench (as `scripts/sim.py` runs it), at each corner, on the working copy with other runs sharing the machine. `trim_settle_ns` comes from the `sampler_trim_table` before the present one, on the 1.35 V stand-in.

| Figure | tt | ss_cold | ss_hot | ff_cold | Target |
|---|---|---|---|---|---|
| aperture_ps | 40.4 | 56.5 | 64.8 | 23.2 | |
| clk_to_q_ps (2 mV) | 260 | 330 | 357 | 196 | at most 388, as before |
| clk_to_q_10mv_ps | 226 | 284 | 319 | 164 | |
| supply_ua (code 0) | 249 | 223 | 236 | 267 | about 300 |
| threshold_mv | -0.05 | -0.03 | -0.04 | -0.09 | well under 1 |
| threshold_max_mv | 107.5 | 71.0 | 102.6 | 113.4 | |
| threshold_min_mv | -107.2 | -71.4 | -102.7 | -112.0 | |
| trim_range_mv | 107.2 | 71.0 | 102.6 | 112.0 | at least 60 |
| trim_step_max_mv | 0.89 | 0.60 | 0.85 | 0.96 | at most 2 |
| trim_step_min_mv | 0.76 | 0.51 | 0.72 | 0.76 | |
| trim_nonmonotonic | 0 | 0 | 0 | 0 | 0 |
| hysteresis_mv | 0.72 | -0.55 | -0.06 | 1.99 | at most 5 |
| kickback_mv | 0.63 | 0.41 | 0.72 | 0.49 | at most 5 |
| balance_mv | 0.301 | -0.358 | -0.075 | 0.960 | |
| regen_tau_ps | 20.7 | 68.6 | 27.0 | 14.4 | |
| clk_to_q_100uv_ps | 269 | 471 | 367 | 195 | |
| capture_deadline_ps | 471.5 | 453.5 | 453.5 | 480.5 | |
| late_input_mv | 5.6e-6 | 0.129 | 4.1e-3 | 2.4e-10 | |
| trim_settle_ns | 22.4 | 27.4 | 29.4 | 18.4 | well under 64 |

The `sampler_trim` rows come from runs in `build/d3/new/sampler_trim_C`. Its steps scatter about a cubic trend on each side of code 0 by at most 0.010 mV at tt, 0.023 mV at ss_cold, 0.027 mV at ss_hot and 0.011 mV at ff_cold. The average steps over the whole range are 0.85 mV (tt), 0.56 mV (ss_cold), 0.81 mV (ss_hot) and 0.89 mV (ff_cold), and at every corner the smallest step is the one from code -1 to 0, where the trim changes sides.

| Code | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| -127 | -107.55 | -71.27 | -102.75 | -113.18 |
| -96 | -82.60 | -54.66 | -78.20 | -86.59 |
| -64 | -55.75 | -36.93 | -52.27 | -58.32 |
| -32 | -27.96 | -18.77 | -26.03 | -29.10 |
| 0 | 0.33 | -0.23 | -0.05 | 0.98 |
| 32 | 28.68 | 18.62 | 26.00 | 31.13 |
| 64 | 56.34 | 36.90 | 52.24 | 60.10 |
| 96 | 82.94 | 54.63 | 78.29 | 88.12 |
| 127 | 107.77 | 71.24 | 102.71 | 114.46 |

Thresholds in mV after a zero, from `sampler_trim_table`, each bracketed to 0.125 mV or finer.

Clock to q at 2 mV is 330 and 357 ps at the slow corners, inside the 377 to 388 ps of the 5-bit design, so the demux capture keeps its margin. The regeneration time constant at ss_cold is 69 ps between 1 and 0.1 mV, and it is this slow regeneration that leaves inputs below 0.13 mV to be captured late at ss_cold. At the other corners the late band is far below any offset or noise.

### On the CTLE's output

Until the decks were moved onto the CTLE (see Testbenches) they drove a 1.35 V stand-in behind an ideal 300 ohm, loaded `qb` like `q`, and took a 20 mV aperture step in 20 ps. Here are the figures of both versions, each deck run on its own through `signoff sim` with the deck as its only bench (schematic, working copy, other runs sharing the machine):

| Figure | tt, before | tt, now | ss_cold, before | ss_cold, now |
|---|---|---|---|---|
| aperture_ps | 38.14 | 40.42 | 45.63 | 56.52 |
| clk_to_q_ps | 300.8 | 259.9 | 382.4 | 330.4 |
| clk_to_q_10mv_ps | 267.4 | 226.5 | 327.1 | 283.7 |
| supply_ua | 248.9 | 249.4 | 225.9 | 223.1 |
| hysteresis_mv | 0.70 | 0.72 | -0.35 | -0.55 |
| kickback_mv | 1.32 | 0.63 | 0.79 | 0.41 |
| balance_mv | 0.306 | 0.301 | -0.294 | -0.358 |
| regen_tau_ps | 20.72 | 20.73 | 71.62 | 68.56 |
| clk_to_q_100uv_ps | 270.5 | 268.5 | 477.0 | 471.2 |
| capture_deadline_ps | 471.5 | 471.5 | 453.5 | 453.5 |
| late_input_mv | 6.1e-6 | 5.6e-6 | 0.139 | 0.129 |
| threshold_mv | -0.058 | -0.054 | -0.051 | -0.035 |
| trim_range_mv | 105.78 | 107.20 | 76.69 | 71.03 |
| trim_step_max_mv | 0.876 | 0.890 | 0.649 | 0.602 |
| trim_step_min_mv | 0.756 | 0.760 | 0.535 | 0.514 |
| trim_nonmonotonic | 0 | 0 | 0 | 0 |
| trim_table_m127_mv | -105.96 | -107.55 | -76.86 | -71.27 |
| trim_table_m64_mv | -55.07 | -55.75 | -39.77 | -36.93 |
| trim_table_0_mv | 0.33 | 0.33 | -0.14 | -0.23 |
| trim_table_p64_mv | 55.54 | 56.34 | 39.80 | 36.90 |
| trim_table_p127_mv | 106.31 | 107.77 | 77.01 | 71.24 |

The aperture moves most, by 2.3 ps at tt and 10.9 ps at ss_cold. On the CTLE with the old step of 20 mV in 20 ps it reads 35.8 ps at tt and 51.3 ps at ss_cold, with 400 mV in 20 ps 38.0 and 53.1 ps, with 400 mV in 100 ps 41.5 and 58.0 ps, and with the deck's 400 mV in 220 ps 40.4 and 56.5 ps. So at ss_cold about half of the move comes from the lower common mode and the stage's output impedance, and the rest from the larger and slower step. The deck's step crosses zero at the pins at 3.4 mV/ps at ss_cold, where the data at the samplers in the lane cross at 3.3 mV/ps (median of 136 crossings, 2.7 to 3.6 mV/ps between the 10th and 90th percentiles, in the lane run at ss_cold of the lane note). At ss_hot the aperture is now 64.8 ps (49.0 before) and at ff_cold 23.2 ps (24.0).

Clock to q falls by 41 to 52 ps, at tt as well, where the common mode has not moved, because `qb` is now open as in the lane. `q` falls through the SR latch only once `qb` has risen, and `qb` no longer drives 5 fF. The trim reaches 71 mV at ss_cold against 77 mV at 1.35 V, still above its 60 mV row. The kickback halves, because stage 2's output node is far larger than the 30 fF of the stand-in.

The model takes aperture_ps, regen_tau_ps, late_input_mv and the trim table from these decks, so those parameters move as the table shows. The committed typical parameter set still holds an aperture of 38.14 ps, 6.0 % from the deck's 40.42 ps at tt, while the params_distance row allows 5 %, so that set must be generated again from these decks (model note).

The front end costs CPU time in every run. These are CPU seconds, user and system time from `/usr/bin/time`. At tt each pair ran one after the other beside a single lane run, and at ss_cold these are the runs of the tables above, with more runs sharing the machine. The model and lane benches run `sampler_aperture`, `sampler_regen` and `sampler_trim_table` at four corners each, and the trim bench and its fault run `sampler_trim` at four, so at the tt figures a CI run spends about 3.5 CPU minutes more on these decks.

| Deck | tt, before | tt, now | ss_cold, before | ss_cold, now |
|---|---|---|---|---|
| sampler_aperture | 11.8 | 14.6 | 15.1 | 16.9 |
| sampler_hysteresis | 33.3 | 37.5 | 41.3 | 50.5 |
| sampler_regen | 41.2 | 41.5 | 43.6 | 45.5 |
| sampler_trim | 79.4 | 95.2 | 127.5 | 145.0 |
| sampler_trim_table | 19.3 | 25.7 | 20.9 | 22.7 |

Stage 1 stays in, although the signal does not pass through it, because its output impedance at stage 2's gates sets part of the kickback (0.72 mV at tt with an ideal source there, 0.63 mV with stage 1). Leaving it out saved 16 % of `sampler_hysteresis` at tt. The termination is left out and stage 1's gates sit on a source at VTERM instead, which moved the aperture by 0.1 ps and saved about a fifth of `sampler_aperture`.

The offset bench's 20 mismatch samples, the same seeds at every corner, from the present deck on the working copy (schematic):

| Corner | Run | residual_mv | trim |
|---|---|---|---|
| tt | `signoff sim signoff/fukari.toml offset --corner tt -j 2 --out build/trim/new_offset_tt` | 0.11 to 0.95 | -19 to +9 |
| ss_cold | `signoff sim signoff/fukari.toml offset --corner ss_cold,ff_cold -j 2 --out build/trim/new_offset_corners` | 0.02 to 0.73 | -31 to +17 |
| ff_cold | the same run | 0.15 to 0.95 | -17 to +7 |

Every sample meets the 15 mV row at all three corners, and no search came near a rail. The 20 samples at tt took 272 CPU seconds (14 a sample) with other runs sharing the machine. Run side by side with ngspice alone, sample 1 took a fifth to a quarter of the CPU time of the deck before this one (18.0 against 87.9 seconds, and 10.4 against 45.4 at a quieter moment). That deck took 1,438 CPU seconds for the 20 samples at tt (`signoff sim signoff/fukari.toml offset --corner tt -j 2` in a copy of the working copy with that deck).

The deck before this one gave 0.09 to 0.94 mV at tt with the same trims except in sample 6 (3 against 5). Its operating point left the SR latch under test holding a zero in samples 6 and 16 at tt and in the seven calibration runs of sample 18 at ff_cold, so those decisions came after a zero (see Problems met). This is what ended the search of sample 18 at ff_cold at -11 with 1.53 mV left, where the balanced latch ends it at -9 with 0.44 mV. In the other samples at tt the two decks differ by up to 0.07 mV. In samples 11 and 13, where they differ most, bisections to 0.1 uV at a reltol of 1e-4 on the finished decision put the residual 0.02 and 0.04 mV below the present deck's and 0.09 mV below the old one's.

## Problems met

**Capacitive trim compressed at ss_cold (7-bit version).** In one-off bisection runs, extending the 5-bit capacitive trim to 127 units without its padding gave 0.70 mV steps near code 0 but 0.14 mV near code 127 at ss_cold, and a reach of only 43 mV. With the padding kept, the 127 units loaded the integrating nodes so much that precharge left them 0.5 V short of vdd, and code 0 read -14 mV after a zero. The trim is now a current trim, which stays within about 10 % of linear.

**m= dropped on nested instances.** In ngspice 45 an `m=` on an instance inside a subcircuit is ignored when the subcircuit's own instance has no `m=`, so every bit of the first 7-bit bank counted as one unit. The trim cell takes its count as the parameter `copies` and passes it to every device as `m`.

**Mismatch of a multiplied device.** The kit scales a device's mismatch by its `mult` parameter, not by `m`, so a bank of 64 units drew the mismatch of a single unit. Every device in the trim cell passes `copies` as `mult` as well.

**Negative hysteresis with padding.** With 21 fF of padding on each integrating node, `sn` and `sp` reached only 1.53 V after precharge at ss_cold, and after a zero `sp` started about 4.5 mV higher than `sn`, because `outp` also charges it through Mlp. The threshold after a zero then sat 2.4 mV below the one after a one. With 10 fF of padding the hysteresis is -0.35 mV and clock to q at the slow corners is still within 388 ps. Without padding it is 391 ps at ss_cold.

**Slow `pbias` after a trim change (first current trim).** With a 9.7 uA reference, switching on the whole bank lifted `pbias` from 0.74 V to 1.0 V at tt, and 48 ns later it was still falling, 18 mV above where it started, because only the 76 kohm reference resistor pulls it down. The calibration would have counted most of its decisions with too little trim current. The reference is now 38 uA with 530 fF of decap.

**Offset bench measured the last tested trim.** The first offset deck measured the residual with the trim bits of the search's last decision, one step away from the trim that the search found, and gave up to 2 mV at tt. It now applies the found trim before the residual.

**Capture deadline from a moved rising edge.** The first `sampler_regen` moved ckd's rising edge to find the capture deadline. This lengthened the precharge before it, which at the slow corners slows the decision, and the deadline at ss_hot came out 50 ps short. The deck now moves the falling edge and keeps everything before it.

**Threshold above 2 mV at code 0 at ss and ff (first version).** The current-leg trim was not symmetric at code 0, so a 2 mV input never flipped `q` at ss_cold, ss_hot and ff_cold. Its legs shared the main clocked tail, so each enabled leg moved the tail and the other legs, with steps up to 8 mV and 16 steps backward. Their gates sat at the input common mode through 20 kohm per side, which loaded the CTLE. The present current trim has its own units on the integrating nodes, with gates at a local bias, and touches neither the tail nor the inputs.

**Hysteresis from the SR latch inputs.** With `outn` and `outp` on the upper NMOS of the NAND gates, the threshold followed the last decision by several mV. They now drive the NMOS next to vss. A residual of up to 1.5 mV remains at ff_cold. Inverters between the StrongARM and the SR latch removed it in a trial, but added about 40 ps at tt, so we did not use them.

**Sign-dependent offset from the trim drivers (capacitive version).** Units driven from NAND gates held a disabled unit's drive node through one PMOS on one side and two on the other, and code 0 read +6 mV or -6 mV depending on the sign bit. In the present cell a disabled unit's gate is held by one PMOS on both sides.

**Late decisions read as hysteresis.** Reading `q` 340 ps after the edge caught slow decisions near the threshold in their old state. The decks now read `q` at least 600 ps after the edge.

**Model bin at ff_cold.** The input pair as W=6 nf=2 (3 um fingers) stops the ff_cold operating point with a negative u0 in the kit's model bin. The pair is a single 6 um finger, and every geometry in the cell has been run at ff_cold.

**Timestep error at ff_cold.** At ff_cold a run that held a late decision across the third clock edge could stop with "Timestep too small" at that edge. The aperture bisection runs stop 140 ps before that edge.

**Trim levels in 10 uV steps.** The control language hands a vector's value to another command with six significant digits, so a level written as 1.35 V plus half the input moved in 10 uV steps on each side, and the trim bench's thresholds fell on a grid of about 0.02 mV. The level sources now carry only the differential half, and the offset bench's pad sources only the halves of delta.

**Late decisions read as zeros at ss_cold.** The trim bench used to read `q` 550 ps after the test edge. At ss_cold a decision within about 0.15 mV above the balance point had not set `q` by then and counted as a zero, so every threshold read about 0.15 mV high (at code 0, -0.14 mV against a balance point at -0.29 mV). The bench now reads the latch's linear output, whose zero is the balance point.

**Trim runs started from an operating point.** To save the 50 mV zero before each test decision, we tried starting the run from an operating point, either in evaluation with the latch holding a zero or in precharge with the SR latch set to zero. `pbias` then missed the kicks of the first evaluation and precharge, and the threshold at code 127 moved by 1.5 mV or more. The bench keeps the zero decision.

**Gmin stepping in every offset run.** Every operating point of the offset bench, one a run, fell back to gmin stepping and took about 390 iterations, over a CPU second each time and about a third of the bench. Starting values (`.nodeset`) for the bias, both stages and the idle samplers' latches bring it to 29 to 42 iterations at tt, ss_cold and ff_cold. The stage values follow vdd, fitted to the operating points of those three corners. With fixed typical values for the stages alone, ff_cold still fell back to gmin stepping, which left the SR latch under test holding a zero in sample 18.

**Residual search crept with a moving delay.** The first secant search of the offset bench read each pair at the latest delay at which both runs were linear. As the runs closed in, that delay grew, and each delay has its zero a few tens of uV away from the next, so one sample crept toward the threshold in nine runs. The first pair linear at 100 ps or later now fixes the delay. Fixing it at 75 ps took fewer runs, but at 75 ps the zero lies up to 0.1 mV from the finished decision's at code 127 (tt and ss_cold).

**SR latch state left to the solver.** The offset bench's operating point left the SR latch under test balanced (`q` and `qb` near 0.85 V at tt) in 18 of the 20 samples and holding a zero in samples 6 and 16, depending on the solver's path. Those two samples then decided after a zero, and their residuals carried hysteresis (0.65 mV in sample 16 against 0.31 mV balanced, and a trim of 3 in sample 6 against 5). The latch now starts balanced from a `.nodeset`, and every run checks that `q` and `qb` are within 0.2 V of each other at its start.

**Operating point accurate to the tolerance only.** With ngspice's default reltol of 1e-3, the stages' operating point in the offset bench came out 0.5 mV apart on two solver paths, 0.11 mV of it in the differential at the sampler input, which the residual measures. At 1e-4 the paths agree to 0.1 uV, for about an eighth more iterations.

**Regeneration time constant from rounded levels.** `sampler_regen` wrote its levels as 1.35 V plus half the input, which the control language hands on with six significant digits, so the levels moved in 10 uV steps on each side. The balance point it found was where the rounding flipped, and the levels 10 uV and 100 uV above it were off by several uV. The clock to q at 10 uV came out the same for balance points 0.6 uV apart, and the lower decade gave 17.2 ps at tt where the clock to q on exact levels gives 21.7 ps. The level sources now carry only the differential half, as in the trim bench. With exact levels the two decades agree within 4 % (21.7 and 20.9 ps at tt with 2 ps steps), and the deck takes tau from the upper one, which needs the balance point only to a few uV.

**History step through the whole CTLE.** With the differential at the pads, a 25 mV step there still left 10 mV at the sampler inputs 500 ps later at tt, because the cascade's peaking rings (a one-off run with the clock held low). The decks put the differential behind stage 2 instead, and the history decision 10 mV from the level under test (Testbenches).

## Open items

- Inputs within 0.13 mV of the balance point are captured late at ss_cold. The edge samplers see such inputs at every transition once the loop is locked, so the model must count those edge samples as random votes.
- The aperture step matches the slope of the lane's data crossings at ss_cold only. The lane's crossings were not measured at the other corners, and the aperture moves by a few ps with the slope.
- The three other samplers load the inputs in precharge. In the lane they evaluate a quarter, a half and three quarters of a period away, and their kickback is not in the decks.
- Every deck starts its decisions from the operating point. With the clock running, the enabled units' drains kick `pbias` up by a few mV on average, so the trim is slightly weaker in the lane. In a one-off run at tt the threshold at code 127 is 100.6 mV after 40 clock periods against 106.1 mV after one (5 %), and the difference falls in proportion to the number of enabled units, so it is below 1 % for the codes that the offset bench finds.
- No deck measures `trim_settle_ns` any more. The figures above come from the `sampler_trim_table` before the present one, and a short deck of its own would keep the settling checked.
- The logic counts from the first word after a trim change. If `pbias` settling ever matters there, a wait of a few words before counting would remove it.
