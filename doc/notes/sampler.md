# Sampler

The sampler is a StrongARM latch followed by a NAND SR latch. While `clk` is low, PMOS devices precharge the integrating nodes `sn` and `sp` and the output nodes `outn` and `outp` to vdd, and two equalizers short `sn` to `sp` and `outn` to `outp`. On the rising edge of `clk` the tail turns on and the input pair discharges `sn` and `sp` at rates set by `inp` and `inn`. The regenerative pair then pulls one of `outn` and `outp` to ground. When `inp` is above `inn` plus the threshold, `outn` falls and the SR latch sets `q`. `q` and `qb` therefore change only just after a rising edge and hold for the rest of the period.

The input pair is 6/0.15 per side, which keeps the input near 10 fF per side (an estimate from the gate area, not a measured figure). The tail is a switch of twice the pair width, so the pair sets the current. Each integrating node carries about 50 fF, most of it a fixed MOS load that sets the trim step (see below). This costs about 0.2 mA at 1 GHz, within the 0.3 mA budget. Every device has its reason beside it in `spice/sampler.spice`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| inp, inn | in | CTLE output, common mode 1.2 V to 1.5 V, up to +-300 mV differential |
| clk | in | rail-to-rail clock, evaluates on the rising edge |
| q, qb | out | decision, q = 1 when v(inp) - v(inn) is above the threshold |
| t5 | in | trim sign, static CMOS |
| t4..t0 | in | trim magnitude, t4 is the MSB, static CMOS |

## Trim

A trim value m with t5 = 0 raises the threshold by about m times the step (fewer ones), and t5 = 1 lowers it. The calibration logic relies on this polarity.

We trim with a binary-weighted capacitive imbalance on the integrating nodes. Sign 0 loads `sn`, which slows the `inp` side, and sign 1 loads `sp`. Bit i is 2^i copies of one cell: a NOR gate that enables the cell from the bit and the sign, an inverter, and a 0.42/0.15 NMOS unit whose gate is the integrating node and whose source and drain are driven by the inverter. With the source and drain low the unit adds its channel capacitance (about 0.5 fF), and with them high it adds only its overlap. The driver is copied with every unit, so each unit sees the same drive and the bits stay in a 1:2:4:8:16 ratio. Because every code adds whole cells, the trim is monotonic by construction. The response is slightly compressive, so the steps are largest near code 0 and smallest at +-31 (1.65 mV and 1.34 mV at tt).

A single unit on the bare node moves the threshold by about 3.3 mV at tt. A fixed MOS load of 3.5/1 per side brings the largest step to 1.96 mV at ff_cold, where the step is largest, and 1.65 mV at tt. It is gate oxide like the units, so the ratio holds over process.

We chose this over an auxiliary pair with a static trim voltage because the capacitive trim draws no static current, puts nothing on the inputs, and is exactly symmetric at code 0 (every unit on both sides is off). An auxiliary pair would need its own trim DAC and a common-mode reference in each of the four samplers.

The step follows the input pair's gm/ID, which moves over corners. With 31 steps a side, a +-60 mV range needs an average step of 1.94 mV, so a trim whose steps stay at or below 2 mV must hold them within 3 % over code and corner. This trim spreads by about +-25 % (see Results), so at each corner it meets at most one of the two rules. We hold the 2 mV step at every corner and give up range, because the residual offset that the step leaves matters at every corner, while the range needed is set by the mismatch spread, which the offset bench has still to measure.

## Testbenches

Each deck drives `clk` from a 40 ps pulse behind 100 ohm through two inverters, feeds the inputs through 300 ohm and 30 fF per side at a 1.35 V common mode, and loads `q` and `qb` with a demux capture flop stand-in of about 5 fF. Decisions are read just before the next rising edge, because near the threshold the latch can take more than 300 ps to leave balance.

| Deck | Figures | Method |
|---|---|---|
| sampler_aperture | aperture_ps, clk_to_q_ps (2 mV), clk_to_q_10mv_ps, supply_ua | bisection of a -20 to +20 mV step (20 ps edge) across the edge. clk to q is the slower of a rising and a falling decision. Supply current over two periods. About 10 s |
| sampler_trim | threshold_mv, threshold_max_mv, threshold_min_mv, trim_step_max_mv, trim_step_min_mv, trim_nonmonotonic | bisection on a DC input for codes -31 to +31 in order, 7 steps over a 10 mV window around the last threshold, widened to +-150 mV when the result lands on the window edge. About 3 minutes |
| sampler_hysteresis | hysteresis_mv, kickback_mv | code 0 threshold after a zero and after a one. Kickback is the largest differential error at the pins over the period of a 2 mV decision that follows a -50 mV one. About 10 s |

Every threshold in `sampler_trim` is taken after a zero (the previous edge sees 50 mV below the search window). `threshold_mv` is the centre between the code 0 thresholds after a zero and after a one, so it is the offset without the hysteresis. The ends of the range carry half the hysteresis, which is why `threshold_max_mv` and `threshold_min_mv` differ slightly in size.

## Results

Schematic figures from `scripts/sim.py` on the decks above.

