# CTLE stage

Each `ctle_stage` is an NMOS differential pair with source degeneration. The two sources have their own 1.25 mA tails, and Rs in parallel with Cs sits between them, so the stage is degenerated at low frequency and the degeneration is shorted out above the zero. The drains carry res_high_po loads to vdd. Two stages run in cascade between rx_term and the four samplers, and each draws 2.5 mA.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| inp, inn | in | differential input (stage 1 from rx_term, stage 2 from stage 1) |
| outp, outn | out | differential output, outp follows inp |
| vbn | in | NMOS mirror gate from `bias` |

## Sizing

We start from the output common mode. The samplers want about 1.2 to 1.4 V, so the load drops about 0.45 V at 1.25 mA, which gives 353 ohm with the poly heads (a 5.73 um res_high_po strip, L 4.95).

The pair is biased at gm/ID 15 at L 0.15, where the device tables give 8.0 uA/um, VGS 0.74 V and ft 27 GHz at tt. That makes it 200 um wide, with gm about 19 mS and a gate capacitance of about 110 fF. We chose the weak end of the table for two reasons. The low VGS keeps the sources near 0.48 V at tt and 0.35 V at ss_cold, which is enough for the L 0.5 tails (VDSAT about 0.2 V). The gate load of stage 2, with stage 1's drain junctions and 20 fF of wire, also puts stage 1's output pole near 1.5 GHz, and this is what rolls the cascade off above Nyquist.

With gm RL near 6.6, a DC gain of 0 dB needs 1 + gm Rs/2 of about the same. In simulation 485 ohm (a 1.41 um strip, L 0.9) lands the DC gain near 0 dB, because the body effect and the loads on the output take part of the gain. Cs is 860 fF, split into two MIM plates connected in opposite directions so that both sources see the same plate. The zero then sits near 380 MHz. Each tail is 25 fingers of the 5 um bias diode, for 1.25 mA.

The stage peaks about 6 dB at 1 GHz, so the cascade gives about 12.5 dB against the channel's 14 dB loss. We lean low at tt because the resistors and MIM caps both move up at the slow corners, and the peaking rises there by about 2 dB.

## Results

Schematic, both stages in cascade behind rx_term with 20 fF of wire between the stages and 30 fF plus four samplers (clocks held low) on the output. Deck `ctle_ac`, measured from the stage 1 gates to the stage 2 outputs.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| dc_gain_db | -0.15 | 1.02 | 0.78 | 0.20 |
| gain_1ghz_db | 12.39 | 15.82 | 14.99 | 10.97 |
| peaking_db | 12.55 | 14.80 | 14.21 | 10.77 |
| peak_freq_ghz | 1.51 | 1.38 | 1.22 | 2.02 |
| out_cm_v (stage 2) | 1.353 | 1.217 | 1.201 | 1.506 |
| stage 1 output common mode (V) | 1.360 | 1.220 | 1.202 | 1.515 |
| supply_ma (both stages) | 5.03 | 5.03 | 4.88 | 5.14 |
| lowest tail VDS (V) | 0.48 | 0.35 | 0.42 | 0.55 |
| lowest pair VDS (V) | 0.78 | 0.85 | 0.77 | 0.78 |

The output common mode follows vdd and the load resistance, and it cannot stay inside 1.2 to 1.4 V over the whole corner range with a fixed tail current. It reaches 1.51 V at ff_cold, which the NMOS sampler input tolerates, while the slow corners sit at the low edge.

Deck `ctle_swing` drives a 1 GHz sine into rx_term and compares the peak-to-peak gain with the smallest step. At tt, stage 1 is 0.14 dB compressed at 283 mVppd and 0.93 dB at 735 mVppd at its gates. The cascade reaches 1 dB of compression at about 350 mVppd in (0.6 dB at 283 mVppd) and its output limits near 1.7 Vppd, which is 2 x 2.5 mA x 353 ohm. At ss_cold the cascade reaches 1 dB at about 260 mVppd in because of the higher gain. The compression is in stage 2, whose output is already larger than the samplers need.

