* rx_term series calibration switch: its on-resistance, the pole it makes with the CTLE gate, and its noise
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

* line mode with the series switches bypassed
* A 0 V source across each switch removes its on-resistance and keeps its capacitance,
* so these figures bound what the line would give without the switch.
Vddd vddd 0 {vdd}
Vcald cald 0 0
Vspd spd 0 dc 0 ac 0.5
Vsnd snd 0 dc 0 ac -0.5
Rspd spd spd1 50
Rsnd snd snd1 50
Ccpd spd1 rxpd 100n
Ccnd snd1 rxnd 100n
Xd vddd 0 rxpd rxnd inpd innd vtermd cald rx_term
Vbyp rxpd inpd 0
Vbyn rxnd innd 0
Xfd vddd 0 inpd innd lane_front

.control
set num_threads=1

* series switch on-resistance at the operating point, both devices of the gate in parallel
op
let g_switch = @m.xa.xmspp.msky130_fd_pr__pfet_01v8[gds] + @m.xa.xmsnp.msky130_fd_pr__nfet_01v8[gds]
let r_switch_ohm = 1 / g_switch
set r_switch = $&r_switch_ohm
echo "r_switch_ohm = $&r_switch_ohm"

ac dec 50 1e7 1e11
let w = 2 * pi * real(frequency)

* the pad without the switch
let c_in_bypass = imag(-i(Vspd) / v(rxpd)) / w * 1e15
let gamma_bypass = (v(rxpd, rxnd) / (-i(Vspd)) - 100) / (v(rxpd, rxnd) / (-i(Vspd)) + 100)
let return_loss_bypass = -20 * log10(abs(gamma_bypass))
meas ac c_in_bypass_ff find c_in_bypass at=1e9
meas ac rl_bypass_1ghz_db find return_loss_bypass at=1e9

* gate capacitance behind the switch, from the current through the bypass
* Everything at inp is charged through that source, so Im(i/v) is the switch's load.
let c_gate = imag(i(Vbyp) / v(inpd)) / w * 1e15
meas ac c_gate_ff find c_gate at=1e9
let switch_pole_ghz = 1 / (2 * pi * $r_switch * c_gate_ff * 1e-15) / 1e9
echo "switch_pole_ghz = $&switch_pole_ghz"

* source to gate, with and without the switch
let line_db = db(v(inpa, inna) / v(sp, sn))
let line_corner_db = line_db[0] - 3
meas ac f3db_line when line_db = $&line_corner_db fall=1
let f3db_line_ghz = f3db_line / 1e9
let bypass_db = db(v(inpd, innd) / v(spd, snd))
let bypass_corner_db = bypass_db[0] - 3
meas ac f3db_bypass when bypass_db = $&bypass_corner_db fall=1
let f3db_bypass_ghz = f3db_bypass / 1e9
echo "f3db_line_ghz = $&f3db_line_ghz"
echo "f3db_bypass_ghz = $&f3db_bypass_ghz"

* noise at the sampler inputs and the series switches' share of it
* The integrated plot is current after the run. Its contributions are rms, so they add in power.
noise v(xfa.outp, xfa.outn) Vsp dec 10 1e6 2e10 1
let switch_pp = "onoise_total.m.xa.xmspp.msky130_fd_pr__pfet_01v8"
let switch_pn = "onoise_total.m.xa.xmspn.msky130_fd_pr__pfet_01v8"
let switch_np = "onoise_total.m.xa.xmsnp.msky130_fd_pr__nfet_01v8"
let switch_nn = "onoise_total.m.xa.xmsnn.msky130_fd_pr__nfet_01v8"
let switch_power = switch_pp ^ 2 + switch_pn ^ 2 + switch_np ^ 2 + switch_nn ^ 2
let front_noise_uv = onoise_total * 1e6
let switch_noise_pct = 100 * switch_power / onoise_total ^ 2
echo "front_noise_uv = $&front_noise_uv"
echo "switch_noise_pct = $&switch_noise_pct"
.endc
