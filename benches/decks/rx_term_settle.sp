* rx_term: VTERM settling at power-up with discharged board coupling caps
.option rshunt=1e12

* equaliser as in the lane, clocks held low
.subckt lane_front vdd vss inp inn
Iref vdd iref 50u
Xbias vdd vss iref vbn bias
X1 vdd vss inp inn midp midn vbn ctle_stage
Cwmp midp vss 20f
Cwmn midn vss 20f
X2 vdd vss midp midn outp outn vbn ctle_stage
Cwop outp vss 30f
Cwon outn vss 30f
Xd0 vdd vss outp outn vss d0 d0b vss vss vss vss vss vss vss vss sampler
Xd1 vdd vss outp outn vss d1 d1b vss vss vss vss vss vss vss vss sampler
Xe0 vdd vss outp outn vss e0 e0b vss vss vss vss vss vss vss vss sampler
Xe1 vdd vss outp outn vss e1 e1b vss vss vss vss vss vss vss vss sampler
.ends lane_front

* supply ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vcal cal 0 0

* unpowered transmitter behind discharged 100 nF caps, the longest charge
Rtxp txp 0 50
Rtxn txn 0 50
Ccp txp rxp 100n
Ccn txn rxn 100n
X1 vdd 0 rxp rxn inp inn vterm cal rx_term
Xfront vdd 0 inp inn lane_front

.control
set num_threads=1
tran 5u 20m 0 20u

* settled value and the last time VTERM is more than 5 mV away from it
let vterm_final = v(vterm)[length(v(vterm)) - 1]
let error_mv = abs(v(vterm) - vterm_final) * 1e3
meas tran t_settle when error_mv = 5 cross=last
let vterm_settle_ms = t_settle * 1e3
let vterm_final_v = vterm_final
echo "vterm_final_v = $&vterm_final_v"
echo "vterm_settle_ms = $&vterm_settle_ms"
.endc
