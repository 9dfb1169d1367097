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
* runs set. cal_en is the calibration level until then. Vhalfp and Vhalfn carry the halves of
* delta alone, so the 6 digits of a control-language value resolve it finely.
Vpad line 0 1.25
Vhalfp linep line 0
Vhalfn line linen 0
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

* Starting values for the bias, the stages and the idle samplers' latches, within about 50 mV
* of the operating point at tt, ss_cold and ff_cold through their fit to vdd. Without them every
* operating point needs gmin stepping, about 400 iterations instead of 30, and gmin stepping
* leaves the SR latch under test wherever it lands.
.nodeset v(vbn)=0.8 v(vterm)=1.25 v(inp)=1.25 v(inn)=1.25
.nodeset v(midp)={1.54*vdd-1.37} v(midn)={1.54*vdd-1.37} v(sampp)={1.54*vdd-1.37} v(sampn)={1.54*vdd-1.37}
.nodeset v(x1.sp)={0.59*vdd-0.58} v(x1.sn)={0.59*vdd-0.58} v(x2.sp)={1.98*vdd-2.96} v(x2.sn)={1.98*vdd-2.96}
.nodeset v(d1)=0 v(d1b)={vdd} v(e0)=0 v(e0b)={vdd} v(e1)=0 v(e1b)={vdd}
* The SR latch under test starts balanced. Left to the solver it sometimes held a zero, and
* that sample then carried a decision's worth of hysteresis. Every run checks it.
.nodeset v(q)={vdd/2} v(qb)={vdd/2}

* With the default reltol of 1e-3 the stages' operating point came out 0.5 mV apart on two
* solver paths, 0.11 mV of it in the differential that the residual measures. At 1e-4 the
* paths agree to 0.1 uV, for about an eighth more iterations.
.option reltol=1e-4

* clock through 50 ohm with 80 ps edges and the lane's wire load, one rising edge near 0.06 ns
Vck ck0 0 pulse(0 {vdd} 20p 80p 80p 500p 2n)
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
save v(vdd) v(vterm) v(sampp) v(sampn) v(clk) v(q) v(qb) v(xdut.outp) v(xdut.outn)

