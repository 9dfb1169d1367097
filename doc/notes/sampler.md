# Sampler

The sampler is a StrongARM latch followed by a NAND SR latch. While `clk` is low, PMOS devices precharge the integrating nodes `sn` and `sp` and the output nodes `outn` and `outp` to vdd, and two equalizers short `sn` to `sp` and `outn` to `outp`. On the rising edge of `clk` the tail turns on and the input pair discharges `sn` and `sp` at rates set by `inp` and `inn`. The regenerative pair then pulls one of `outn` and `outp` to ground. When `inp` is above `inn` plus the threshold, `outn` falls and the SR latch sets `q`. `q` and `qb` therefore change only just after a rising edge and hold for the rest of the period.

The input pair is 6/0.15 per side, which keeps the input near 10 fF per side (an estimate from the gate area, not a measured figure). The tail is a switch of twice the pair width, so the pair sets the current. Each integrating node carries about 55 fF, mostly the drains of its 127 trim units, a small MOS padding and wiring. The sampler draws 0.23 to 0.26 mA at 1 GHz with the trim at code 0, within its 0.3 mA budget, and up to 0.35 mA at code +-127. Every device has its reason beside it in `spice/sampler.spice`.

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

`pbias` comes from a diode of 32 units fed by about 20 kohm of res_high_po to vss, 38 uA at tt, with 530 fF of MOS decap. The resistor makes the unit current follow the corner in the same direction as the pair's gm. At ss_cold the lower vdd, higher threshold and higher resistance take the unit current from 1.18 to 0.82 uA, which cancels most of the pair's lower gm there, so the average step stays between 0.6 and 0.9 mV at every corner at the bench's 1.35 V common mode.

The reference current is this large for the sake of settling. Enabling a unit moves its gate charge from vdd onto `pbias`, and only the reference current pulls `pbias` back down, because the diode turns off while `pbias` is high. With 38 uA, `pbias` is back within 0.1 mV of its final value 18 to 29 ns after all 127 units switch on at once (`trim_settle_ns`), well inside the 16 words (64 ns) that `rx_offset_cal` counts at each step. With the 9.7 uA of the first current trim it was still falling 48 ns later, 18 mV above where it started.

An enabled unit draws its current from the moment its node falls until the clock falls, so at code +-127 the trim adds 40 to 90 uA on average (one-off transients at each corner). Typical codes add a few uA.

We first extended the capacitive trim of the 5-bit design (a MOS capacitor switched on the integrating node per unit) to 7 bits. It fails at ss_cold, where the step falls from 0.70 mV at code 1 to 0.14 mV at code 127 and the reach stops at 43 mV. At ss_cold a 60 mV threshold needs a capacitance imbalance close to the node capacitance itself, and the loaded side then integrates so much more slowly that each further unit counts for less. A current trim has no such compression, and its units stand in for most of the padding that the capacitive trim needed.

Note that `rx_offset_cal` ends on an odd t, because it adds or subtracts every step from 64 to 1 once. The residual after calibration is therefore up to one step rather than half a step.

## Testbenches

The block decks drive `clk` from a 40 ps pulse behind 100 ohm through two inverters, feed the inputs through 300 ohm and 30 fF per side at a 1.35 V common mode, and load `q` and `qb` with a demux capture flop stand-in of about 5 fF. Every decision starts from the operating point at its trim and input.

| Deck | Figures | Method |
|---|---|---|
| sampler_aperture | aperture_ps, clk_to_q_ps (2 mV), clk_to_q_10mv_ps, supply_ua | bisection of a -20 to +20 mV step (20 ps edge) across the edge. clk to q is the slower of a rising and a falling decision. Supply current over two periods |
| sampler_hysteresis | hysteresis_mv, kickback_mv | code 0 threshold after a zero and after a one. Kickback is the largest differential error at the pins over the period of a 2 mV decision that follows a -50 mV one |
| sampler_trim | threshold_mv, threshold_max_mv, threshold_min_mv, trim_step_max_mv, trim_step_min_mv, trim_nonmonotonic, trim_range_mv | threshold after a zero at each of the 255 codes, bracketed to 0.08 mV (see below) |
| sampler_trim_table | trim_table_m127_mv to trim_table_p127_mv, trim_settle_ns | threshold after a zero at codes -127, -96, -64, -32, 0, 32, 64, 96 and 127, by 13 halvings of +-200 mV, for the model. Then every magnitude bit rises at once with the clock running, and trim_settle_ns is the time until `pbias` stays within 0.1 mV of its value 49 ns later. Under a CPU minute |
| sampler_regen | regen_tau_ps, regen_tau_upper_ps, clk_to_q_100uv_ps, capture_deadline_ps, late_input_mv | D0's sampler with its real demux, see below |
| offset | trim, residual_mv | rx_term, both CTLE stages and a sampler with the kit's mismatch, see below |

