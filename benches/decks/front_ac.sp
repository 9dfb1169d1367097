* front_ac: pads to sampler inputs through rx_term and both CTLE stages, for the model's fit
.option rshunt=1e12

Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias vdd 0 iref vbn bias

* line source, 50 ohm per side behind the board coupling caps
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Ccp srcp linep 100n
Ccn srcn linen 100n
Rsp linep rxp 50
Rsn linen rxn 50
Xterm vdd 0 rxp rxn inp inn vterm 0 rx_term

* equaliser
X1 vdd 0 inp inn midp midn vbn ctle_stage
Cwmp midp 0 20f
Cwmn midn 0 20f
X2 vdd 0 midp midn outp outn vbn ctle_stage
Cwop outp 0 30f
Cwon outn 0 30f

* samplers, clocks held low as in ctle_ac
Xd0 vdd 0 outp outn 0 d0 d0b 0 0 0 0 0 0 0 0 sampler
Xd1 vdd 0 outp outn 0 d1 d1b 0 0 0 0 0 0 0 0 sampler
Xe0 vdd 0 outp outn 0 e0 e0b 0 0 0 0 0 0 0 0 sampler
Xe1 vdd 0 outp outn 0 e1 e1b 0 0 0 0 0 0 0 0 sampler

.control
set num_threads=1
ac dec 50 1e6 2e10
let h = (v(outp) - v(outn))/(v(rxp) - v(rxn))
let hdb = db(h)
meas ac dc_gain_db find hdb at=1e6
meas ac gain_1ghz_db find hdb at=1e9
wrdata front_ac.txt h
.endc
