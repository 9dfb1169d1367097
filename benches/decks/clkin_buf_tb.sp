* clkin_buf testbench with the bench clocks and a slow copy for the settled edge

* supplies and reference
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vslow vslow 0 {vdd}
Iref vdd iref 50u
Xbias vdd 0 iref vbn bias

* bench clocks, 1 GHz CML behind 50 ohm
Vck0 s0 0 pulse(1.2 1.6 0 133p 133p 367p 1n)
Vck90 s90 0 pulse(1.2 1.6 250p 133p 133p 367p 1n)
Vck180 s180 0 pulse(1.2 1.6 500p 133p 133p 367p 1n)
Vck270 s270 0 pulse(1.2 1.6 750p 133p 133p 367p 1n)
Rck0 s0 ck0 50
Rck90 s90 ck90 50
Rck180 s180 ck180 50
Rck270 s270 ck270 50

Xbuf vbuf 0 ck0 ck90 ck180 ck270 ip in qp qn vbn clkin_buf

* data and edge interpolators at codes 8 and 24, half the DAC on each side
Xdata vdd 0 ip in qp qn dp dn vbn 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 interp
Xedge vdd 0 ip in qp qn ep en vbn 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 interp
* routing to both interpolators, as in the lane
Cwip ip 0 40f
Cwin in 0 40f
Cwqp qp 0 40f
Cwqn qn 0 40f

* 100 MHz copy
* The 1 GHz output never settles within a half period, so the edge time
* constant is taken here from full steps with the same source edges and loads.
Vsl0 t0 0 pulse(1.2 1.6 2n 133p 133p 4867p 10n)
Vsl90 t90 0 pulse(1.2 1.6 4.5n 133p 133p 4867p 10n)
Vsl180 t180 0 pulse(1.6 1.2 2n 133p 133p 4867p 10n)
Vsl270 t270 0 pulse(1.6 1.2 4.5n 133p 133p 4867p 10n)
Rsl0 t0 sck0 50
Rsl90 t90 sck90 50
Rsl180 t180 sck180 50
Rsl270 t270 sck270 50

Xslow vslow 0 sck0 sck90 sck180 sck270 sip sin sqp sqn vbn clkin_buf

Xsdata vdd 0 sip sin sqp sqn sdp sdn vbn 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 interp
Xsedge vdd 0 sip sin sqp sqn sep sen vbn 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 interp
Cwsip sip 0 40f
Cwsin sin 0 40f
Cwsqp sqp 0 40f
Cwsqn sqn 0 40f

.control
set num_threads=1
* The step limit is 4 ps because 2 ps stops ngspice 45 at 15.6 ns with
* timestep too small.
tran 1p 22n 0 4p

* edge time constant, settled steps
let si = v(sip) - v(sin)
let sq = v(sqp) - v(sqn)
meas tran si_lo min si from=10n to=12n
meas tran si_hi max si from=16n to=17n
meas tran sq_lo min sq from=12.5n to=14.5n
meas tran sq_hi max sq from=18.5n to=19.5n
let si_10 = si_lo + 0.1 * (si_hi - si_lo)
let si_90 = si_lo + 0.9 * (si_hi - si_lo)
let sq_10 = sq_lo + 0.1 * (sq_hi - sq_lo)
let sq_90 = sq_lo + 0.9 * (sq_hi - sq_lo)
meas tran si_rise trig si val=$&si_10 rise=1 td=11.9n targ si val=$&si_90 rise=1 td=11.9n
meas tran si_fall trig si val=$&si_90 fall=1 td=16.9n targ si val=$&si_10 fall=1 td=16.9n
meas tran sq_rise trig sq val=$&sq_10 rise=1 td=14.4n targ sq val=$&sq_90 rise=1 td=14.4n
meas tran sq_fall trig sq val=$&sq_90 fall=1 td=19.4n targ sq val=$&sq_10 fall=1 td=19.4n
let edge = min(vecmin(si_rise), vecmin(si_fall))
let edge = min(edge, min(vecmin(sq_rise), vecmin(sq_fall)))
let tau_ps = edge / 2.2 * 1e12
echo "tau_ps = $&tau_ps"

* swing and common mode at 1 GHz
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran vi_max max vi from=10n to=20n
meas tran vi_min min vi from=10n to=20n
meas tran vq_max max vq from=10n to=20n
meas tran vq_min min vq from=10n to=20n
let swing_mv = max(vi_max - vi_min, vq_max - vq_min) * 1e3
echo "swing_mv = $&swing_mv"
let cm = (v(ip) + v(in) + v(qp) + v(qn)) / 4
meas tran out_cm_v avg cm from=10n to=20n
echo "out_cm_v = $&out_cm_v"

* crossings, skew and duty cycle
meas tran skew trig vi val=0 rise=1 td=10n targ vq val=0 rise=1 td=10n
meas tran high_i trig vi val=0 rise=1 td=10n targ vi val=0 fall=1 td=10n
meas tran period_i trig vi val=0 rise=1 td=10n targ vi val=0 rise=2 td=10n
meas tran high_q trig vq val=0 rise=1 td=10n targ vq val=0 fall=1 td=10n
meas tran period_q trig vq val=0 rise=1 td=10n targ vq val=0 rise=2 td=10n
if skew < 0 | high_i < 0 | high_q < 0
  echo "error: a crossing was taken from the wrong edge"
end
let iq_skew_ps = (skew - 250p) * 1e12
echo "iq_skew_ps = $&iq_skew_ps"
let duty_i = high_i - period_i / 2
let duty_q = high_q - period_q / 2
let duty_error_ps = duty_i * 1e12
if abs(duty_q) > abs(duty_i)
  let duty_error_ps = duty_q * 1e12
end
echo "duty_error_ps = $&duty_error_ps"

* receiver supply, both halves
meas tran ibuf avg i(vbuf) from=10n to=20n
let supply_ma = -ibuf * 1e3
echo "supply_ma = $&supply_ma"
.endc