`sampler_trim` has to find 255 thresholds, and a run of ngspice costs about 0.3 CPU seconds here, so it cannot spend seven halvings on each. The threshold moves smoothly with the code, so the deck fits a straight line to the last eight thresholds, extrapolates it, and tries a window of 0.08 mV around the guess. A window that misses is walked outward with doubling steps and then halved. The first two codes are bisected from +-200 mV. Each threshold ends bracketed to 0.08 mV, as fine as the 0.078 mV of the 63-code deck before it, in about 570 runs. Runs take 5 ps steps and read the decision 600 ps after the edge. At code 127 this moves the threshold by 0.06 mV against 1 and 2 ps steps, a gain error of 0.06 %. The deck takes 3.0 to 3.5 CPU minutes a corner on this machine, where the 63-code deck of the 5-bit trim took 7.6 at tt.

`threshold_mv` is the centre between the code 0 thresholds after a zero and after a one, so it is the offset without the hysteresis.

`sampler_regen` clocks D0's sampler from ckd and its demux cell from ckdb, as in the lane, with `q` driving the demux and `qb` open. With ckd held high after the test edge, so that every decision finishes, it finds the balance point after a zero and the clock to q at 1, 0.1 and 0.01 mV above it. Each tenth of the input adds tau ln 10, and `regen_tau_ps` comes from the lower decade. To find the capture deadline, the deck keeps ckd's rising edge and moves its falling edge, together with ckdb's rising capture edge, until the capture flop just takes the 0.1 mV decision. Nothing before that edge changes, so the 0.1 mV decision keeps its clock to q, and the deadline of the usual 500 ps window follows. `late_input_mv` is the input whose clock to q reaches the deadline, 0.1 mV scaled down by e for every tau of slack. Inputs between the balance point and `late_input_mv` above it are captured late, that is at random. ckd and ckdb move together, as in the lane, where ckd falls and resets `outn` and `outp` at the capture edge.

`offset` is rx_term with `cal_en` set, both CTLE stages with the lane's wire loads and bias, the sampler under test with a demux input stand-in on `q`, and the other three samplers held in precharge as input load. The clock comes through 50 ohm with 80 ps edges and 40 fF of wire, and the pads sit behind 50 ohm at VTERM. Sign-off runs each mismatch sample as one ngspice run with its own seed, and the sample keeps its mismatch through every run in `.control`. The deck first runs the search of `rx_offset_cal`, in which t starts at 0 and moves by 64, 32, 16, 8, 4, 2 and 1, up when the sampler gives a one. In a simulation without noise one decision stands for the count, and it is the first decision after the operating point, so it carries no history. The deck then switches the line in with both pads still at VTERM, where no current flows and the CTLE sees what it saw in calibration. It halves a differential pad level delta 13 times over +-200 mV for the level where the first decision turns to a one. `residual_mv` is the differential at the sampler input at that level less the one at delta = 0, as an absolute value. It therefore holds the offsets of both CTLE stages and of the sampler, referred to the sampler input, with the trim that the search found.

## Results

Schematic figures. `sampler_trim` and `sampler_regen` were run with `signoff sim signoff/fukari.toml trim --corner C` and `signoff sim signoff/fukari.toml regen --corner C`. The other three decks have no sign-off bench, so they were run with ngspice on sign-off's start-up file and header lines for the corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | Target |
|---|---|---|---|---|---|
| aperture_ps | 38.2 | 45.5 | 49.1 | 24.5 | |
| clk_to_q_ps (2 mV) | 301 | 382 | 387 | 232 | at most 388, as before |
| clk_to_q_10mv_ps | 267 | 327 | 347 | 204 | |
| supply_ua (code 0) | 249 | 226 | 241 | 257 | about 300 |
| threshold_mv | -0.05 | -0.04 | -0.04 | -0.10 | well under 1 |
| threshold_max_mv | 106.1 | 76.9 | 111.0 | 101.9 | |
| threshold_min_mv | -105.7 | -76.7 | -111.0 | -100.9 | |
| trim_range_mv | 105.7 | 76.7 | 111.0 | 100.9 | at least 60 |
| trim_step_max_mv | 0.95 | 0.71 | 0.96 | 0.93 | at most 2 |
| trim_step_min_mv | 0.71 | 0.50 | 0.78 | 0.67 | |
| trim_nonmonotonic | 0 | 0 | 0 | 0 | 0 |
| hysteresis_mv | 0.70 | -0.35 | 0.12 | 1.46 | at most 5 |
| kickback_mv | 1.32 | 0.79 | 1.12 | 1.38 | at most 5 |
| regen_tau_ps | 17.2 | 79.8 | 22.1 | 12.0 | |
| regen_tau_upper_ps | 21.4 | 69.4 | 25.4 | 13.8 | |
| clk_to_q_100uv_ps | 274 | 474 | 346 | 200 | |
| capture_deadline_ps | 472 | 457 | 454 | 480 | |
| late_input_mv | 9.5e-7 | 0.124 | 7.3e-4 | 6.8e-12 | |
| trim_settle_ns | 22.4 | 27.4 | 29.4 | 18.4 | well under 64 |

