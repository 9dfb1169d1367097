# cml2cmos

The cell turns the interpolator's CML clock into the complementary rail-to-rail clocks ck and ckb. A CML pre-amplifier (200 uA tail from `vbn`, 3 kohm res_high_po loads) takes the input. Each of its outputs is AC coupled into its own chain of three inverters, outn to ck and outp to ckb, so ck rises when inp - inn rises. The first inverter of each chain (3/7 um) is biased at its trip point through a 20 kohm feed. Each coupling cap is a 5.2 um square MIM of about 55 fF, which passes about 70 % of the swing against 16 fF of first-inverter gate and 6.4 fF of extracted wiring. With the feed it sets a time constant of about 1.6 ns, well inside the loop's 20 ns settling.

That bias comes from a duty-cycle loop, one for each output. The output is averaged by a res_high_po divider with a MIM cap (one unit to the clock, four to vdd, so a 50 % clock reads 0.6 vdd) and compared with 0.6 vdd from the same resistor unit by a small five-transistor OTA. The OTA integrates the error on 1 pF and moves the first inverter's bias until the average is exactly half of vdd. Because each output is held against vdd/2 on its own, the loops remove the error that both chains share, which a loop comparing ck with ckb could never see.

We size the drivers for the data clock load of about 70 fF. The edge clocks carry less, so their edges are faster, and the loop does not care.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| inp, inn | in | interpolator output, CML, 300 to 500 mVpp per side, common mode 1.3 to 1.55 V |
| ck | out | rail-to-rail clock, rises with inp - inn (D0 samples on its rising edge) |
| ckb | out | complement of ck (D1 samples on its rising edge) |
| vbn | in | bias block mirror gate, 10 uA per um of width at L 0.5 |

## Results

Schematic with the estimated wire loads of the first cut, before the layout, `benches/decks/cml2cmos_tb.sp`, one run per corner, with the earlier 1.5/3.5 um first stage and 3.8 um coupling caps. The extracted figures are under Layout. The input is a differential pulse behind 300 ohm per side with a 120 ps RC edge, 400 mVpp per side (nominal) and 200 mVpp per side (half) around 1.4 V, at 1 GHz. Each output drives a stand-in of the data clock load (two sampler clock pins, the clkdiv pin, eight demux pins and 25 fF of wire). `duty_error_ps` is the worst |high time - 500 ps| over ten periods after 70 ns, over both swings and both outputs. `settle_error_ps` is the same taken over the ten periods after 40 ns. Delay, skew and edges are at nominal swing, except skew, which is the larger of both swings.

| Figure | tt | ff_cold | ss_cold | ss_hot | Target |
|---|---|---|---|---|---|
| delay_ps | 228 | 169 | 338 | 279 | |
| duty_error_ps | 1.0 | 0.3 | 1.2 | 2.3 | at most 8 |
| settle_error_ps | 2.0 | 0.3 | 15.7 | 3.1 | |
| skew_ps | 1.0 | 0.3 | 0.9 | 2.1 | |
| rise_ps | 34.9 | 29.5 | 41.2 | 41.8 | about 40 to 60 |
| fall_ps | 40.2 | 32.1 | 41.7 | 51.3 | about 40 to 60 |
| supply_ma | 0.74 | 0.81 | 0.68 | 0.71 | about 1.5 |

These figures are with the 20 um output PMOS. With the earlier 14 um PMOS the same deck at ss_cold gave 4.5 ps, and 4.7 ps and 4.3 ps with the input common mode at 1.3 V and at 1.55 V.

The remaining duty error was positive at every corner with the 14 um PMOS. Most of it comes from the averaging itself, because the rising edge has a longer tail than the falling edge, so the average reads a little low and the loop stretches the high time. The rest is the OTA's systematic offset. Mismatch has not been simulated. The OTA input pair is W 12 L 1 to keep its offset near 2 mV, which is about 1.5 ps of duty error.

## Start-up

At the operating point the input is static, and the high-gain DC loop parks every inverter near its trip point. Once the clock runs, the coupling caps and the loop need time to settle. At tt, ff_cold and ss_hot the error is below 3 ps 40 ns after the clock starts. At ss_cold with half swing the loop is poorly damped and still swings by several ps at 40 ns (the 16.4 ps above), and a slow wobble of about 2 ps remains after 70 ns. A lane run that compares bits early in the transient must allow for this.

## Layout

`layout/cml2cmos.tcl` draws the cell with the PDK's Magic device generators and wires it by painting. The ck half lies at x < 0 and the ckb half is its mirror image. Each device on the right is the generator cell of its left partner flipped, and each wire is drawn once for both signs of x, so the two halves see the same parasitics. In the extraction every ck-side net carries the same capacitance as its ckb partner to within 0.01 fF.

