* rx_term: VTERM settling at power-up with discharged board coupling caps

* supply ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vcal cal 0 0

* unpowered transmitter behind discharged 100 nF caps, the longest charge
Rtxp txp 0 50
Rtxn txn 0 50
Ccp txp rxp 100n
Ccn txn rxn 100n
X1 vdd 0 rxp rxn inp inn vterm cal rx_term
Cgp inp 0 25f
Cgn inn 0 25f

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
