# rx_term

## Design

rx_term terminates each pad with 50 ohm of res_high_po to VTERM and passes the line to the CTLE stage-1 gates through a series switch. VTERM is about 1.25 V, the CTLE's input common mode, and comes from an 18 kohm res_high_po divider (0.1 mA) with 14.5 pF of MIM decap. Each pad also carries a pair of small secondary ESD diodes (to vdd and to vss) and an estimated 50 fF of bond pad and routing.

When `cal_en` is asserted the series switches open and a second pair of switches ties `inp` and `inn` to VTERM. The line is then cut off, and the CTLE and sampler offsets are trimmed with both gates at their normal common mode. A local inverter makes the complement of `cal_en`.

| Port | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| rxp, rxn | inout | pads, terminated to VTERM |
| inp, inn | output | to the CTLE stage-1 gates |
| vterm | output | termination common mode, about 1.25 V, also used during calibration |
| cal_en | input | static CMOS level. 0 passes the line, 1 cuts it off and holds inp and inn at VTERM |

Each 50 ohm leg is four 5.73 um strips in parallel. The poly head of one strip is about 58 ohm by itself, so a single strip cannot reach 50 ohm, and the length (2.25 um) was trimmed on the measured value rather than on the sheet resistance.

The series switch is a transmission gate, but the PMOS (30 um) does the work. With both terminals at 1.25 V the NMOS has only about 0.5 V of gate drive and is practically off at ss_cold, so it is kept at 1 um. The PMOS sits in its own n-well tied to VTERM rather than to vdd. Every terminal of the switch stays within a few tens of millivolts of VTERM in normal use, because the 50 ohm leg holds the pad there, so the well is never forward biased. Removing the body effect took the on-resistance of a 24 um device at ss_cold from about 810 to 480 ohm.

The switch drives the stage-1 gate of the 200 um input pair, which with its Miller capacitance, the switch's own junctions and the wire comes to about 300 fF per side. Against the switch's 190 ohm at tt and 370 ohm at ss_cold that puts a pole at 2.7 GHz at tt and 1.4 GHz at ss_cold. The pad sees the gate through the switch, so the pad capacitance is lower where the switch is slow. It is 395 fF at tt but 331 fF at ss_cold.

## Results

Schematic, `benches/decks/rx_term_tb.sp`, run as `signoff sim CONFIG rx_term --corner C -j 1` at each locked corner, where CONFIG holds the project's cells, the locked corners and this deck as bench `rx_term`. `scripts/make_ibs.py` builds the same configuration and gave the same c_in_ff and r_term_ohm. The deck loads rx_term with the lane's equaliser, both CTLE stages biased from `bias` at 50 uA with 20 fF between them and the four samplers (clocks held low) with 30 fF on the output, so the stage-1 gate carries its real Miller gain. The input capacitance is Im(Y)/w at 1 GHz under a differential drive, so VTERM is a virtual ground and the decap does not appear in it. Isolation is given as a positive number of dB.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| r_term_ohm | 50.05 | 55.53 | 58.56 | 42.21 |
| vterm_v | 1.252 | 1.189 | 1.190 | 1.313 |
| i_term_ua | 100.2 | 87.4 | 81.4 | 124.8 |
| c_in_ff (per side) | 395.0 | 331.2 | 390.8 | 393.4 |
| rl_1ghz_db (differential, 100 ohm) | 24.1 | 24.5 | 21.2 | 19.3 |
| f3db_ghz (pad to inp) | 2.56 | 1.36 | 2.23 | 3.04 |
| f3db_line_ghz (source to inp) | 2.26 | 1.27 | 1.98 | 2.66 |
| gate_loss_1ghz_db (pad to inp, against DC) | 0.38 | 1.67 | 0.66 | 0.14 |
| cal_isolation_db (1 GHz) | 86.3 | 88.1 | 66.3 | 89.8 |
| z_vterm_ohm (1 GHz, pads open) | 10.6 | 9.5 | 9.5 | 11.9 |

