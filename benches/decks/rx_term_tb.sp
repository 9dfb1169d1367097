* rx_term: termination, VTERM, input capacitance, bandwidth and calibration isolation, with the lane's CTLE behind it
.option rshunt=1e12

* equaliser as in the lane
* Stage 1's input capacitance follows its Miller gain, which depends on stage 2 and the
* samplers behind it, so the whole equaliser hangs on rx_term (sampler clocks held low, as in ctle_ac).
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

* line mode, driven differentially through the board coupling caps
* rx_term has a supply of its own, so i_term_ua is its current alone.
Vdda vdda 0 {vdd}
Vctla vctla 0 {vdd}
Vcala cala 0 0
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp1 50
Rsn sn sn1 50
Ccp sp1 rxpa 100n
Ccn sn1 rxna 100n
Xa vdda 0 rxpa rxna inpa inna vterma cala rx_term
Xfa vctla 0 inpa inna lane_front

* termination resistance and VTERM impedance
* 100 uA is pushed through each leg in opposite directions, so VTERM carries no DC change
Vddb vddb 0 {vdd}
Vcalb calb 0 0
Ipb 0 rxpb dc 100u
Inb rxnb 0 dc 100u
* unit AC current into VTERM gives its impedance with the pads open
* The CTLE draws no current at DC and its gates are open here, so this copy goes without it.
Ivtb 0 vtermb dc 0 ac 1
Xb vddb 0 rxpb rxnb inpb innb vtermb calb rx_term

* calibration mode
Vddc vddc 0 {vdd}
Vctlc vctlc 0 {vdd}
Vcalc calc 0 {vdd}
Vspc spc 0 dc 0 ac 0.5
Vsnc snc 0 dc 0 ac -0.5
Rspc spc spc1 50
Rsnc snc snc1 50
Ccpc spc1 rxpc 100n
Ccnc snc1 rxnc 100n
Xc vddc 0 rxpc rxnc inpc innc vtermc calc rx_term
Xfc vctlc 0 inpc innc lane_front

.control
set num_threads=1

* operating point
op
let r_term_p_ohm = (v(rxpb) - v(vtermb)) / 100u
let r_term_n_ohm = (v(vtermb) - v(rxnb)) / 100u
let r_term_ohm = r_term_p_ohm
if abs(r_term_n_ohm - 50) > abs(r_term_p_ohm - 50)
  let r_term_ohm = r_term_n_ohm
end
let vterm_v = v(vterma)
let i_term_ua = -i(Vdda) * 1e6
let i_term_cal_ua = -i(Vddc) * 1e6
let cal_offset_mv = max(abs(v(inpc) - v(vtermc)), abs(v(innc) - v(vtermc))) * 1e3
let front_supply_ma = -i(Vctla) * 1e3
echo "r_term_p_ohm = $&r_term_p_ohm"
echo "r_term_n_ohm = $&r_term_n_ohm"
echo "r_term_ohm = $&r_term_ohm"
echo "vterm_v = $&vterm_v"
echo "i_term_ua = $&i_term_ua"
echo "i_term_cal_ua = $&i_term_cal_ua"
echo "cal_offset_mv = $&cal_offset_mv"
echo "front_supply_ma = $&front_supply_ma"

* admittance, isolation and bandwidth
* One sweep serves every figure, because each analysis costs a fresh operating point.
* 1 GHz lies on the grid.
ac dec 50 1e7 1e11
let w = 2 * pi * real(frequency)

* pad capacitance, return loss, isolation and VTERM impedance at 1 GHz
* VTERM is a virtual ground under the differential drive, so Im(Y) is the pad capacitance alone
let c_in_p = imag(-i(Vsp) / v(rxpa)) / w * 1e15
let c_in_n = imag(i(Vsn) / (0 - v(rxna))) / w * 1e15
let gamma = (v(rxpa, rxna) / (-i(Vsp)) - 100) / (v(rxpa, rxna) / (-i(Vsp)) + 100)
let return_loss = -20 * log10(abs(gamma))
let isolation = -20 * log10(abs(v(inpc, innc) / v(rxpc, rxnc)))
let z_vterm = abs(v(vtermb))
meas ac c_in_p_ff find c_in_p at=1e9
meas ac c_in_n_ff find c_in_n at=1e9
meas ac rl_1ghz_db find return_loss at=1e9
meas ac cal_isolation_db find isolation at=1e9
meas ac z_vterm_ohm find z_vterm at=1e9
let c_in_ff = max(c_in_p_ff, c_in_n_ff)
echo "c_in_ff = $&c_in_ff"

* bandwidth from pad to CTLE gate, and from the source to the gate
let gain_db = db(v(inpa, inna) / v(rxpa, rxna))
let corner_db = gain_db[0] - 3
meas ac f3db when gain_db = $&corner_db fall=1
let f3db_ghz = f3db / 1e9
echo "f3db_ghz = $&f3db_ghz"
let gate_loss = gain_db[0] - gain_db
meas ac gate_loss_1ghz_db find gate_loss at=1e9
let line_db = db(v(inpa, inna) / v(sp, sn))
let line_corner_db = line_db[0] - 3
meas ac f3db_line when line_db = $&line_corner_db fall=1
let f3db_line_ghz = f3db_line / 1e9
echo "f3db_line_ghz = $&f3db_line_ghz"
.endc
