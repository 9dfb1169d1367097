# Crossed corners

The locked corners pair slow transistors with high resistors and capacitors and fast transistors with low ones, and put each at the supply end where headroom or speed is worst. The specification's ranges (1.8 V +-5 %, -40 to 105 C, the PDK's process and passive corners) also allow the crossings below. Every block's shortest testbench runs once at each of them, outside CI. `benches/crossed.toml` holds these corners, the same leaf cells as `signoff/fukari.toml` and the block decks as benches, and `make crossed` runs all of it. It lives outside `signoff/` because CI runs every configuration there.

| Corner | Devices | vdd (V) | Temperature (C) | res and cap | Why |
|---|---|---|---|---|---|
| ss_cold_high_vdd | ss | 1.89 | -40 | high | slow and cold at the other supply end |
| ff_hot_low_vdd | ff | 1.71 | 105 | low | fast and hot at low supply |
| ss_cold_rc_low | ss | 1.71 | -40 | low | res_high_po is lowest when cold, so every CML swing and RC edge is at its smallest, and slow devices at low supply have the least drive to resolve them |
| ff_cold_rc_high | ff | 1.89 | -40 | high | fast cold devices give the most gm, so with high resistors every CML stage has its largest gain and swing, and the latches are at their strongest |

## Results

Schematic. Each crossed figure comes from one run of `signoff sim benches/crossed.toml BENCH --corner CORNER`. The rx_term and sampler rows are from the decks as they were then, with a 25 fF stand-in for the CTLE behind rx_term and an ideal 1.35 V source in front of the sampler. With the lane's equaliser behind it, rx_term_tb gives a pad capacitance of 331.7 to 410.3 fF at the four crossed corners (rx_term note), and the sampler decks driven by both CTLE stages give clock-to-q figures about 40 to 50 ps lower (sampler note). The new sampler decks have not been run at the crossed corners. The locked-corner spread beside it comes from the same decks through `signoff sim` at the locked corners for interp, cml2cmos and the sampler, and from the block notes for the others. The sampler is the one with the 7-bit trim magnitude, and it also loads the CTLE decks. It contains no kit resistors or capacitors, so its figures at ss_cold_rc_low equal those at ss_cold, and at ff_cold_rc_high those at ff_cold.

| Block | Testbench | Figure | ss_cold_high_vdd | ff_hot_low_vdd | ss_cold_rc_low | ff_cold_rc_high | Locked corners | Judged against | Result |
|---|---|---|---|---|---|---|---|---|---|
| rx_term | rx_term_tb | r_term_ohm | 55.5 | 44.5 | 42.1 | 55.7 | 42.2 to 58.6 | follows res_high_po | pass |
| rx_term | rx_term_tb | c_in_ff | 195.8 | 190.8 | 190.9 | 186.5 | 184.5 to 202.5 | about 200 | pass |
| rx_term | rx_term_tb | cal_isolation_db | 73.7 | 44.8 | 73.4 | 76.3 | 52.3 to 76.3 | | pass |
| ctle_stage | ctle_ac | peaking_db | 15.15 | 9.78 | 10.74 | 14.66 | 10.77 to 14.80 | | pass |
| ctle_stage | ctle_ac | out_cm_v | 1.411 | 1.327 | 1.352 | 1.416 | 1.201 to 1.506 | sampler input 1.2 to 1.5 | pass |
| ctle_stage | ctle_ac | vds_tail_min_v | 0.461 | 0.507 | 0.353 | 0.554 | 0.35 to 0.55 | tail VDSAT about 0.2 | pass |
| ctle_stage | ctle_swing | 1 dB compression input (mVppd) | 249 | 442 | 363 | 256 | 260 (ss_cold) to 350 (tt) | | pass |
| clkin_buf | clkin_buf_tb | tau_ps | 266.9 | 175.0 | 162.9 | 271.0 | 165.2 to 280.5 | at least 150 | pass |
| clkin_buf | clkin_buf_tb | swing_mv | 519 | 513 | 502 | 521 | 528 to 549 | interpolator linear range, about 500 | pass |
| interp | interp | nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| interp | interp | inl_deg | 3.95 | 3.96 | 3.53 | 1.69 | 3.47 to 5.42 | at most 15 | pass |
| interp | interp | spacing_error_deg | 0.29 | 0.29 | 0.78 | 0.31 | 0.22 to 0.55 | at most 11 | pass |
| interp | interp | duty_error_ps | 4.19 | 4.69 | 7.81 | 2.73 | 1.93 to 5.09 | at most 8 | pass |
| cml2cmos | cml2cmos_tb | duty_error_ps | 0.40 | 3.45 | 72.95 | 1.02 | 0.14 to 2.24 | at most 8 | miss |
| cml2cmos | cml2cmos_tb | settle_error_ps | 1.48 | 3.53 | 97.86 | 2.50 | 0.17 to 15.26 | | |
| clkdiv | clkdiv_tb | start_state_failures | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| clkdiv | clkdiv_tb | ck250_delay_ps | 321 | 282 | 392 | 245 | 241 to 389 | | pass |
| demux | demux_tb | word_errors (of 40) | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| demux | demux_tb | setup_margin_ps | 250 | 260 | 240 | 260 | 240 to 260 | above sampler clk_to_q_ps less 250 | pass |
| sampler | sampler_aperture | clk_to_q_ps (2 mV) | 315.7 | 297.2 | 382.5 | 231.7 | 231.7 to 387.2 | | pass |
| sampler | sampler_aperture | aperture_ps | 41.4 | 37.3 | 45.5 | 24.5 | 24.5 to 49.1 | | pass |
| sampler | sampler_hysteresis | hysteresis_mv | 0.12 | 1.37 | -0.35 | 1.46 | -0.35 to 1.46 | at most 5 | pass |
| sampler | sampler_hysteresis | kickback_mv | 1.21 | 1.76 | 0.79 | 1.38 | 0.79 to 1.38 | at most 5 | pass |

