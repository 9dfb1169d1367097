* sampler aperture delay, clock to q and supply current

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
* The input step is placed by the bisection.
Vinp inp ctlep pwl(0 -0.2 1n -0.2)
Vinn inn ctlen pwl(0 0.2 1n 0.2)
Cwsp inp 0 30f
Cwsn inn 0 30f

* the other three samplers as input load
Xd1 vdd 0 inp inn sampler_input
Xe0 vdd 0 inp inn sampler_input
Xe1 vdd 0 inp inn sampler_input

* clock through two inverters, rising edges near 0.2, 1.2 and 2.2 ns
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
save v(vdd) v(clk) v(inp) v(inn) v(q) v(qb) i(vsup)
op
let supply_op = v(vdd)
set supply = $&supply_op
setplot const

* aperture by bisection on the step time
* q is read just before the third edge, because a step close to the sampling instant leaves
* the latch near balance and it can take well over 300 ps to decide at the slow corners.
* The step time is taken where v(inp,inn) crosses zero at the pins, so the source network
* is not counted. These runs stop short of the third clock edge, because at ff_cold a run
* that holds a late decision across that edge can stop with a timestep error. Eleven halvings
* of 200 ps leave 0.1 ps. Runs take 10 ps steps, which move the aperture by about 0.1 ps
* against 2 ps.
* The step goes from -400 to +400 mV in 220 ps around the time under test. At the pins that is
* about the swing and the crossing slope of the data at the samplers in the lane (3.4 against
* 3.3 mV/ps at ss_cold). The aperture moves by a few ps with the step's size and slope.
let early = 1.15e-9
let late = 1.35e-9
let n = 0
while n < 11
  let centre = (early + late)/2
  let start = centre - 110e-12
  let finish = centre + 110e-12
  alter @vinp[pwl] = [ 0 -0.2 $&start -0.2 $&finish 0.2 ]
  alter @vinn[pwl] = [ 0 0.2 $&start 0.2 $&finish -0.2 ]
  tran 10p 2.06n
  meas tran qhigh find v(q) at=2.04n
  meas tran qlow find v(qb) at=2.04n
  let decision = qhigh - qlow
  set decided = $&decision
  setplot const
  destroy all
  if $decided > 0
    let early = centre
  else
    let late = centre
  end
  let n = n + 1
end
if early < 1.151e-9
  echo "aperture search did not bracket"
  quit 1
end
if late > 1.349e-9
  echo "aperture search did not bracket"
  quit 1
end

* crossing times at the flip point
let centre = (early + late)/2
let start = centre - 110e-12
let finish = centre + 110e-12
alter @vinp[pwl] = [ 0 -0.2 $&start -0.2 $&finish 0.2 ]
alter @vinn[pwl] = [ 0 0.2 $&start 0.2 $&finish -0.2 ]
tran 10p 2.06n
let half = $supply/2
meas tran clock_edge when v(clk)=half rise=2
let differential = v(inp) - v(inn)
meas tran input_zero when differential=0 cross=1
let aperture_ps = (input_zero - clock_edge)*1e12
set aperture = $&aperture_ps
setplot const
destroy all

* clk to q with 2 mV and 10 mV, after the opposite decision in both directions
foreach millivolts 2 10
  let high = $millivolts/2000
  let low = -$millivolts/2000
  alter @vinp[pwl] = [ 0 -0.025 0.6n -0.025 0.62n $&high 1.6n $&high 1.62n $&low ]
  alter @vinn[pwl] = [ 0 0.025 0.6n 0.025 0.62n $&low 1.6n $&low 1.62n $&high ]
  tran 2p 3n
  let half = $supply/2
  meas tran edge_rise when v(clk)=half rise=2
  meas tran q_rise when v(q)=half rise=1 from=1.1n
  meas tran edge_fall when v(clk)=half rise=3
  meas tran q_fall when v(q)=half fall=1 from=2.1n
  let delay_rise = q_rise - edge_rise
  let delay_fall = q_fall - edge_fall
  let delay = 1e12*delay_rise
  if delay_fall > delay_rise
    let delay = 1e12*delay_fall
  end
  set delay$millivolts = $&delay
  meas tran supply_mean avg i(vsup) from=0.15n to=2.15n
  let supply_ua = -1e6*supply_mean
  set supply_current = $&supply_ua
  setplot const
  destroy all
end

echo "aperture_ps = $aperture"
echo "clk_to_q_ps = $delay2"
echo "clk_to_q_10mv_ps = $delay10"
echo "supply_ua = $supply_current"
.endc
