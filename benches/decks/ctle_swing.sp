* ctle_swing: gain compression of the CTLE cascade for a 1 GHz sine
.option rshunt=1e12

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias vdd 0 iref vbn bias

* line source, 50 ohm per side behind the board coupling caps
* The amplitude per side steps every 2.5 ns through 25, 50, 100, 150, 200, 300 and 400 mV,
* each time at a zero crossing of the sine. The termination halves it, so the gates see about
* 50 to 800 mVppd differential.
Vamp amp 0 pwl(0 0.025 2.495n 0.025 2.505n 0.05 4.995n 0.05 5.005n 0.1 7.495n 0.1 7.505n 0.15
+ 9.995n 0.15 10.005n 0.2 12.495n 0.2 12.505n 0.3 14.995n 0.3 15.005n 0.4)
Bsp srcp 0 v = v(amp)*sin(2*pi*1e9*time)
Bsn srcn 0 v = -v(amp)*sin(2*pi*1e9*time)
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
save v(inp) v(inn) v(midp) v(midn) v(outp) v(outn)
tran 20p 17.5n

* each amplitude settles for 1.5 ns and is measured over the last cycle of its 2.5 ns
let vin = v(inp) - v(inn)
let vmid = v(midp) - v(midn)
let vout = v(outp) - v(outn)
let small1 = 0
let small2 = 0
let step = 0
while step < 7
  let from = step*2.5e-9 + 1.5e-9
  let to = from + 1e-9
  meas tran in_pp pp vin from=$&from to=$&to
  meas tran mid_pp pp vmid from=$&from to=$&to
  meas tran out_pp pp vout from=$&from to=$&to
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
  let step = step + 1
end
.endc
