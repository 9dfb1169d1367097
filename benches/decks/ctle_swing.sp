* ctle_swing: gain compression of the CTLE cascade for a 1 GHz sine
.option rshunt=1e12

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias vdd 0 iref vbn bias

* line source, 50 ohm per side behind the board coupling caps
Vsp srcp 0 dc 0 sin(0 0.05 1e9)
Vsn srcn 0 dc 0 sin(0 -0.05 1e9)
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

* samplers, held in precharge
Xd0 vdd 0 outp outn 0 d0 d0b 0 0 0 0 0 0 0 0 sampler
Xd1 vdd 0 outp outn 0 d1 d1b 0 0 0 0 0 0 0 0 sampler
Xe0 vdd 0 outp outn 0 e0 e0b 0 0 0 0 0 0 0 0 sampler
Xe1 vdd 0 outp outn 0 e1 e1b 0 0 0 0 0 0 0 0 sampler

.control
set num_threads=1

* Source amplitudes per side. The termination halves them, so the gates see
* about 50 to 800 mVppd differential.
let amplitudes = vector(7)
let amplitudes[0] = 0.025
let amplitudes[1] = 0.05
let amplitudes[2] = 0.1
let amplitudes[3] = 0.15
let amplitudes[4] = 0.2
let amplitudes[5] = 0.3
let amplitudes[6] = 0.4
let small1 = 0
let small2 = 0
let step = 0
while step < 7
  let a = amplitudes[step]
  let b = -a
  alter @vsp[sin] = [ 0 $&a 1e9 ]
  alter @vsn[sin] = [ 0 $&b 1e9 ]
  tran 2p 6n 4n
  let vin = v(inp) - v(inn)
  let vmid = v(midp) - v(midn)
  let vout = v(outp) - v(outn)
  meas tran in_pp pp vin from=4n to=6n
  meas tran mid_pp pp vmid from=4n to=6n
  meas tran out_pp pp vout from=4n to=6n
  let g1 = 20*log10(mid_pp/in_pp)
  let g2 = 20*log10(out_pp/in_pp)
  if step = 0
    let small1 = g1
    let small2 = g2
  end
  let c1 = g1 - small1
  let c2 = g2 - small2
  let in_mv = in_pp*1000
  let out_mv = out_pp*1000
  let index = step
  echo "in_mvppd_$&index = $&in_mv"
  echo "out_mvppd_$&index = $&out_mv"
  echo "stage1_compression_db_$&index = $&c1"
  echo "cascade_compression_db_$&index = $&c2"
  destroy
  let step = step + 1
end
.endc
