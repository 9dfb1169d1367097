* sampler hysteresis and kickback at trim code 0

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
* stage's output impedance, and the control language's 6 digits resolve it finely.
Vinp inp ctlep pwl(0 -0.005 600p -0.005 620p 0)
Vinn inn ctlen pwl(0 0.005 600p 0.005 620p 0)
Cwsp inp 0 30f
Cwsn inn 0 30f

* the other three samplers as input load
Xd1 vdd 0 inp inn sampler_input
Xe0 vdd 0 inp inn sampler_input
Xe1 vdd 0 inp inn sampler_input

* clock through two inverters, rising edges near 0.14, 1.14 and 2.14 ns
Vck ck0 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
Rck ck0 ck1 100
XMp1 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 clk ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMn2 clk ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

Xdut vdds 0 inp inn clk q qb 0 0 0 0 0 0 0 0 sampler
Xloadq vdd 0 q flop_stub

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
setplot const

* threshold after a zero and after a one
* The first edge sees 10 mV beyond the level on the side that sets the history. A larger step
* leaves more of the CTLE's settling tail in the test decision (see the sampler note).
let found = vector(2)
let history = 0
while history < 2
  let lo = -0.01
  let hi = 0.01
  let n = 0
  while n < 10
    let mid = (lo + hi)/2
    let before = mid - 0.01
    if history = 1
      let before = mid + 0.01
    end
    let vp = mid/2
    let vn = -mid/2
    let pb = before/2
    let nb = -before/2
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
  if hi > 0.0099
    echo "hysteresis search left the window"
    quit 1
  end
  if lo < -0.0099
    echo "hysteresis search left the window"
    quit 1
  end
  let found[history] = 500*(lo + hi)
  let history = history + 1
end
let hysteresis_mv = found[0] - found[1]

* kickback
* A 2 mV input follows a -10 mV decision, so the latch regenerates toward the other side.
* The figure is the largest differential error at the pins from the edge to the next edge, which
* is the stage 2 output's differential.
alter @vinp[pwl] = [ 0 -0.005 600p -0.005 620p 0.001 ]
alter @vinn[pwl] = [ 0 0.005 600p 0.005 620p -0.001 ]
tran 1p 2.1n
let error = v(ctlep) - v(ctlen)
meas tran kick_high max error from=1.05n to=2.05n
meas tran kick_low min error from=1.05n to=2.05n
let kickback_mv = 1000*kick_high
if -kick_low > kick_high
  let kickback_mv = -1000*kick_low
end
meas tran qend find v(q) at=2.05n
if qend < $supply/2
  echo "kickback run did not set q"
  quit 1
end

echo "hysteresis_mv = $&hysteresis_mv"
echo "kickback_mv = $&kickback_mv"
.endc