The pre-amplifier stands on the centre line, with the tail at the bottom, the input pair above it and both 3 kohm loads in one two-stripe resistor cell at the top. The inverter chains run outward from the pair, with the NMOS row under the PMOS row. We line up the NMOS tops and the PMOS bottoms so that the drain lines (metal2) and gate lines (metal1) between the rows stay under 4 um. N3 is drawn as two 2.5 um fingers to keep the NMOS row low, and its interleaved gate contacts are closed round the outer side, as in P3. ck and ckb leave on metal2 at the same height at the two edges.

Each coupling cap stands between its input device and the first inverter. Its bottom plate is ina, so the plate is kept off the inverters' drains, off the input device (tail and inp) and 7 um from its partner across the centre line. It is turned a quarter so that the generator's bottom-plate via strip lies below the plate in plan, next to the first gate line, and the bottom plate drops from there onto that line. The first stage is drawn with the least metal we could give ina and xa:

- N1 and P1 have two fingers each, and metal1 covers only the via end of each diffusion strip. This takes about 0.8 fF of strip-to-strip coupling off xa. The bare li left in the strip adds some tens of ohms, which the extraction (capacitance only) does not see.
- P1 is mirrored against N1, so the near gate contact of both is on the inner finger and the near bars stop short of the drain line. N1's far bar closes along the gate line, and P1's is taken up by vias into a tab of the cap's bottom plate.
- The bias feed rises straight from its end stripe to the first gate line and crosses the ck track once.
- N2 and P2 have no far gate contact, which would only load xa.

Below the chains all seventeen 20 kohm units form one generator cell of nineteen stripes at a 0.83 um pitch, in this order: Rba, a dummy, Rfa1 to Rfa5, Rr1 to Rr5, Rfb5 to Rfb1, a dummy and Rbb. The reference divider is in the middle, so both filters have it as the same kind of neighbour, and series connections are metal1 jumpers across the stripe ends. The dummies are tied to vss at both ends and keep the bias feed away from the clock end of the filter. The duty integrators sit on either side of the array. The input pair M1 and M2 stand side by side in the same orientation, the mirror load is directly above them in one nwell, and the small tail is outboard. The MIM caps form a bank under everything else on one metal3 sheet. That sheet is the bottom plate of every cap returned to vss and is tied to vss by metal3 columns at both edges. The top plates come up on metal4 to their tracks, and the zero resistors stand just outside the bank.

Local interconnect carries the guard rings and four short bridges, which tie each input device's ring to the tail's ring and the loads' ring to the input devices'. Metal1 carries gate lines, the device strips and vertical stubs. Metal2 carries the horizontal tracks, the drain lines and the vdd rail along the top. Metal3 is the cap sheet and the vdd, vss and vbn columns, and metal4 the MIM top plates. Every device sits in its generator guard ring, and each NMOS ring is tied to vss and each PMOS n-tap ring to vdd, mostly with a contact where the source line crosses the ring.

| Port | Layer | Place (um, x = 0 on the centre line, y = 0 at the bottom) |
|---|---|---|
| vdd | metal2 | rail at y = 93.8, x from -26.5 to 26.5 |
| vss | metal2 | track at y = 67.0 above the resistor array |
| vbn | metal2 | track at y = 66.2 |
| inp, inn | metal1 | pads at x = -3.2 and 3.2, y = 75.7 |
| ck, ckb | metal2 | left and right edges (x = -32 and 32), y = 72.95 |

Device sizes are those of the schematic. The larger devices are split into fingers, which LVS merges.

| Device | W/L (um) | Fingers |
|---|---|---|
| XMtail | 20/0.5 | 4 of 5 um |
| XN1a, XN1b | 3/0.15 | 2 of 1.5 um |
| XP1a, XP1b | 7/0.15 | 2 of 3.5 um |
| XN3a, XN3b | 5/0.15 | 2 of 2.5 um |
| XP3a, XP3b | 20/0.15 | 4 of 5 um |
| XM1, XM2 (both halves) | 12/1 | 2 of 6 um |
| XM3, XM4 (both halves) | 10/1 | 2 of 5 um |
| all others | | 1 |

In the drc, lvs and pex checks of the sign-off run at commit 68e8bdb (extracted), the cell is 64.0 by 94.1 um, 6022 um2 (`cml2cmos.area_um2`). DRC finds no errors in KLayout or in Magic's full rules, and LVS matches 55 devices and 7 ports. The extraction holds 359 fF of wiring capacitance (`cml2cmos.wiring_fF`, capacitance only). Most of it lies between vss, vdd and the cap sheet. The signal nets carry the following.

