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

* long-run level at the pads for the headroom sweep
* A long run through the coupling caps leaves each pad at VTERM plus its share of the level, so
* the sweep drives the pads through 50 ohm from VTERM, and holds that path open until then.
Vlong long 0 pwl(0 0 200n 1.6)
Blongp longp 0 v = v(vterm) + v(long)/2
Blongn longn 0 v = v(vterm) - v(long)/2
Rlongp longp rxp 1e12
Rlongn longn rxn 1e12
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

* tail headroom
* A long run pulls the low side's source down toward its tail's knee, most of all in stage 1.
* The ramp raises the level until the first tail's VDS comes within 50 mV of its VDSAT, which
* we take as the knee, and the crossing is interpolated between time points. The figure is twice
* the pad differential there, the peak-to-peak amplitude of a pattern of long runs. The stages are
* symmetric, so the ramp takes one polarity and watches all four tails.
* The ramp rises by 8 mV a ns because the line switch on the low side is weak there, and ten
* times as fast the stage 1 gate lagged its pad by 55 mV at ss_cold. A dc sweep is no substitute,
* because it can land on an operating point with VTERM near 0.8 V.
destroy all
alter rlongp 50
alter rlongn 50
alter rsp 1e12
alter rsn 1e12
save v(rxp) v(rxn) v(x1.sp) v(x1.sn) v(x2.sp) v(x2.sn)
+ @m.x1.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x2.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.x2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 200n
let pad = v(rxp) - v(rxn)
let source1p = v(x1.sp)
let source1n = v(x1.sn)
let source2p = v(x2.sp)
let source2n = v(x2.sn)
let margin1p = source1p - 0.05 - @m.x1.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let margin1n = source1n - 0.05 - @m.x1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
let margin2p = source2p - 0.05 - @m.x2.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let margin2n = source2n - 0.05 - @m.x2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
let idle = source1p[0]
if source1n[0] < idle
  let idle = source1n[0]
end
if source2p[0] < idle
  let idle = source2p[0]
end
if source2n[0] < idle
  let idle = source2n[0]
end
* knee_reached = 0 says that every tail stayed clear to the end of the ramp.
let count = length(pad)
let k = 0
let clear = 1
let knee_reached = 0
let before = 1
let level = pad[0]
while clear > 0
  let next = k + 1
  if next > count - 1
    break
  end
  let worst = margin1p[next]
  if margin1n[next] < worst
    let worst = margin1n[next]
  end
  if margin2p[next] < worst
    let worst = margin2p[next]
  end
  if margin2n[next] < worst
    let worst = margin2n[next]
  end
  if worst < 0
    let clear = 0
    let knee_reached = 1
    let level = pad[k] + (pad[next] - pad[k])*before/(before - worst)
  else
    let k = next
    let before = worst
    let level = pad[k]
  end
end
let tail_vds_idle_mv = 1000*idle
let largest_input_mvppd = 2000*level
echo "tail_vds_idle_mv = $&tail_vds_idle_mv"
echo "largest_input_mvppd = $&largest_input_mvppd"
echo "knee_reached = $&knee_reached"
.endc
