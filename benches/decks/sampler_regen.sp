* sampler regeneration time constant and the smallest input that its demux capture takes in time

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
Vinp inp ctlep pwl(0 -0.005 600p -0.005 620p 0)
Vinn inn ctlen pwl(0 0.005 600p 0.005 620p 0)
Cwsp inp 0 30f
Cwsn inn 0 30f

* the other three samplers as input load
Xd1 vdd 0 inp inn sampler_input
Xe0 vdd 0 inp inn sampler_input
Xe1 vdd 0 inp inn sampler_input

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
save v(vdd) v(q) v(qb) v(ckd) v(xdm.c)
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
* With ckd held high every decision finishes, so this is where the latch balances, 9 halvings
* of -1 to +1.5 mV, which leave 5 uV. The balance point moves with the time step by several uV,
* so every run of this deck takes the same 10 ps steps.
let lo = -0.001
let hi = 0.0015
let n = 0
while n < 9
  let mid = (lo + hi)/2
  let vp = mid/2
  let vn = -mid/2
  let pb = (mid - 0.01)/2
  let nb = -(mid - 0.01)/2
  alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
  alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
  tran 10p 2.05n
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
if hi > 0.00149
  echo "balance point search left its window"
  quit 1
end
if lo < -0.00099
  echo "balance point search left its window"
  quit 1
end
let balance = (lo + hi)/2
let balance_mv = 1000*balance

* clock to q at 1 and 0.1 mV above the balance point
* Each tenth of the input adds tau ln 10. The decade from 1 to 0.1 mV is the one that the late
* inputs of the slow corners lie in, and it needs the balance point only to a few uV.
let delays = vector(2)
let k = 0
foreach microvolts 1000 100
  let level = balance + $microvolts*1e-6
  let vp = level/2
  let vn = -level/2
  let pb = (level - 0.01)/2
  let nb = -(level - 0.01)/2
  alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
  alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
  tran 10p 2.05n
  meas tran edge when v(ckd)=$half rise=2
  meas tran output when v(q)=$half rise=1 td=1.1n
  let delays[k] = output - edge
  setplot const
  destroy all
  let k = k + 1
end
let regen_tau_ps = 1e12*(delays[1] - delays[0])/ln(10)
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
* The deadline lies near 470 ps at every corner, so five halvings of +-48 ps around it leave
* 3 ps, and each run stops 650 ps after the capture edge.
let level = balance + 100e-6
let vp = level/2
let vn = -level/2
let pb = (level - 0.01)/2
let nb = -(level - 0.01)/2
alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
let centre = clk_to_q_100uv_ps*1e-12 - 470e-12
let short = centre - 48e-12
let long = centre + 48e-12
let n = 0
while n < 5
  let shift = (short + long)/2
  let fall = 1600e-12 + shift
  let bottom = fall + 40e-12
  let reading = fall + 600e-12
  let ending = fall + 650e-12
  alter @vckd[pwl] = [ 0 0 100p 0 140p $&high 600p $&high 640p 0 1100p 0 1140p $&high $&fall $&high $&bottom 0 ]
  alter @vckdb[pwl] = [ 0 $&high 100p $&high 140p 0 600p 0 640p $&high 1100p $&high 1140p 0 $&fall 0 $&bottom $&high ]
  tran 10p $&ending
  meas tran captured find v(xdm.c) at=$&reading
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
if short < centre - 47e-12
  echo "the capture took the decision in the shortest window"
  quit 1
end
if long > centre + 47e-12
  echo "the capture missed the decision in the longest window"
  quit 1
end
let capture_deadline_ps = clk_to_q_100uv_ps - 1e12*(short + long)/2

* The input whose clock to q reaches the deadline, 0.1 mV scaled by e per tau of slack.
let late_input_mv = 0.1*exp(-(capture_deadline_ps - clk_to_q_100uv_ps)/regen_tau_ps)

echo "balance_mv = $&balance_mv"
echo "regen_tau_ps = $&regen_tau_ps"
echo "clk_to_q_100uv_ps = $&clk_to_q_100uv_ps"
echo "capture_deadline_ps = $&capture_deadline_ps"
echo "late_input_mv = $&late_input_mv"
.endc
