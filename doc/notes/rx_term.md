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

The width of the PMOS trades the pole at `inp` against the pad capacitance. Both sides of the switch count at the pad, because at 1 GHz the CTLE side is seen through the switch. At 30 um the pole stays above 5 GHz at ss_cold and the pad is close to 200 fF.

## Results

Schematic, `benches/decks/rx_term_tb.sp`. The input capacitance is Im(Y)/w at 1 GHz under a differential drive, so VTERM is a virtual ground and the decap does not appear in it. The CTLE gate is a 25 fF stand-in per side until `spice/ctle_stage.spice` exists. Isolation is given as a positive number of dB.

| Figure | tt | ss_cold | ff_cold | ss_hot |
|---|---|---|---|---|
| r_term_ohm | 50.05 | 55.53 | 42.21 | 58.56 |
| vterm_v | 1.252 | 1.189 | 1.313 | 1.190 |
| i_term_ua | 100.2 | 87.4 | 124.8 | 81.4 |
| c_in_ff (per side) | 193.6 | 193.0 | 184.5 | 202.5 |
| rl_1ghz_db (differential, 100 ohm) | 30.3 | 24.5 | 21.0 | 21.5 |
| f3db_ghz (pad to inp) | 10.7 | 5.76 | 13.1 | 9.12 |
| cal_isolation_db (1 GHz) | 72.4 | 73.4 | 76.3 | 52.3 |
| z_vterm_ohm (1 GHz, pads open) | 10.7 | 9.6 | 12.1 | 9.6 |

The pad capacitance is 193.6 fF at tt and reaches 202.5 fF at ss_hot, where the junction and MIM capacitances are high. The termination meets 50 ohm within 2 % at tt only. It follows the res_high_po corners, so it is 11 % high at ss_cold and 16 % low at ff_cold. Note that the lane must not add a separate 200 fF load at the receiver pads, because rx_term already contains it.

## Power-up settling

At power-up VTERM has to charge both 100 nF board coupling capacitors through the divider's source resistance of about 3.8 kohm, a time constant near 0.76 ms. `benches/decks/rx_term_settle.sp` ramps vdd with the capacitors discharged and the transmitter unpowered (its side held at 0 V through 50 ohm), which is the longest charge. It reports the last time VTERM is more than 5 mV from its final value.

| Corner | vterm_settle_ms |
|---|---|
| tt | 4.25 |
| ss_cold | 4.59 |
| ff_cold | 3.63 |
| ss_hot | 4.92 |

The sequencer must therefore wait at least 5 ms after the supply comes up before calibration and data. We use 6 ms, which leaves about 20 % for the tolerance of the board capacitors. We keep the divider at 0.1 mA rather than buying a faster start with static current. A class-AB unity-gain buffer on a smaller divider would fit in the same 0.1 mA quiescent budget, and its charge time would be set by its peak output current (about 0.25 ms at 1 mA). It is not built.

## Problems met

- **Microamps of leakage from the pads.** With the plain `diode_pw2nd_05v5` and `diode_pd2nw_05v5`, VTERM read 1.210 V instead of 1.252 V and the two legs measured 47.3 and 52.8 ohm, although the diodes themselves carried only picoamps. Their model series resistance (981e-12 ohm divided by the area) puts a near-short inside each diode, and that conductance next to a 50 ohm node left about 5 uA of solver error on each pad. The `_esd` variants of the same junctions drop the internal resistance for an external 1.1 ohm one, and with them both legs read 50.05 ohm.
- **Switch too slow at ss_cold.** A 24 um PMOS with its well on vdd gave a pad-to-inp bandwidth of 3.2 GHz at ss_cold. Tying the well to VTERM and widening to 30 um gave 5.76 GHz.
- **Multipliers that the kit ignores.** `m=4` on a res_high_po instance left one strip's resistance (200 ohm), so the strips are written out. `MF` on cap_mim_m3_1 is ignored too, and `m=` is used for the decap instead.
