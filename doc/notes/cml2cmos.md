# cml2cmos

The cell turns the interpolator's CML clock into the complementary rail-to-rail clocks ck and ckb. A CML pre-amplifier (200 uA tail from `vbn`, 3 kohm res_high_po loads) takes the input. Each of its outputs is AC coupled into its own chain of three inverters, outn to ck and outp to ckb, so ck rises when inp - inn rises. The first inverter of each chain is biased at its trip point through a 20 kohm feed.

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

Schematic, `benches/decks/cml2cmos_tb.sp`, one run per corner. The input is a differential pulse behind 300 ohm per side with a 120 ps RC edge, 400 mVpp per side (nominal) and 200 mVpp per side (half) around 1.4 V, at 1 GHz. Each output drives a stand-in of the data clock load (two sampler clock pins, the clkdiv pin, eight demux pins and 25 fF of wire). `duty_error_ps` is the worst |high time - 500 ps| over ten periods after 70 ns, over both swings and both outputs. `settle_error_ps` is the same taken over the ten periods after 40 ns. Delay, skew and edges are at nominal swing, except skew, which is the larger of both swings.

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

## Problems met

- The first loop had no zero, and the filter, the bias feed and the integrator put three poles close together. It rang for over 60 ns at tt and oscillated at ss_cold. The fix was a 3 kohm zero resistor in series with the integrator cap, a smaller coupling cap (30 fF instead of 100 fF) so that the bias feed pole moved to 0.6 ns, and half the OTA tail current.
- With a 0.5/1 um first inverter, the ck chain at ss_cold missed whole cycles at half swing, because the first inverter could not slew the next stage from a 0.2 V overdrive. Doubling the pre-amplifier pair width and making the first inverter 1.5/3.5 um fixed it.
- The first driver (PMOS 9 um) gave rise times of 62 to 77 ps and a common duty error of 4 to 6 ps from uneven edges. A 14 um PMOS brings the edges within about 13 ps of each other and the error to the figures above.
- In the interpolator bench with the lane's full clock load (sampler clock pins of 12 um NMOS and 8 um PMOS and 40 fF of wire), the 14 um PMOS left the high time 4 to 9 ps long, and the duty error reached 8.7 ps at ss_cold, over the 8 ps limit (sign-off run of `interp`). The slower rising edge still read low in the averaging filter. A 20 um PMOS gives 5.3 ps at ss_cold, 2.9 ps at tt, 3.3 ps at ss_hot and 2.0 ps at ff_cold in the same bench.
- At the crossed corner of slow devices with low resistors and capacitors (ss, 1.71 V, -40 C), the duty loop rings at half input swing and `cml2cmos_tb` gives 73 ps of duty error against the 8 ps limit (`signoff sim benches/crossed.toml cml2cmos --corner ss_cold_rc_low`, schematic). The low resistors cut the pre-amplifier's swing to 0.44 V, the first inverter no longer switches fully, its 500 ps ramp raises the loop gain, and the loop rings with a 20 ns period. With the nominal swing in the interpolator bench the same corner gives 7.8 ps. Pre-amplifier loads of 3.9 kohm instead of 3 kohm meet the limit at all eight corners but raise the interpolator's duty error at ss_cold from 5.1 to 6.8 ps, so the netlist is unchanged. The likely cure is a pre-amplifier swing held by a replica, so that the loop gain no longer follows the resistors. This stays open in `signoff/pending` (see `doc/notes/corners.md`).
