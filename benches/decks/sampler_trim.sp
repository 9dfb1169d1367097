* sampler threshold against trim code

.subckt flop_stub vdd vss d
* demux capture flop input, about 5 fF with wiring
XMp x d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn x d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw d vss 3f
.ends flop_stub

Vdd vdd 0 {vdd}
Vsup vdds 0 {vdd}

* CTLE output stand-in at 1.35 V common mode
Vinp ip 0 pwl(0 1.325 600p 1.325 620p 1.35)
Vinn in 0 pwl(0 1.375 600p 1.375 620p 1.35)
Rinp ip inp 300
Rinn in inn 300
Cinp inp 0 30f
Cinn inn 0 30f

* clock through two inverters, rising edges near 0.14, 1.14 and 2.14 ns
Vck ck0 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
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
Xloadqb vdd 0 qb flop_stub

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
setplot const

* Codes run from -127 to +127. Each run starts from the operating point at its code, takes a
* decision 50 mV below the level under test, so every threshold is the one after a zero, and
* reads the test decision 600 ps after the second edge, because near the threshold the latch
* takes long to leave balance.
* The threshold moves smoothly with the code, so each one is first tried in a window of one
* resolution around a straight line fitted to the last eight and extrapolated. A window that
* misses is walked outward with doubling steps until it brackets the threshold, then bisected.
* The first two codes are bisected from +-200 mV.
let resolution = 0.08e-3
let count = 255
let thresholds = vector(255)
let runs = 0
let k = 0
while k < count
  let code = k - 127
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

  * Phases: 1 and 2 try the window ends, 3 walks up, 4 walks down, 5 bisects, 0 is done.
  * A level that decides 1 becomes hi, one that decides 0 becomes lo.
  let lo = -0.2
  let hi = 0.2
  let phase = 5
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
    let guess = (recent_mean + slope*(fit - index_mean))/1000
    let lo = guess - resolution/2
    let hi = guess + resolution/2
    let phase = 1
  end
  let step = resolution
  while phase > 0
    let level = (lo + hi)/2
    if phase = 1
      let level = lo
    end
    if phase = 2
      let level = hi
    end
    if phase = 3
      let level = hi
    end
    if phase = 4
      let level = lo
    end

    let vp = 1.35 + level/2
    let vn = 1.35 - level/2
    let pb = 1.35 + (level - 0.05)/2
    let nb = 1.35 - (level - 0.05)/2
    alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
    alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
    tran 5p 1.8n
    meas tran qhigh find v(q) at=1.75n
    meas tran qlow find v(qb) at=1.75n
    let decision = qhigh - qlow
    set decided = $&decision
    setplot const
    destroy all
    let runs = runs + 1

    let one = 0
    if $decided > 0
      let one = 1
    end
    let next = phase
    if phase = 1
      let next = 2
      if one = 1
        let hi = lo
        let step = 2*step
        let lo = hi - step
        let next = 4
      end
    end
    if phase = 2
      let next = 5
      if one = 0
        let lo = hi
        let step = 2*step
        let hi = lo + step
        let next = 3
      end
    end
    if phase = 3
      let next = 5
      if one = 0
        let lo = hi
        let step = 2*step
        let hi = lo + step
        let next = 3
      end
    end
    if phase = 4
      let next = 5
      if one = 1
        let hi = lo
        let step = 2*step
        let lo = hi - step
        let next = 4
      end
    end
    if phase = 5
      if one = 1
        let hi = level
      else
        let lo = level
      end
    end
    let phase = next
    if phase = 5
      if hi - lo < 1.01*resolution
        let phase = 0
      end
    end
    if abs(lo) > 0.2
      echo "threshold search left the +-200 mV window at code $&code"
      quit 1
    end
    if abs(hi) > 0.2
      echo "threshold search left the +-200 mV window at code $&code"
      quit 1
    end
  end
  if abs(lo + hi) > 0.398
    echo "threshold search ended on the +-200 mV window edge at code $&code"
    quit 1
  end
  let thresholds[k] = 500*(lo + hi)
  let k = k + 1
end

* code 0 again after a one
* The band between the two histories is the hysteresis, and its centre is the offset.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
alter vt7 dc = 0
let lo = thresholds[127]/1000 - 0.008
let hi = thresholds[127]/1000 + 0.002
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  let vp = 1.35 + mid/2
  let vn = 1.35 - mid/2
  let pb = 1.35 + (hi_start + 0.05)/2
  let nb = 1.35 - (hi_start + 0.05)/2
  alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
  alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
  tran 5p 1.8n
  meas tran qhigh find v(q) at=1.75n
  meas tran qlow find v(qb) at=1.75n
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
if hi = hi_start
  echo "code 0 search after a one left its window"
  quit 1
end
if lo = lo_start
  echo "code 0 search after a one left its window"
  quit 1
end
let after_one = 500*(lo + hi)

* figures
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
echo "threshold_mv = $&threshold_mv"
echo "threshold_max_mv = $&threshold_max_mv"
echo "threshold_min_mv = $&threshold_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_nonmonotonic = $&trim_nonmonotonic"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_runs = $&runs"
print thresholds > thresholds.txt
.endc