| Net (either half) | Extracted wiring (fF) |
|---|---|
| ck, ckb | 10.2 |
| ina, inb | 9.3 |
| xa, xb | 2.9 |
| ya, yb | 7.5 |
| outn, outp | 7.7 |
| tail | 8.8 |
| fa, fb | 18.7 |
| ref | 24.7 |
| biasa, biasb | 19.1 |
| za, zb | 48.5 |

Of the 9.3 fF on ina, 2.9 fF go to outn and only add to the coupling cap. The other 6.4 fF load it, about half in the plate and half in the first stage's gate contacts, bars and gate line. The couplings that the chain's gain multiplies are small: ina to xa 0.39 fF, ina to ck 0.12 fF and ina to inb 0.08 fF.

The figures below are from `scripts/sim.py benches/decks/cml2cmos_tb.sp ss_cold,tt`, which runs the deck through `signoff sim` on the netlist Magic extracts from the layout (extracted, capacitance only, bias from its schematic). The interpolator and lane benches of the sign-off runs at commits 68e8bdb and 63fe612 ran on this extracted cell at every corner (interpolator and lane notes).

| Figure | Extracted, ss_cold | Extracted, tt | Target |
|---|---|---|---|
| delay_ps | 401 | 262 | |
| duty_error_ps | 7.5 | 1.0 | at most 8 |
| settle_error_ps | 35.9 | 5.7 | |
| skew_ps | 1.4 | -0.9 | |
| rise_ps | 46.7 | 39.4 | about 40 to 60 |
| fall_ps | 48.3 | 46.7 | about 40 to 60 |
| supply_ma | 0.72 | 0.85 | about 1.5 |

At ss_cold the duty error is inside the limit by only 0.5 ps, and the loop is still 36 ps off at 40 ns. In the same deck with fa saved, fa swings 85 mV peak to peak after 50 ns in the half-swing instance, against 71 mV on the schematic. The wiring on the first stage decides this margin. Dropping one group of extracted caps at a time on an earlier cut of this layout, fa's swing moved by about 30 mV per fF between ina and xa, 9 mV per fF from xa to ground, 4 mV per fF from ina to ground and under 0.3 mV per fF from ya to ground. Any change near the first stage should be checked against these.

### Problems met while drawing

Both DRC decks flagged metal1 spacing at the mirror gates of the integrators. The via from the diode drain line down to the gate bar of M3 and M4 has to sit 0.145 um under the drain column, so its metal1 runs along x. Its 0.26 um height still stood 0.015 um below the 0.23 um bar, which left notches next to the generator's gate contacts. The bar is now as tall as the via.

The first cut gave 315 ps of delay at tt in the extracted run. Its coupling cap lay over the first inverters and coupled ina to xa by 0.96 fF, and with Rba next to Rfa1 ina coupled to ck by 0.59 fF. Dropping the extracted capacitance of one net pair at a time showed 61 ps of the delay on xa and ya and 33 ps on ina. Lining the rows up at their inner edges, moving the caps off the inverters and putting a dummy stripe between each bias feed and its filter brought the delay to 307 ps.

With that cut and the earlier 1.5/3.5 um first stage and 3.8 um coupling caps, the duty loop fell into a limit cycle of about 24 ns at ss_cold. In `cml2cmos_tb` at ss_cold (extracted, half-swing instance) fa swung 585 mV peak to peak after 50 ns against 74 mV on the schematic, and one measure failed. The interpolator bench at ss_cold with all three clocking blocks extracted gave 31 non-monotonic steps, 32.6 degrees of INL and 176 ps of duty error. Dropping the extracted wiring caps group by group found the cause. Without the caps on xa and ya fa swung 116 mV, and without those on ina 156 mV, while the loop's own nodes (fa, ref, bias, za) and ck made no difference. That wiring makes the chain too slow from half swing at ss_cold, so the duty follows the bias too steeply and the loop rings. Scaling the devices in that extracted netlist gave 123 mV with a 1.5 times first stage and a 5.2 um coupling cap, and 81 mV with twice the first stage and the same cap. The schematic now has the doubled first stage and 5.2 um caps, and the layout was redrawn around them as above. The larger plate and the fingers bring wiring of their own, so the redrawn cell lands at 85 mV rather than 81 mV.

## Problems met

