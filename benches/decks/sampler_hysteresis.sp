* sampler hysteresis and kickback at trim code 0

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

Xdut vdds 0 inp inn clk q qb 0 0 0 0 0 0 0 0 sampler
Xloadq vdd 0 q flop_stub
Xloadqb vdd 0 qb flop_stub

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
setplot const

* threshold after a zero and after a one
* The first edge sees 50 mV beyond the window on the side that sets the history.
let found = vector(2)
let history = 0
while history < 2
  let lo = -0.01
  let hi = 0.01
  let before = lo - 0.05
  if history = 1
    let before = hi + 0.05
  end
  let n = 0
  while n < 10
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
* A 2 mV input follows a -50 mV decision, so the latch regenerates toward the other side.
* The figure is the largest differential error at the pins from the edge to the next edge.
alter @vinp[pwl] = [ 0 1.325 600p 1.325 620p 1.351 ]
alter @vinn[pwl] = [ 0 1.375 600p 1.375 620p 1.349 ]
tran 1p 2.1n
let error = (v(inp) - v(inn)) - (v(ip) - v(in))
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