* Every decision below is the first one after an operating point at its trim and input, so it
* starts from precharged nodes and carries no history. The input holds still, so the decisions
* that follow in the lane differ from it by no more than the hysteresis.
* A decision is read as outp - outn a fixed delay after their common mode falls through
* 0.75 vdd. At 150 ps its sign is the finished decision's. Near its balance point the latch is
* still linear at 100 to 150 ps, which the residual search interpolates.
op
let supply_op = v(vdd)
set supply = $&supply_op
let vterm_op = v(vterm)
set termination = $&vterm_op
let crossing = 0.75*supply_op
set cm_level = $&crossing
setplot const
alter vpad dc = $termination
let stop = 0.42e-9
let linear = 0.25
let delays = vector(5)*25e-12 + 50e-12
let outs = vector(5)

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
    tran 5p $&stop
    let cm = (v(xdut.outp) + v(xdut.outn))/2
    let diff = v(xdut.outp) - v(xdut.outn)
    let latch = v(q) - v(qb)
    if abs(latch[0]) > 0.2
      echo "SR latch not balanced at the operating point, trim $&trim"
      quit 1
    end
    meas tran start when cm=$cm_level fall=1
    let read = start + delays[4]
    if read > stop - 10e-12
      echo "read time beyond the end of the run at trim $&trim"
      quit 1
    end
    meas tran out find diff at=$&read
    set decided = $&out
    set started = $&start
    setplot const
    destroy all
    if step = 64
      let stop = $started + delays[4] + 40e-12
    end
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
* what it saw in calibration. The search then finds the pad delta at which the first decision
* turns to one, starting from delta = 0 and walking outward in doubling steps. Each next run goes
* to the zero of the line through the last two, read at the latest delay at which both are
* linear. The first such pair at 100 ps or later fixes the delay, and the search ends when the
* zero there moves by less than 10 uV. Runs that are not linear halve the bracket.
* The residual is the differential at the sampler input there, less the one at delta = 0, so it
* holds both stages' offsets and the sampler's own.
alter vcal dc = 0
op
let input_at_rest = v(sampp) - v(sampn)
set resting = $&input_at_rest
setplot const
let delta = 0
let lo = -0.2
let hi = 0.2
let have_lo = 0
let have_hi = 0
let last = 0
let last_outs = vector(5)
let lock = -1
let walk = 1e-3
let estimate = 0
let have_estimate = 0
let settled = 0
let tries = 0
while settled = 0
  let half = delta/2
  alter vhalfp dc = $&half
  alter vhalfn dc = $&half
  tran 5p $&stop
  let cm = (v(xdut.outp) + v(xdut.outn))/2
  let diff = v(xdut.outp) - v(xdut.outn)
  let latch = v(q) - v(qb)
  if abs(latch[0]) > 0.2
    echo "SR latch not balanced at the operating point in the residual search"
    quit 1
  end
  meas tran start when cm=$cm_level fall=1
  let read = start + delays[4]
  if read > stop - 10e-12
    echo "read time beyond the end of the run in the residual search"
    quit 1
  end
  let read = start + delays[0]
  meas tran out0 find diff at=$&read
  let read = start + delays[1]
  meas tran out1 find diff at=$&read
  let read = start + delays[2]
  meas tran out2 find diff at=$&read
  let read = start + delays[3]
  meas tran out3 find diff at=$&read
  let read = start + delays[4]
  meas tran out4 find diff at=$&read
  set reading0 = $&out0
  set reading1 = $&out1
  set reading2 = $&out2
  set reading3 = $&out3
  set reading4 = $&out4
  setplot const
  destroy all
  let outs[0] = $reading0
  let outs[1] = $reading1
  let outs[2] = $reading2
  let outs[3] = $reading3
  let outs[4] = $reading4
  let tries = tries + 1

  * latest delay at which the last two runs are both linear
  let pick = -1
  if tries > 1
    let j = 0
    while j < 5
      if abs(last_outs[j]) <= linear & abs(outs[j]) <= linear
        if (outs[j] - last_outs[j])*(delta - last) > 0
          let pick = j
        end
      end
      let j = j + 1
    end
  end

  * The first pair linear at 100 ps or later fixes the delay and starts the bracket afresh.
  * Before that, a pair linear only at 50 or 75 ps merely aims the next run.
  if lock >= 0
    let pick = -1
    if abs(last_outs[lock]) <= linear & abs(outs[lock]) <= linear
      if (outs[lock] - last_outs[lock])*(delta - last) > 0
        let pick = lock
      end
    end
  else
    if pick >= 2
      let lock = pick
      let lo = -0.2
      let hi = 0.2
      let have_lo = 0
      let have_hi = 0
      if last_outs[lock] > 0
        let hi = last
        let have_hi = 1
      else
        let lo = last
        let have_lo = 1
      end
    end
  end
  let index = 4
  if lock >= 0
    let index = lock
  end
  if outs[index] > 0
    let hi = delta
    let have_hi = 1
  else
    let lo = delta
    let have_lo = 1
  end

  * zero of the line through the last two runs
  let secant = 0
  if pick >= 0
    let next = delta - outs[pick]*(delta - last)/(outs[pick] - last_outs[pick])
    let secant = 1
    if lock >= 0 & (next <= lo | next >= hi)
      let secant = 0
    end
  end
  if secant = 1
    if lock >= 0
      if have_estimate = 1 & abs(next - estimate) < 10e-6
        let settled = 1
      end
      let estimate = next
      let have_estimate = 1
    end
  else
    if have_lo = 1 & have_hi = 1
      let next = (lo + hi)/2
    else
      if outs[index] > 0
        let next = delta - walk
      else
        let next = delta + walk
      end
      let walk = 2*walk
    end
  end
  let last = delta
  let last_outs = outs
  let delta = next

  if tries > 16
    echo "residual search did not settle"
    quit 1
  end
  if abs(delta) > 0.2
    echo "residual search left the +-200 mV window"
    quit 1
  end
end
let half = estimate/2
alter vhalfp dc = $&half
alter vhalfn dc = $&half
op
let flipping = v(sampp) - v(sampn)
let residual_mv = 1000*abs(flipping - $resting)
echo "trim = $&trim"
echo "residual_mv = $&residual_mv"
echo "residual_runs = $&tries"
.endc