The termination meets 50 ohm within 2 % at tt only. It follows the res_high_po corners, so it is 11 % high at ss_cold and 16 % low at ff_cold. The return loss is lowest at ff_cold, where the low termination and the pad capacitance add up. Note that the lane must not add a separate 200 fF load at the receiver pads, because rx_term already contains it.

The pad capacitance is about twice the 200 fF that the plan budgets for the pad, ESD, switches and CTLE gate. More than half of it is the CTLE gate seen through the switch. The .ibs C_comp (typ 395.0 fF, min 331.2 fF, max 395.0 fF) and the model's pad transfer (c_in_ff and r_term_ohm) are taken from this deck. With the new figures the lane bench at ss_cold (`signoff sim signoff/fukari.toml lane --corner ss_cold -j 1`, working copy, schematic with the clocking cells extracted) gave margin_error_ui 0.0380 UI, ami_height_error_pct 2.50 and ami_width_error_pct 1.81, and a transistor eye 0.809 UI wide and 558 mV tall. The lane note's last ss_cold run, with the 25 fF stand-in, gave 0.0475 UI.

## Series switch

The switch stays. `benches/decks/rx_term_switch.sp` (bench `rx_term_switch` of `benches/crossed.toml`, outside CI) measures its cost directly with the same line and equaliser and a second copy of the line in which a 0 V source is placed across each switch. It was split off `rx_term_tb.sp`, which the model and lane benches run at every corner, because its copy and its noise analysis took about three quarters of that deck's CPU time (12 against 44 CPU s at ss_cold). The figures below were taken when both decks were one, and the split deck gives the same ones at ss_cold. That removes the on-resistance and keeps the switch's capacitance, so the bypassed figures are a bound on what the line would give with the gates wired to the pads.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| r_switch_ohm (operating point, both devices) | 194 | 374 | 222 | 163 |
| c_gate_ff (everything at inp, 1 GHz) | 299 | 310 | 307 | 289 |
| switch_pole_ghz | 2.74 | 1.37 | 2.34 | 3.38 |
| f3db_line_ghz with the switch | 2.26 | 1.27 | 1.98 | 2.66 |
| f3db_bypass_ghz (source to inp, bypassed) | 15.3 | 14.3 | 14.0 | 17.0 |
| c_in_ff with the switch | 395 | 331 | 391 | 393 |
| c_in_bypass_ff | 421 | 434 | 436 | 404 |
| rl_1ghz_db with the switch | 24.1 | 24.5 | 21.2 | 19.3 |
| rl_bypass_1ghz_db | 23.6 | 20.8 | 19.2 | 20.1 |
| front_noise_uv (rms at the sampler inputs) | 994 | 1100 | 1305 | 810 |
| switch_noise_pct (share of that noise power) | 22.5 | 29.4 | 24.1 | 22.5 |

The noise is integrated from 1 MHz to 20 GHz at the sampler inputs with the switches in place, and switch_noise_pct is the part that comes from the two series switches. Their thermal noise sits in series with the line, so it reaches the gate through the same pole as the signal.

Without the switch the source-to-gate bandwidth at ss_cold would rise from 1.27 GHz to about 14 GHz, and the 22 to 29 % of the noise power that the switches carry would go. The return loss would fall by 0.5 to 3.7 dB at every corner but ff_cold, and the pad capacitance would rise by 10 to 102 fF, because the whole gate then hangs on the pad. Calibration would also lose its line cut-off, and the trim would then need the transmitter to hold the line quiet. The pole costs 1.67 dB from pad to gate at 1 GHz at ss_cold and 0.38 dB at tt. That loss is covered by the CTLE, whose peaking rises by about 2 dB at the slow corners, and the lane's eye is measured with the switch in place. The switches' noise is 0.38 to 0.64 mV rms at the sampler inputs (ff_cold to ss_hot), small against the 80 mV eye height that the specification asks for. So the switch is kept at 30 um, and no circuit change follows from the real load.

