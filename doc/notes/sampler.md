# Sampler

The sampler is a StrongARM latch followed by a NAND SR latch. While `clk` is low, the four internal nodes (`sn`, `sp`, `outn`, `outp`) are precharged to vdd and the SR latch holds the last decision. On the rising edge of `clk`, the tail turns on and the input pair discharges `sn` and `sp` at rates set by `inp` and `inn`. The regenerative pair then pulls one of `outn` and `outp` to ground. When `inp` is above `inn` plus the threshold, `outn` falls and `q` is set. `q` and `qb` therefore change only just after a rising edge and stay put for the rest of the period.

The NAND inputs from `outn` and `outp` drive the NMOS next to vss. In precharge, that device's channel sits at vss whatever the latch holds, so the load on the output nodes does not depend on the last decision. No deck measures hysteresis yet.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| inp, inn | in | CTLE output, common mode 1.2 V to 1.4 V |
| clk | in | rail-to-rail clock, evaluates on the rising edge |
| q, qb | out | decision, q = 1 when v(inp) - v(inn) is above the threshold |
| t5 | in | trim sign, static CMOS |
| t4..t0 | in | trim magnitude, t4 is the MSB, static CMOS |

## Trim

A trim value m with t5 = 0 raises the threshold (fewer ones), and t5 = 1 lowers it. The calibration logic relies on this polarity.

We trim with binary-weighted current legs on the integrating nodes `sp` (sign 0) and `sn` (sign 1). A leg for bit i is 2^i units in parallel. Each unit is a stack of four devices: the bit switch, the sign switch, a 0.42/1.0 current device and a second bit switch to the tail. The current device has its gate at `vcm`, the input common mode taken through two res_high_po resistors of about 20 kohm and held by a 0.8 pF MIM cap. The unit current then follows the input pair over corner and input common mode. We chose current legs over capacitive imbalance because the smallest MOS capacitor in the kit shifts the threshold by about 3 mV, which is above the 2 mV step.

## Results

Schematic figures, run with `scripts/sim.py` on the decks `sampler_aperture` and `sampler_trim`. The clock comes through two inverters, the inputs through 300 ohm with 30 fF per side, and q and qb each see a demux flop stand-in of about 5 fF.

| Figure | tt | ss_cold | ss_hot | ff_cold | Target |
|---|---|---|---|---|---|
| aperture_ps | 31.8 | no figure | no figure | no figure | |
| clk_to_q_ps (2 mV) | 297 | no figure | no figure | no figure | well under 500 with setup |
| supply_ua | 160 | no figure | no figure | no figure | about 300 |
| threshold_mv | 1.37 | search fails | search fails | | |
| threshold_max_mv | 83.0 | above 150 | above 150 | | at least 60 |
| threshold_min_mv | -55.9 | | | | at most -60 |
| trim_step_max_mv | 8.2 | | | | at most 2 |
| trim_nonmonotonic | 16 | | | | 0 |

At ss_cold, ss_hot and ff_cold the aperture deck stops because a 2 mV input does not flip `q`, so the threshold at code 0 is above 2 mV there. The trim deck stops at ss_cold (code 23) and ss_hot (code 30) because the threshold leaves the 150 mV search window. The trim deck was not run at ff_cold on this netlist. The trim does not meet the 2 mV step or the monotonic rule at tt either.

## Problems met

**Hysteresis from the SR latch.** With `outn` and `outp` on the top NMOS of the NAND gates, the threshold followed the previous decision by several mV in early design runs, which no project deck records. The floating node inside the NAND stack gave the two output nodes different loads. Moving the outputs to the bottom NMOS reduced it to about 1 mV in the same runs.

**Trim legs with their gates at vdd.** The first legs had their gates at vdd. A single unit moved the threshold by about 15 mV, and a longer unit added so much channel capacitance to `sp` that the trim changed polarity. Taking the unit gates to the input common mode gave a unit current of the right size.

**vcm pulled down in evaluation.** Without a capacitor, the unit gates dragged `vcm` from 1.3 V to about 0.75 V in every evaluation, and codes above 16 barely moved the threshold. The 0.8 pF MIM cap fixed it.

**Model bin at ff_cold.** The input pair as W=6 nf=2 (3 um fingers) stops the ff_cold operating point with a negative u0 in the kit's model bin. The pair is now a single 6 um finger.

**Slow precharge at ss_cold.** With the current devices always connected to the tail, their channels added about 150 fF to the tail. Precharge then failed to finish in 500 ps at ss_cold, and clk-to-q could not be measured. The second bit switch now disconnects a disabled leg from the tail.

## Open items

- The trim steps grow with code, up to 8 mV at tt, and 16 steps go backwards. The leg current also moves the shared tail, so the units do not add linearly.
- Clock-to-q is 297 ps at tt with 2 mV, which leaves too little margin at the slow corners. Most of the time goes into discharging the output nodes together before regeneration.
- The threshold at code 0 is above 2 mV at the slow and fast corners.
- `sampler_trim` takes about 2.5 minutes per corner.
