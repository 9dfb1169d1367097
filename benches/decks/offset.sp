* offset of both CTLE stages and a sampler after the calibration search, one mismatch sample

.subckt flop_stub vdd vss d
* demux capture flop input, about 5 fF with wiring
XMp x d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn x d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw d vss 3f
.ends flop_stub

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias vdd 0 iref vbn bias

* line side
* Each pad sits behind 50 ohm at VTERM plus or minus half of delta, which only the residual
* runs set. cal_en is the calibration level until then.
Vpadp linep 0 1.25
Vpadn linen 0 1.25
Rpadp linep rxp 50
Rpadn linen rxn 50
Vcal cal_en 0 {vdd}
Xterm vdd 0 rxp rxn inp inn vterm cal_en rx_term

* equaliser, with the lane's wire loads
X1 vdd 0 inp inn midp midn vbn ctle_stage
Cwmp midp 0 20f
Cwmn midn 0 20f
X2 vdd 0 midp midn sampp sampn vbn ctle_stage
Cwsp sampp 0 30f
Cwsn sampn 0 30f

* clock through 50 ohm with 80 ps edges and the lane's wire load, one rising edge near 0.14 ns
Vck ck0 0 pulse(0 {vdd} 100p 80p 80p 500p 2n)
Rck ck0 clk 50
Cwck clk 0 40f

* sampler under test, its demux input, and the other three samplers as input load in precharge
Vt7 t7 0 0
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xdut vdd 0 sampp sampn clk q qb t7 t6 t5 t4 t3 t2 t1 t0 sampler
Xload vdd 0 q flop_stub
Xd1 vdd 0 sampp sampn 0 d1 d1b 0 0 0 0 0 0 0 0 sampler
Xe0 vdd 0 sampp sampn 0 e0 e0b 0 0 0 0 0 0 0 0 sampler
Xe1 vdd 0 sampp sampn 0 e1 e1b 0 0 0 0 0 0 0 0 sampler

.control
set num_threads=1

* Every decision below is the first one after an operating point at its trim and input, so it
* starts from precharged nodes and carries no history. The input holds still, so the decisions
* that follow in the lane differ from it by no more than the hysteresis.
op
let supply_op = v(vdd)
set supply = $&supply_op
let vterm_op = v(vterm)
set termination = $&vterm_op
setplot const
alter vpadp dc = $termination
alter vpadn dc = $termination

* trim search of rx_offset_cal
* t starts at 0 and moves by 64, 32, 16, 8, 4, 2 and 1, up when the sampler gives a one
let trim = 0
let step = 64
let applying = 1
while applying = 1
  let magnitude = abs(trim)
  let sign = 0
  if trim < 0
    let sign = 1
  end
  let bits = vector(8)
  let rest = magnitude
  let j = 0
  while j < 7
    let bits[j] = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let j = j + 1
  end
  let bits[7] = sign
  let level0 = bits[0]*$supply
  let level1 = bits[1]*$supply
  let level2 = bits[2]*$supply
  let level3 = bits[3]*$supply
  let level4 = bits[4]*$supply
  let level5 = bits[5]*$supply
  let level6 = bits[6]*$supply
  let level7 = bits[7]*$supply
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  alter vt5 dc = $&level5
  alter vt6 dc = $&level6
  alter vt7 dc = $&level7

  * the last pass only applies the trim that the search found
  if step < 1
    let applying = 0
  else
    tran 5p 1.15n
    meas tran qhigh find v(q) at=1.1n
    meas tran qlow find v(qb) at=1.1n
    let decision = qhigh - qlow
    set decided = $&decision
    setplot const
    destroy all
    if $decided > 0
      let trim = trim + step
    else
      let trim = trim - step
    end
    let step = step/2
  end
end

* residual
* The line is switched in with the pads still at VTERM, where no current flows, so the CTLE sees
* what it saw in calibration. Delta is then halved 13 times over +-200 mV for the level at which
* the first decision turns to one. The residual is the differential at the sampler input there,
* less the one at delta = 0, so it holds both stages' offsets and the sampler's own.
alter vcal dc = 0
op
let input_at_rest = v(sampp) - v(sampn)
set resting = $&input_at_rest
setplot const
let lo = -0.2
let hi = 0.2
let n = 0
while n < 13
  let mid = (lo + hi)/2
  let padp = $termination + mid/2
  let padn = $termination - mid/2
  alter vpadp dc = $&padp
  alter vpadn dc = $&padn
  tran 5p 1.15n
  meas tran qhigh find v(q) at=1.1n
  meas tran qlow find v(qb) at=1.1n
  let decision = qhigh - qlow
  set decided = $&decision
  setplot const
  destroy all
  if $decided > 0
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if abs(lo + hi) > 0.398
  echo "residual search ended on the +-200 mV window edge"
  quit 1
end
let middle = (lo + hi)/2
let padp = $termination + middle/2
let padn = $termination - middle/2
alter vpadp dc = $&padp
alter vpadn dc = $&padn
op
let flipping = v(sampp) - v(sampn)
let residual_mv = 1000*abs(flipping - $resting)
echo "trim = $&trim"
echo "residual_mv = $&residual_mv"
.endc
