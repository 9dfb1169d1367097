* ctle_ac: two CTLE stages behind rx_term, loaded by the four samplers
.option rshunt=1e12

* supplies and reference
* The CTLE stages get their own supply so that supply_ma is their current alone.
Vdd vdd 0 {vdd}
Vctle vddc 0 {vdd}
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
X1 vddc 0 inp inn midp midn vbn ctle_stage
Cwmp midp 0 20f
Cwmn midn 0 20f
X2 vddc 0 midp midn outp outn vbn ctle_stage
Cwop outp 0 30f
Cwon outn 0 30f

* samplers
* Clocks are held low (precharge), because a balanced StrongARM in evaluation has no
* defined operating point.
Xd0 vdd 0 outp outn 0 d0 d0b 0 0 0 0 0 0 0 0 sampler
Xd1 vdd 0 outp outn 0 d1 d1b 0 0 0 0 0 0 0 0 sampler
Xe0 vdd 0 outp outn 0 e0 e0b 0 0 0 0 0 0 0 0 sampler
Xe1 vdd 0 outp outn 0 e1 e1b 0 0 0 0 0 0 0 0 sampler

.control
set num_threads=1

* bias point
op
let out1_cm = (v(midp) + v(midn))/2
let out_cm = (v(outp) + v(outn))/2
let supply = -i(vctle)*1000
let tail1 = v(x1.sp)
let tail2 = v(x2.sp)
let vds_tail = (tail1 + tail2 - abs(tail1 - tail2))/2
let pair1 = v(midp) - v(x1.sp)
let pair2 = v(outp) - v(x2.sp)
let vds_pair = (pair1 + pair2 - abs(pair1 - pair2))/2
let gm1 = @m.x1.xmp.msky130_fd_pr__nfet_01v8[gm]
let id1 = @m.x1.xmp.msky130_fd_pr__nfet_01v8[id]
let gm_id = gm1/id1
let gm_ms = gm1*1000
echo "out1_cm_v = $&out1_cm"
echo "out_cm_v = $&out_cm"
echo "supply_ma = $&supply"
echo "vds_tail_min_v = $&vds_tail"
echo "vds_pair_min_v = $&vds_pair"
echo "pair_gm_ms = $&gm_ms"
echo "pair_gm_id = $&gm_id"

* response from stage-1 gates to stage-2 outputs
ac dec 200 1e6 1e10
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let hdb = db(h)
meas ac dc_gain_db find hdb at=1e6
meas ac gain_1ghz_db find hdb at=1e9
let peaking = gain_1ghz_db - dc_gain_db
let top = vecmax(hdb)
let at_top = hdb ge top
let peak_freq = mean(real(frequency)*at_top)/mean(at_top)/1e9
echo "peaking_db = $&peaking"
echo "peak_freq_ghz = $&peak_freq"
wrdata ctle_ac.txt h
.endc