| Figure | tt | ss_cold | ss_hot | ff_cold | Target |
|---|---|---|---|---|---|
| aperture_ps | 36.8 | 44.4 | 46.8 | 23.7 | |
| clk_to_q_ps (2 mV) | 298 | 388 | 383 | 234 | about 200 at tt, 300 at ss |
| clk_to_q_10mv_ps | 264 | 326 | 342 | 207 | |
| supply_ua | 210 | 182 | 194 | 219 | about 300 |
| threshold_mv | -0.010 | 0.029 | -0.005 | 0.007 | well under 1 |
| threshold_max_mv | 46.6 | 26.7 | 37.2 | 56.5 | at least 60 |
| threshold_min_mv | -46.4 | -28.3 | -37.9 | -55.5 | at most -60 |
| trim_step_max_mv | 1.65 | 1.10 | 1.41 | 1.96 | at most 2 |
| trim_step_min_mv | 1.34 | 0.71 | 1.02 | 1.65 | |
| trim_nonmonotonic | 0 | 0 | 0 | 0 | 0 |
| hysteresis_mv | 0.78 | 0.12 | 0.33 | 1.56 | at most 5 |
| kickback_mv | 1.34 | 0.84 | 1.14 | 1.39 | at most 5 |

The offset at code 0, monotonicity, hysteresis, kickback and supply current meet their targets at every corner. Clock to q misses at every corner. The trim range misses at every corner. The trim rows and the threshold figures are from the 3.5/1 padding, the other rows from the 2.3/1 padding, which changed clock to q at ss_cold by less than 3 % (377 ps with 3.5/1).

## Problems met

**Threshold above 2 mV at code 0 at ss and ff (earlier version).** The current-leg trim was not symmetric at code 0, so a 2 mV input never flipped `q` at ss_cold, ss_hot and ff_cold, and clock to q could not be measured there. The capacitive trim leaves both sides identical at code 0.

**Trim steps up to 8 mV, 16 steps backward and -56 mV of range (earlier version).** The current legs shared the main clocked tail, so each enabled leg moved the tail and the other legs. Their gates sat at the input common mode through 20 kohm per side, which with four samplers loaded the CTLE by about 5 kohm per side. The capacitive trim touches neither the tail nor the inputs.

**Current legs with their gates at vdd (earlier version).** One unit moved the threshold by about 15 mV, and a longer unit added enough channel capacitance to `sp` to reverse the trim. This led to the common-mode gates above, which the capacitive trim replaced.

**Common-mode node pulled down in evaluation (earlier version).** The leg gates dragged the common-mode node from 1.3 V to about 0.75 V in every evaluation until a 0.8 pF MIM cap held it. That node no longer exists.

**Slow precharge at ss_cold (earlier version).** Legs that stayed on the tail added about 150 fF there, and precharge did not finish in 500 ps. The present tail carries only the pair.

**Hysteresis from the SR latch inputs.** With `outn` and `outp` on the upper NMOS of the NAND gates, the threshold followed the last decision by several mV. They now drive the NMOS next to vss. A residual of 0.1 to 1.6 mV remains, most likely because the node between the two NMOS is tied to `q` in one latch state and floats in the other. Inverters between the StrongARM and the SR latch removed it in a trial, but added about 40 ps at tt, so we did not use them.

**Steps over 2 mV at tt and ff_cold (second version).** With 2.3/1 padding the largest step was 2.04 mV at tt and 2.35 mV at ff_cold, with ranges of 57 mV and 66 mV. The padding is now 3.5/1, which brings every corner to 1.96 mV or less and the ranges down to 27 mV (ss_cold) to 56 mV (ff_cold).

**Model bin at ff_cold.** The input pair as W=6 nf=2 (3 um fingers) stops the ff_cold operating point with a negative u0 in the kit's model bin. The pair is a single 6 um finger, and every geometry in the cell has been run at ff_cold.

**Sign-dependent offset from the trim drivers.** The first capacitive trim drove the units from NAND gates. A disabled unit's drive node was held high by one PMOS on one side and two on the other, depending on `t5`, while the unit kicked that node in every evaluation. Code 0 then read +6 mV or -6 mV depending on the sign bit. A NOR enable followed by an inverter for each unit holds every disabled unit through one PMOS on both sides.

**Late decisions read as hysteresis.** Reading `q` 340 ps after the edge caught slow decisions near the threshold in their old state, which looked like several mV of hysteresis. The decks now read `q` just before the next edge.

**History level near the threshold.** The trim deck first set the history with a fixed -50 mV, which lies within 1 mV of the threshold near code -26. The history there was random and showed as a 2.4 mV step. The history level now sits 50 mV below the search window.

**Timestep error at ff_cold.** At ff_cold a run that held a late decision across the third clock edge could stop with "Timestep too small" at that edge. The aperture bisection runs now stop at 2.96 ns, before it.

## Open items

- Clock to q is 298 ps at tt and up to 388 ps at ss_cold with 2 mV. Most of it is the slow regeneration from the integrating node load and the second NAND stage that a falling `q` waits for. The demux capture at 500 ps still sees a settled `q`, with about 110 ps left for its setup at ss_cold.
- The trim meets the 2 mV step at every corner but the 60 mV range at none, for the reason given under Trim. A sixth magnitude bit or a step that tracks the pair's gm/ID would be needed for both.
