* rx_term: termination, VTERM, input capacitance, bandwidth and calibration isolation

* line mode, driven differentially through the board coupling caps
Vdda vdda 0 {vdd}
Vcala cala 0 0
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp1 50
Rsn sn sn1 50
Ccp sp1 rxpa 100n
Ccn sn1 rxna 100n
Xa vdda 0 rxpa rxna inpa inna vterma cala rx_term
* CTLE stage-1 gate stand-in
Cgpa inpa 0 25f
Cgna inna 0 25f

* termination resistance and VTERM impedance
* 100 uA is pushed through each leg in opposite directions, so VTERM carries no DC change
Vddb vddb 0 {vdd}
Vcalb calb 0 0
Ipb 0 rxpb dc 100u
Inb rxnb 0 dc 100u
* unit AC current into VTERM gives its impedance with the pads open
Ivtb 0 vtermb dc 0 ac 1
Xb vddb 0 rxpb rxnb inpb innb vtermb calb rx_term
Cgpb inpb 0 25f
Cgnb innb 0 25f

* calibration mode
Vddc vddc 0 {vdd}
Vcalc calc 0 {vdd}
Vspc spc 0 dc 0 ac 0.5
Vsnc snc 0 dc 0 ac -0.5
Rspc spc spc1 50
Rsnc snc snc1 50
Ccpc spc1 rxpc 100n
Ccnc snc1 rxnc 100n
Xc vddc 0 rxpc rxnc inpc innc vtermc calc rx_term
Cgpc inpc 0 25f
Cgnc innc 0 25f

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
echo "r_term_p_ohm = $&r_term_p_ohm"
echo "r_term_n_ohm = $&r_term_n_ohm"
echo "r_term_ohm = $&r_term_ohm"
echo "vterm_v = $&vterm_v"
echo "i_term_ua = $&i_term_ua"
echo "i_term_cal_ua = $&i_term_cal_ua"
echo "cal_offset_mv = $&cal_offset_mv"

* admittance and isolation at 1 GHz
* VTERM is a virtual ground under the differential drive, so Im(Y) is the pad capacitance alone
ac lin 1 1e9 1e9
let w = 2 * pi * 1e9
let c_in_p_ff = imag(-i(Vsp) / v(rxpa)) / w * 1e15
let c_in_n_ff = imag(i(Vsn) / (0 - v(rxna))) / w * 1e15
let c_in_ff = max(c_in_p_ff, c_in_n_ff)
let z_diff = v(rxpa, rxna) / (-i(Vsp))
let gamma = (z_diff - 100) / (z_diff + 100)
let rl_1ghz_db = -20 * log10(abs(gamma))
let cal_isolation_db = -20 * log10(abs(v(inpc, innc) / v(rxpc, rxnc)))
let z_vterm_ohm = abs(v(vtermb))
echo "c_in_p_ff = $&c_in_p_ff"
echo "c_in_n_ff = $&c_in_n_ff"
echo "c_in_ff = $&c_in_ff"
echo "rl_1ghz_db = $&rl_1ghz_db"
echo "cal_isolation_db = $&cal_isolation_db"
echo "z_vterm_ohm = $&z_vterm_ohm"

* bandwidth from pad to CTLE gate
ac dec 50 1e7 2e11
let gain_db = db(v(inpa, inna) / v(rxpa, rxna))
let corner_db = gain_db[0] - 3
meas ac f3db when gain_db = $&corner_db fall=1
let f3db_ghz = f3db / 1e9
echo "f3db_ghz = $&f3db_ghz"
.endc
