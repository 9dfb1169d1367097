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

Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

Xdut vdds 0 inp inn clk q qb t5 t4 t3 t2 t1 t0 sampler
Xloadq vdd 0 q flop_stub
Xloadqb vdd 0 qb flop_stub

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
setplot const

* Codes run from -31 to +31. The first is searched over +-150 mV, every later one over a
* 10 mV window from -3 to +7 mV around the last threshold, and again over +-150 mV when
* it lands on that window's edge, so a large or backward step is still found.
* The first edge sees 50 mV below the window, so every decision starts from q = 0.
* The decision is read just before the third edge, because near the threshold the latch
* takes long to leave balance.
let count = 63
let thresholds = vector(63)
let last = 0
let k = 0
while k < count
  let code = k - 31
  let magnitude = abs(code)
  let sign = 0
  if code < 0
    let sign = 1
  end
  let bits = vector(6)
  let rest = magnitude
  let j = 0
  while j < 5
    let bits[j] = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let j = j + 1
  end
  let bits[5] = sign
  let level0 = bits[0]*$supply
  let level1 = bits[1]*$supply
  let level2 = bits[2]*$supply
  let level3 = bits[3]*$supply
  let level4 = bits[4]*$supply
  let level5 = bits[5]*$supply
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  alter vt5 dc = $&level5

  let wide = 1
  let steps = 14
  if k > 0
    let wide = 0
    let steps = 7
  end
  let attempt = 0
  while attempt < 2
    let lo = -0.15
    let hi = 0.15
    if wide = 0
      let lo = last - 0.003
      let hi = last + 0.007
    end
    let lo_start = lo
    let hi_start = hi
    let before = lo - 0.05
    let n = 0
    while n < steps
      let mid = (lo + hi)/2
      let vp = 1.35 + mid/2
      let vn = 1.35 - mid/2
      let pb = 1.35 + before/2
      let nb = 1.35 - before/2
      alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
      alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
      tran 2p 2.1n
      meas tran qhigh find v(q) at=2.05n
      meas tran qlow find v(qb) at=2.05n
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
    let attempt = 2
    if hi = hi_start
      let attempt = 1
    end
    if lo = lo_start
      let attempt = 1
    end
    if attempt = 1
      if wide = 1
        echo "threshold search left the window at code $&code"
        quit 1
      end
      let wide = 1
      let steps = 14
    end
  end
  let last = (lo + hi)/2
  let thresholds[k] = 1000*last
  let k = k + 1
end

* code 0 again after a one
* The band between the two histories is the hysteresis, and its centre is the offset.
let level5 = 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
let lo = thresholds[31]/1000 - 0.008
let hi = thresholds[31]/1000 + 0.002
let before = hi + 0.05
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  let vp = 1.35 + mid/2
  let vn = 1.35 - mid/2
  let pb = 1.35 + before/2
  let nb = 1.35 - before/2
  alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
  alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
  tran 2p 2.1n
  meas tran qhigh find v(q) at=2.05n
  meas tran qlow find v(qb) at=2.05n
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
let steps = thresholds[1,62] - thresholds[0,61]
let threshold_mv = (thresholds[31] + after_one)/2
let threshold_max_mv = thresholds[62]
let threshold_min_mv = thresholds[0]
let trim_step_max_mv = vecmax(abs(steps))
let trim_step_min_mv = vecmin(abs(steps))
let trim_range_mv = threshold_max_mv
if -threshold_min_mv < trim_range_mv
  let trim_range_mv = -threshold_min_mv
end
let trim_nonmonotonic = 0
let k = 0
while k < 62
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
print thresholds > thresholds.txt
.endc