- The first loop had no zero, and the filter, the bias feed and the integrator put three poles close together. It rang for over 60 ns at tt and oscillated at ss_cold. The fix was a 3 kohm zero resistor in series with the integrator cap, a smaller coupling cap (30 fF instead of 100 fF, now 55 fF, see Layout) to keep the bias feed pole well below the loop's (0.6 ns then, about 1.6 ns now), and half the OTA tail current.
- With a 0.5/1 um first inverter, the ck chain at ss_cold missed whole cycles at half swing, because the first inverter could not slew the next stage from a 0.2 V overdrive. Doubling the pre-amplifier pair width and making the first inverter 1.5/3.5 um fixed it. The extracted layout later needed twice that width (see Layout).
- The first driver (PMOS 9 um) gave rise times of 62 to 77 ps and a common duty error of 4 to 6 ps from uneven edges. A 14 um PMOS brings the edges within about 13 ps of each other and the error to the figures above.
- In the interpolator bench with the lane's full clock load (sampler clock pins of 12 um NMOS and 8 um PMOS and 40 fF of wire), the 14 um PMOS left the high time 4 to 9 ps long, and the duty error reached 8.7 ps at ss_cold, over the 8 ps limit (sign-off run of `interp`). The slower rising edge still read low in the averaging filter. A 20 um PMOS gives 5.3 ps at ss_cold, 2.9 ps at tt, 3.3 ps at ss_hot and 2.0 ps at ff_cold in the same bench.
- At the crossed corner of slow devices with low resistors and capacitors (ss, 1.71 V, -40 C), the duty loop rings at half input swing and `cml2cmos_tb` gave 73 ps of duty error against the 8 ps limit (`signoff sim benches/crossed.toml cml2cmos --corner ss_cold_rc_low`, schematic of the first cut). The low resistors cut the pre-amplifier's swing to 0.44 V, the first inverter no longer switches fully, its 500 ps ramp raises the loop gain, and the loop rings with a 20 ns period. With the nominal swing in the interpolator bench the same corner gives 7.8 ps. Three attempts are recorded against it.

| Attempt | Run | Duty error at ss_cold_rc_low |
|---|---|---|
| pre-amplifier loads of 3.9 kohm instead of 3 kohm | schematic, first cut | met at all eight corners, but the interpolator's duty error at ss_cold rose from 5.1 to 6.8 ps, so it was not kept |
| first stage of twice the width and 55 fF coupling caps (built) | `signoff sim benches/crossed.toml cml2cmos --corner ss_cold_rc_low`, extracted | 73.4 ps |
| as built, with the integrator tails at L 1 (half the current) | the same, extracted, in a copy | 44.8 ps, and 0.42 ps at ss_cold_high_vdd |

The tail change was not kept, since it halves the loop bandwidth and still misses.

A fourth cut moved the correction away from the small swing. Each chain became four stages: the first inverter (3/7 um) held at its own trip point by a 100 kohm res_xhigh_po from its output to its input, a 0.5/1.2 um stage that squares its output, a 1/4.5 um correction stage whose trip point is set by the control voltage through series helper stacks (NMOS 2 + 2 um, PMOS 6 + 6 um), and the same 5/20 um driver. The loop kept its 1:4 averaging divider, now with a 7 um MIM cap (pole near 60 MHz), and its OTA (10 uA tail) integrated on a 7 um MIM cap, with no zero. A broken-loop deck measured the chain gain by forcing the control voltage 20 mV either side of its locked value and put it into an .ac run of the OTA and filter as a controlled source.

| Figure (schematic unless said) | Result |
|---|---|
| chain gain over the eight corners, both swings | 0.075 to 0.43 V/V, no longer rising as the swing falls |
| least phase margin, eight corners and both swings | 50.3 degrees (ss_hot, half swing) at 20.6 MHz |
| duty error, testbench driven by clkin_buf and the interpolator, lane clock load | 3.5 to 6.4 ps, but 8.22 ps at ff_hot_low_vdd, where the fall is 22 ps slower than the rise |
| duty error, extracted, ss_cold_rc_low | 231.5 ps |

The layout of that cut was drawn clean (DRC and LVS, 6022 um2, 280 fF of wiring), but the extracted cell failed at ss_cold_rc_low and the cause was not found. The likeliest one is the wiring on the small second stage, which slows the edge into the correction stage until the control runs out of range, as the first stage's wiring did in the first cut. The cut was not kept, and the cell and the interpolator deck stay as described above. Two things are left to try: a larger second stage, sized against its extracted wiring, and duty sensing where both edges are alike (at the driver's input, or with a replica of the driver), which the ff_hot_low_vdd miss asks for. This stays open in `signoff/pending` (see `doc/notes/corners.md`).
