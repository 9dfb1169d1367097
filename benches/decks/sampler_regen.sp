* sampler regeneration time constant and the smallest input that its demux capture takes in time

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

* ckd and ckdb, each through 100 ohm and two inverters
* ckd rises near 0.14 and 1.14 ns and ckdb 500 ps later. The runs below move ckd's second
* rising edge, or hold ckd high to the end, and keep every other edge in place.
Vckd ckd0 0 pwl(0 0 100p 0 140p {vdd} 600p {vdd} 640p 0 1100p 0 1140p {vdd} 1600p {vdd} 1640p 0)
Rckd ckd0 ckd1 100
XMdp1 ckd2 ckd1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn1 ckd2 ckd1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2 ckd ckd2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMdn2 ckd ckd2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vckdb ckdb0 0 pwl(0 {vdd} 100p {vdd} 140p 0 600p 0 640p {vdd} 1100p {vdd} 1140p 0 1600p 0 1640p {vdd})
Rckdb ckdb0 ckdb1 100
XMbp1 ckdb2 ckdb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn1 ckdb2 ckdb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp2 ckdb ckdb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMbn2 ckdb ckdb2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* D0's sampler and its demux, which captures on ckdb; the word clock is held low
Xdut vdds 0 inp inn ckd q qb 0 0 0 0 0 0 0 0 sampler
Xdm vdd 0 q ckdb ckdb 0 w0 w1 w2 w3 demux

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
let half_op = supply_op/2
set half = $&half_op
setplot const

* ckd held high from its second rising edge
let high = $supply
alter @vckd[pwl] = [ 0 0 100p 0 140p $&high 600p $&high 640p 0 1100p 0 1140p $&high 2100p $&high ]

* balance point after a zero
* With ckd held high every decision finishes, so this is where the latch balances, 14 halvings
* of +-4 mV.
let lo = -0.004
let hi = 0.004
let n = 0
while n < 14
  let mid = (lo + hi)/2
  let vp = 1.35 + mid/2
  let vn = 1.35 - mid/2
  let pb = 1.35 + (mid - 0.05)/2
  let nb = 1.35 - (mid - 0.05)/2
  alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
  alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
  tran 5p 2.05n
  meas tran qhigh find v(q) at=2.0n
  meas tran qlow find v(qb) at=2.0n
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
if hi > 0.00399
  echo "balance point search left its window"
  quit 1
end
if lo < -0.00399
  echo "balance point search left its window"
  quit 1
end
let balance = (lo + hi)/2

* clock to q at 1, 0.1 and 0.01 mV above the balance point
let delays = vector(3)
let k = 0
foreach microvolts 1000 100 10
  let level = balance + $microvolts*1e-6
  let vp = 1.35 + level/2
  let vn = 1.35 - level/2
  let pb = 1.35 + (level - 0.05)/2
  let nb = 1.35 - (level - 0.05)/2
  alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
  alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
  tran 2p 2.05n
  meas tran edge when v(ckd)=$half rise=2
  meas tran output when v(q)=$half rise=1 td=1.1n
  let delays[k] = output - edge
  setplot const
  destroy all
  let k = k + 1
end

* Each tenth of the input adds tau ln 10, and the lower decade sits deepest in the small-signal
* regime. The upper one is printed as a check.
let regen_tau_ps = 1e12*(delays[2] - delays[1])/ln(10)
let regen_tau_upper_ps = 1e12*(delays[1] - delays[0])/ln(10)
let clk_to_q_100uv_ps = 1e12*delays[1]
if regen_tau_ps <= 0
  echo "clock to q did not grow as the input fell"
  quit 1
end

* latest decision that the capture takes
* ckd's second rising edge stays put, and its falling edge moves by shift together with ckdb's
* rising edge, which is the capture edge. Nothing before the fall changes, so the decision at
* 0.1 mV keeps its clock to q. At the shift where the capture starts to take it, the window is
* just long enough, so the deadline of the usual 500 ps window is the clock to q less that shift.
let level = balance + 100e-6
let vp = 1.35 + level/2
let vn = 1.35 - level/2
let pb = 1.35 + (level - 0.05)/2
let nb = 1.35 - (level - 0.05)/2
alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
let short = -300e-12
let long = 300e-12
let n = 0
while n < 10
  let shift = (short + long)/2
  let fall = 1600e-12 + shift
  let bottom = fall + 40e-12
  alter @vckd[pwl] = [ 0 0 100p 0 140p $&high 600p $&high 640p 0 1100p 0 1140p $&high $&fall $&high $&bottom 0 ]
  alter @vckdb[pwl] = [ 0 $&high 100p $&high 140p 0 600p 0 640p $&high 1100p $&high 1140p 0 $&fall 0 $&bottom $&high ]
  tran 5p 2.55n
  meas tran captured find v(xdm.c) at=2.5n
  set taken = $&captured
  setplot const
  destroy all
  if $taken > $half
    let long = shift
  else
    let short = shift
  end
  let n = n + 1
end
if short < -299e-12
  echo "the capture took the decision in the shortest window"
  quit 1
end
if long > 299e-12
  echo "the capture missed the decision in the longest window"
  quit 1
end
let capture_deadline_ps = clk_to_q_100uv_ps - 1e12*(short + long)/2

* The input whose clock to q reaches the deadline, 0.1 mV scaled by e per tau of slack.
let late_input_mv = 0.1*exp(-(capture_deadline_ps - clk_to_q_100uv_ps)/regen_tau_ps)

echo "regen_tau_ps = $&regen_tau_ps"
echo "regen_tau_upper_ps = $&regen_tau_upper_ps"
echo "clk_to_q_100uv_ps = $&clk_to_q_100uv_ps"
echo "capture_deadline_ps = $&capture_deadline_ps"
echo "late_input_mv = $&late_input_mv"
.endc
