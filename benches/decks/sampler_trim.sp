* sampler threshold against trim code

.subckt flop_stub vdd vss d
* demux capture flop input, about 5 fF with wiring
XMp x d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn x d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw d vss 3f
.ends flop_stub

.subckt sampler_input vdd vss inp inn
* input pair and tail of a sampler in precharge
XMtail tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMinp vdd inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinn vdd inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends sampler_input

Vdd vdd 0 {vdd}
Vsup vdds 0 {vdd}
Iref vdd iref 50u
Xbias vdd 0 iref vbn bias

* both CTLE stages with the lane's wire loads
* Stage 1's gates sit at VTERM, 0.695 vdd from the termination's divider. The output common mode
* of each stage does not depend on its gates, so the sampler sees the corner's own.
Vterm vterm 0 {0.695*vdd}
X1 vdd 0 vterm vterm midp midn vbn ctle_stage
Cwmp midp 0 20f
Cwmn midn 0 20f
X2 vdd 0 midp midn ctlep ctlen vbn ctle_stage
* Starting values within about 50 mV of the operating point at tt, ss_cold and ff_cold, through
* their fit to vdd. Without them every run's operating point falls back to gmin stepping.
.nodeset v(vbn)=0.8 v(midp)={1.54*vdd-1.37} v(midn)={1.54*vdd-1.37} v(ctlep)={1.54*vdd-1.37} v(ctlen)={1.54*vdd-1.37}
.nodeset v(x1.sp)={0.59*vdd-0.58} v(x1.sn)={0.59*vdd-0.58} v(x2.sp)={1.98*vdd-2.96} v(x2.sn)={1.98*vdd-2.96}

* The differential sits on sources in series with the stage 2 outputs, so the sampler sees the
* stage's output impedance, and the control language's 6 digits resolve it finely. The history
* decision before each test lies only 10 mV off, because a larger step leaves more of the
* stage's settling tail in the test decision.
Vinp inp ctlep pwl(0 -0.005 510p -0.005 530p 0)
Vinn inn ctlen pwl(0 0.005 510p 0.005 530p 0)
Cwsp inp 0 30f
Cwsn inn 0 30f

* the other three samplers as input load
Xd1 vdd 0 inp inn sampler_input
Xe0 vdd 0 inp inn sampler_input
Xe1 vdd 0 inp inn sampler_input

* clock through two inverters, rising edges near 0.11 and 1.11 ns
Vck ck0 0 pulse(0 {vdd} 10p 40p 40p 460p 1n)
Rck ck0 ck1 100
XMp1 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 clk ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMn2 clk ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

Vt7 t7 0 0
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

Xdut vdds 0 inp inn clk q qb t7 t6 t5 t4 t3 t2 t1 t0 sampler
Xloadq vdd 0 q flop_stub

.control
set num_threads=1
* keeping only what the search reads saves about a third of the run time
save v(vdd) v(clk) v(q) v(qb) v(xdut.outp) v(xdut.outn)
option noinit
op
let supply_op = v(vdd)
set supply = $&supply_op
let crossing = 0.75*supply_op
set cm_level = $&crossing
setplot const