The step figures come from thresholds bracketed to 0.08 mV, so each step is uncertain by that much. The average steps over the whole range are 0.83 mV (tt), 0.60 mV (ss_cold), 0.87 mV (ss_hot) and 0.80 mV (ff_cold).

| Code | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| -127 | -105.74 | -76.73 | -110.96 | -100.90 |
| -96 | -81.18 | -58.67 | -84.30 | -77.56 |
| -64 | -54.81 | -39.58 | -56.18 | -52.56 |
| -32 | -27.47 | -20.04 | -27.81 | -26.49 |
| 0 | 0.32 | -0.12 | 0.02 | 0.66 |
| 32 | 28.15 | 20.04 | 27.95 | 27.81 |
| 64 | 55.35 | 39.67 | 56.32 | 53.78 |
| 96 | 81.57 | 58.81 | 84.40 | 78.64 |
| 127 | 106.03 | 76.83 | 111.01 | 101.83 |

Thresholds in mV after a zero, from `sampler_trim_table`.

Clock to q at 2 mV stays within the 377 to 388 ps of the 5-bit design at the slow corners, so the demux capture keeps its margin. The regeneration time constant at ss_cold is 80 ps for the smallest inputs, against 93 ps for the 5-bit design in a one-off run of the same deck, and it is this slow regeneration that leaves inputs below 0.12 mV to be captured late at ss_cold. At the other corners the late band is far below any offset or noise.

The offset bench's 20 mismatch samples, the same seeds at every corner:

| Corner | Run | residual_mv | trim |
|---|---|---|---|
| tt | `signoff sim signoff/fukari.toml offset --corner tt -j 2` | 0.09 to 0.94 | -19 to +9 |
| ss_cold | `make offset-corners` | 0.01 to 0.72 | -31 to +17 |
| ff_cold | `make offset-corners` | 0.16 to 1.53 | -17 to +7 |

Every sample meets the 15 mV row at all three corners, and no search came near a rail. A sample costs about 27 CPU seconds. The worst, 1.53 mV in sample 18 at ff_cold, is calibration and line disagreeing. There the line-side residual at t = -10 is -0.51 mV, so the sampler should give ones, yet in calibration it gives zeros, and the search ends at -11 instead of -9. The two set-ups differ only in what holds the CTLE inputs at VTERM (the calibration switches, or the line switches and the pads). Which effect of that moves the threshold by about 0.5 mV in this sample has not been isolated.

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

**Timestep error at ff_cold.** At ff_cold a run that held a late decision across the third clock edge could stop with "Timestep too small" at that edge. The aperture bisection runs stop at 2.96 ns, before it.

## Open items

- Inputs within 0.12 mV of the balance point are captured late at ss_cold. The edge samplers see such inputs at every transition once the loop is locked, so the model must count those edge samples as random votes.
- `sampler_trim` and `sampler_trim_table` hold the input common mode at 1.35 V, while the CTLE puts it at 1.22 V at ss_cold and 1.51 V at ff_cold. The offset bench runs at the real common mode.
- Every deck starts its decisions from the operating point. With the clock running, the enabled units' drains kick `pbias` up by a few mV on average, so the trim is slightly weaker in the lane. In a one-off run at tt the threshold at code 127 is 100.6 mV after 40 clock periods against 106.1 mV after one (5 %), and the difference falls in proportion to the number of enabled units, so it is below 1 % for the codes that the offset bench finds.
- The logic counts from the first word after a trim change. If `pbias` settling ever matters there, a wait of a few words before counting would remove it.