Several figures leave the locked spread while still meeting what they are held to. ss_cold_rc_low is the tightest crossing for the clock path. There the clock receivers' time constant is the smallest of all eight corners (162.9 ps against the 150 ps floor), their swing is just above the interpolator's linear range, and the interpolator's duty error is 0.19 ps inside its row. At ff_hot_low_vdd the CTLE peaks 1 dB less than at ff_cold, and the calibration isolation falls to 44.8 dB because the switches leak when hot. The lane itself was not run at any crossed corner, so the effect of the weaker peaking on the eye is not known.

One run of every bench at the four crossed corners took 52 CPU minutes, most of it demux_tb (21 minutes) and interp (17 minutes). rx_term_settle was not run.

## cml2cmos at ss_cold_rc_low

With half the nominal input swing, the duty loop of cml2cmos does not settle at ss_cold_rc_low. The high time of ck swings with a period near 20 ns, and 80 ns after the clock starts it still moves between about 450 and 545 ps (duty_error_ps 72.95). The nominal swing settles within 3 ps.

The cause is the swing that reaches the first inverter. At half input the low resistors at -40 C leave the pre-amplifier with 0.44 V of swing, against 0.55 V at ss_cold, and the low MIM passes 72 % of it, so `ina` moves only 0.61 to 0.93 V around a trip point near 0.77 V. Both devices of the first inverter then conduct through the whole cycle, its output swings 0.25 to 1.17 V as a 500 ps ramp, and the second inverter switches somewhere on that ramp. A few millivolts of bias move the edge by tens of picoseconds, and with that gain the loop rings. At ss_cold the same loop is already poorly damped (settle_error_ps 15.3).

We tried the fixes below on the same deck at ss_cold_rc_low, each with only the cell changed.

| Change | duty_error_ps at ss_cold_rc_low | interp duty_error_ps at ss_cold |
|---|---|---|
| none | 72.95 | 5.09 |
| zero resistor 3 to 6 kohm | 174.94 | not run |
| duty amplifier tail halved | 34.28 | not run |
| coupling cap doubled, bias feed halved | 53.54 | not run |
| pre-amplifier loads 3 to 3.6 kohm | 6.27 | 6.53 |
| pre-amplifier loads 3 to 3.9 kohm | 1.97 | 6.83 |
| 3.9 kohm loads, duty amplifier tail 7.5 uA | 7.49 | 6.41 |
| pre-amplifier tail 260 uA, pair 10.4 um | 2.01 | 6.81 |

In these runs only more swing into the first inverter cured it, and each change that gave it also raised the interpolator's duty error at ss_cold. With 3.9 kohm loads the cml2cmos deck meets at all eight corners (at most 3.36 ps), and the interpolator's duty error at ss_cold_rc_low falls to 4.40 ps. At the locked corners it goes from 2.50 to 1.76 ps at tt, but from 1.93 to 2.20 at ff_cold, 3.36 to 3.71 at ss_hot and 5.09 to 6.83 at ss_cold. The interpolator deck of these runs stepped a code every 9 ns and measured within 8 ns of each step, so we expect a slower loop to leave more of each step's disturbance in that figure. A faster duty amplifier won back only part of it (6.41 ps) and made the loop ring again at ss_cold_rc_low. Because the fix makes three locked corners worse, it is not in the netlist, and the miss stands. A cure for both needs a loop gain that does not follow the swing, for example a pre-amplifier swing held by a replica instead of set by res_high_po.