* Codes run from -127 to +127, then code 0 once more after a one. Each run starts from the
* operating point at its code and takes a decision 10 mV below the level under test (above it
* after a one) before the test decision.
* The test decision is read as outp - outn a fixed delay after their common mode falls through
* 0.75 vdd, while the latch is still linear, so one run gives the threshold as level - out/gain.
* Every 32nd code takes a second run on the other side of its threshold to measure the gain
* again. The first code is bisected on the sign and sets the delay, the latest of 50 to 150 ps
* with a gain of at most 1000. There the balance point is within 0.05 mV of the finished
* decision's.
* 7 ps steps put the thresholds at code +-127 0.18 mV outward of a 2 ps bisection at a reltol
* of 1e-5, and adjacent steps within 0.003 mV of it. 10 ps steps doubled the error and made it
* depend on reltol.
let linear = 0.25
let spread = 0.1e-3
let delays = vector(5)*25e-12 + 50e-12
let started = 0
let reading = 0
let thresholds = vector(255)
let runs = 0
let gain = 0
let delay = 150e-12
let stop = 1.55e-9
let outs = vector(5)
let lo_outs = vector(5)
let hi_outs = vector(5)
let k = 0
while k < 256
  let code = k - 127
  let before = -0.01
  let calibrate = 0
  if k - 32*floor(k/32) = 0
    let calibrate = 1
  end
  if k = 255
    let code = 0
    let before = 0.01
    let calibrate = 1
  end
  let magnitude = abs(code)
  let sign = 0
  if code < 0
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

  * first guess
  * Phase 1 bisects the first code on the sign, phase 2 reads the linear output.
  let phase = 2
  let level = 0
  let lo = -0.2
  let hi = 0.2
  if k = 0
    let phase = 1
  end
  if k = 1
    let level = thresholds[0]*126/127/1000
  end
  if k > 1
    let fit = k
    if fit > 8
      let fit = 8
    end
    let recent = thresholds[k-fit,k-1]
    let index = vector(fit)
    let index_mean = mean(index)
    let recent_mean = mean(recent)
    let slope = mean((index - index_mean)*(recent - recent_mean))/mean((index - index_mean)^2)
    let level = (recent_mean + slope*(fit - index_mean))/1000
  end
  if k = 255
    let level = thresholds[127]/1000
  end

  let have_lo = 0
  let have_hi = 0
  let found = 0
  let walk = 0.25e-3
  let tries = 0
  while phase > 0
    if phase = 1
      let level = (lo + hi)/2
    end
    let vp = level/2
    let vn = -level/2
    let pb = (level + before)/2
    let nb = -(level + before)/2
    alter @vinp[pwl] = [ 0 $&pb 510p $&pb 530p $&vp ]
    alter @vinn[pwl] = [ 0 $&nb 510p $&nb 530p $&vn ]
    tran 7p $&stop
    let cm = (v(xdut.outp) + v(xdut.outn))/2
    let diff = v(xdut.outp) - v(xdut.outn)
    meas tran start when cm=$cm_level fall=1 from=1n
    set started = $&start
    let latest = start + delay
    if phase = 1
      let latest = start + 150e-12
    end
    if latest > stop - 10e-12
      echo "read time beyond the end of the run at code $&code"
      quit 1
    end
    if phase = 1
      let read = start + 50e-12
      meas tran out0 find diff at=$&read
      let read = start + 75e-12
      meas tran out1 find diff at=$&read
      let read = start + 100e-12
      meas tran out2 find diff at=$&read
      let read = start + 125e-12
      meas tran out3 find diff at=$&read
      let read = start + 150e-12
      meas tran out4 find diff at=$&read
      set reading0 = $&out0
      set reading1 = $&out1
      set reading2 = $&out2
      set reading3 = $&out3
      set reading = $&out4
    else
      let read = start + delay
      meas tran out find diff at=$&read
      set reading = $&out
    end
    setplot const
    destroy all
    let reading = $reading
    let started = $started
    if phase = 1
      let outs[0] = $reading0
      let outs[1] = $reading1
      let outs[2] = $reading2
      let outs[3] = $reading3
      let outs[4] = reading
    end
    let runs = runs + 1
    let tries = tries + 1

    if reading > 0
      let hi = level
      let have_hi = 1
      let hi_outs = outs
    else
      let lo = level
      let have_lo = 1
      let lo_outs = outs
    end
    let direction = 1
    if reading > 0
      let direction = -1
    end

    if phase = 1
      if hi - lo < 0.2e-3
        * delay and gain from the last pair
        let gains = (hi_outs - lo_outs)/(hi - lo)
        let pick = 0
        let j = 1
        while j < 5
          if gains[j] <= 1000
            let pick = j
          end
          let j = j + 1
        end
        let delay = delays[pick]
        let gain = gains[pick]
        let stop = started + delay + 30e-12
        if gain <= 0
          echo "no gain at the first code"
          quit 1
        end
        let level = lo - lo_outs[pick]/gain
        let lo = -0.2
        let hi = 0.2
        let have_lo = 0
        let have_hi = 0
        let calibrate = 1
        let phase = 2
      end
    else
      if abs(reading) <= linear
        if found = 0
          let found = 1
          let first_level = level
          let first_reading = reading
          let estimate = level - reading/gain
          if calibrate = 1
            let level = estimate + direction*spread
          else
            let phase = 0
          end
        else
          if abs(level - first_level) < spread/4
            let level = level + direction*spread
          else
            let gain = (reading - first_reading)/(level - first_level)
            if gain <= 0
              echo "gain not positive at code $&code"
              quit 1
            end
            let estimate = level - reading/gain
            let phase = 0
          end
        end
      else
        if have_lo = 1 & have_hi = 1
          let level = (lo + hi)/2
        else
          let level = level + direction*walk
          let walk = 2*walk
        end
      end
    end

    if tries > 30
      echo "threshold search did not settle at code $&code"
      quit 1
    end
    if abs(level) > 0.2
      echo "threshold search left the +-200 mV window at code $&code"
      quit 1
    end
  end
  if k < 255
    let thresholds[k] = 1000*estimate
  else
    let after_one = 1000*estimate
  end
  let k = k + 1
end

* figures
* threshold_mv is the centre between the code 0 thresholds after a zero and after a one, so it
* is the offset without the hysteresis.
let steps = thresholds[1,254] - thresholds[0,253]
let threshold_mv = (thresholds[127] + after_one)/2
let threshold_max_mv = thresholds[254]
let threshold_min_mv = thresholds[0]
let trim_step_max_mv = vecmax(abs(steps))
let trim_step_min_mv = vecmin(abs(steps))
let trim_range_mv = threshold_max_mv
if -threshold_min_mv < trim_range_mv
  let trim_range_mv = -threshold_min_mv
end
let trim_nonmonotonic = 0
let k = 0
while k < 254
  if steps[k] < 0
    let trim_nonmonotonic = trim_nonmonotonic + 1
  end
  let k = k + 1
end
let read_delay_ps = delay*1e12
echo "threshold_mv = $&threshold_mv"
echo "threshold_max_mv = $&threshold_max_mv"
echo "threshold_min_mv = $&threshold_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_nonmonotonic = $&trim_nonmonotonic"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_runs = $&runs"
echo "read_delay_ps = $&read_delay_ps"
print thresholds > thresholds.txt
.endc