A wider switch was tried in a working copy of the cell with the PMOS at 60 um (two fingers, the pad on the shared drain), in the same deck at tt and ss_cold. It halves the on-resistance (97 and 187 ohm) and moves the pole to 4.8 and 2.4 GHz, so the loss from pad to gate at 1 GHz drops from 1.67 to 0.53 dB at ss_cold. In exchange the pad grows to 483 fF at tt and 457 fF at ss_cold, and the return loss falls to 22.4 and 21.9 dB. The switches' noise share drops only to 15.5 and 23.0 %, because the rest of the front end now passes more bandwidth. The 1.1 dB at ss_cold is less than the CTLE's own spread over the corners, and the CTLE fit and the model were measured with the 30 um switch, so we did not take it.

## Power-up settling

At power-up VTERM has to charge both 100 nF board coupling capacitors through the divider's source resistance of about 3.8 kohm, a time constant near 0.76 ms. `benches/decks/rx_term_settle.sp` ramps vdd with the capacitors discharged and the transmitter unpowered (its side held at 0 V through 50 ohm), which is the longest charge. It reports the last time VTERM is more than 5 mV from its final value. The deck carries the same equaliser load as `rx_term_tb.sp`, and the settling time at tt is the same as with the 25 fF stand-in used before (4.2524 ms both), because the gates draw no current. Schematic, run as `signoff sim CONFIG rx_term_settle --corner C -j 1` with the configuration above.

| Corner | vterm_settle_ms |
|---|---|
| tt | 4.25 |
| ss_cold | 4.59 |
| ss_hot | 4.92 |
| ff_cold | 3.63 |

The sequencer must therefore wait at least 5 ms after the supply comes up before calibration and data. We use 6 ms, which leaves about 20 % for the tolerance of the board capacitors. We keep the divider at 0.1 mA rather than buying a faster start with static current. A class-AB unity-gain buffer on a smaller divider would fit in the same 0.1 mA quiescent budget, and its charge time would be set by its peak output current (about 0.25 ms at 1 mA). It is not built.

## Problems met

- **A 25 fF stand-in for the CTLE gate.** The deck first loaded `inp` and `inn` with 25 fF each, written before the CTLE existed. It gave a pad capacitance of 193.6 fF at tt and 193.0 fF at ss_cold, a return loss of 30.3 dB at tt and a pad-to-inp bandwidth of 5.76 GHz at ss_cold, and the .ibs carried C_comp 193.6 fF. The real 200 um pair with its Miller gain is about 300 fF, twelve times the stand-in. The deck now carries the lane's equaliser, and the figures above replace those.
- **Microamps of leakage from the pads.** With the plain `diode_pw2nd_05v5` and `diode_pd2nw_05v5`, VTERM read 1.210 V instead of 1.252 V and the two legs measured 47.3 and 52.8 ohm, although the diodes themselves carried only picoamps. Their model series resistance (981e-12 ohm divided by the area) puts a near-short inside each diode, and that conductance next to a 50 ohm node left about 5 uA of solver error on each pad. The `_esd` variants of the same junctions drop the internal resistance for an external 1.1 ohm one, and with them both legs read 50.05 ohm.
- **Switch too slow at ss_cold.** With the 25 fF stand-in, a 24 um PMOS with its well on vdd gave a pad-to-inp bandwidth of 3.2 GHz at ss_cold. Tying the well to VTERM and widening to 30 um gave 5.76 GHz. With the real gate load the same switch gives 1.36 GHz (see above).
- **Multipliers that the kit ignores.** `m=4` on a res_high_po instance left one strip's resistance (200 ohm), so the strips are written out. `MF` on cap_mim_m3_1 is ignored too, and `m=` is used for the decap instead.