The deck is a single transient of 17.5 ns at 20 ps steps. The source amplitude steps every 2.5 ns at a zero crossing of the sine, through the seven amplitudes, and each one is measured over the last cycle of its 2.5 ns after 1.5 ns of settling. It replaced seven runs of 6 ns at 2 ps steps, one for each amplitude, which took 206 CPU seconds at tt against 9.9 now. The gains of the two versions agree within 0.25 % at every amplitude, and the model's limiter fit moves from 898.6 mV and order 3.70 to 899.1 mV and 3.69 (own runs of `fukari.spice.run` on sign-off's header, cells and start-up file under `/usr/bin/time`, working copy, schematic, with other runs sharing the machine). At ss_cold the present deck gives 42.6 to 590 mVppd in and 273 to 1914 mVppd out, a limiter of 978 mV and order 3.81, in 10.9 CPU seconds.

## Headroom

Each tail holds its 1.25 mA only while its VDS stays above its VDSAT, about 0.13 V for the L 0.5 tails at ss_cold and 0.21 V at ss_hot (the kit model's figure). With no signal the lowest tail VDS is 0.35 V at ss_cold. A long run at the input moves the two sources apart, because at DC the low side's tail draws part of its current through Rs from the high side, so the low side's source falls toward its tail's knee, most of all in stage 1. At high frequency Cs holds the sources together, so a long run is the worst case and a fast pattern is not.

`ctle_swing` checks this after its sine. It drives the pads through 50 ohm from VTERM plus and minus half of a level that rises from 0 to 1.6 V in 200 ns, which is what a long run leaves at the pads behind the coupling caps, and stops where the first of the four tails comes within 50 mV of its VDSAT, interpolated between time points. We take that point as the knee. `largest_input_mvppd` is twice the pad differential there, so it is the peak-to-peak amplitude at the pads of a pattern of long runs. `knee_reached` is 0 when every tail stayed clear to the end of the ramp, and the figure is then the ramp's last level, so at tt and ff_cold the tails stay clear to at least that. `tail_vds_idle_mv` is the lowest tail VDS with no signal.

| Corner | tail_vds_idle_mv | largest_input_mvppd | knee_reached |
|---|---|---|---|
| tt | 483 | 1601 | 0 |
| ss_cold | 350 | 1068 | 1 |
| ss_hot | 416 | 969 | 1 |
| ff_cold | 559 | 1465 | 0 |

These are schematic runs of the deck at each corner through `signoff sim` with the deck as its only bench (as `scripts/sim.py` runs it), on the working copy. The largest input at the pads at which every tail stays clear of its knee at every corner is therefore 969 mVppd, set by ss_hot. At both slow corners stage 1's low-side tail reaches the knee first (VDS 0.26 V against a VDSAT of 0.21 V at ss_hot, 0.18 V against 0.13 V at ss_cold), and at ss_hot stage 2's low-side tail is 11 mV behind it. The specification's 0.8 Vppd launch loses about 8 % through the channel at DC, so a long run of it leaves about 0.73 Vppd at the pads, below this limit at every corner. The lane bench reports the tails' lowest VDS over its whole pattern (`tail_vds_min_mv`). At ss_cold its PRBS7 took the pads to +307 and -293 mV and the tails down to 241 mV in stage 1 and 281 mV in stage 2, so stage 1's low-side tail stayed about 58 mV above its knee (lane note).

The ramp is slow because the line switch on the low side is weak at that level. With a ramp ten times as fast, stage 1's gate lagged its pad by 55 mV at ss_cold. With 1 ns time steps and no interpolation the figure was 964 mVppd at ss_hot and 1066 mVppd at ss_cold. A dc sweep is no substitute either, since at ss_cold it landed on an operating point with VTERM near 0.8 V, which the transient does not reach. The headroom part adds about 1 CPU second to the deck at tt (13.1 before and 13.8 after, user and system time from `/usr/bin/time` in runs one after the other), and the sine's figures are unchanged.

## Notes

The first cut gave 20.8 dB of peaking at tt. Each of the two Cs plates had been sized for the whole Cs, so the zero sat near 110 MHz. Each plate is now half of Cs.

With a gm/ID 10 pair (48 um) the peak sat near 2.3 GHz, because the light gate load left the output pole near 3 GHz. Going to gm/ID 15 and 200 um brought it to 1.5 GHz and also freed headroom for the tails.

With 385 ohm loads the output common mode fell to 1.18 V at ss_cold. The loads were shortened to 353 ohm, which centres the output at 1.35 V at tt.

The ac deck holds the sampler clocks low, because a balanced StrongARM in evaluation has no defined operating point. The input capacitance in evaluation is a little higher than in precharge, and this is not covered by the deck.
