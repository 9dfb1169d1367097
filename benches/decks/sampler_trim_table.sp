* sampler threshold at nine trim codes for the model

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

* clock through two inverters, rising edges near 0.14 and 1.14 ns
Vck ck0 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
Rck ck0 ck1 100
XMp1 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 clk ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMn2 clk ck2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

Vt7 t7 0 0
Vt6 t6 0 pwl(0 0 1 0)
Vt5 t5 0 pwl(0 0 1 0)
Vt4 t4 0 pwl(0 0 1 0)
Vt3 t3 0 pwl(0 0 1 0)
Vt2 t2 0 pwl(0 0 1 0)
Vt1 t1 0 pwl(0 0 1 0)
Vt0 t0 0 pwl(0 0 1 0)

Xdut vdds 0 inp inn clk q qb t7 t6 t5 t4 t3 t2 t1 t0 sampler
Xloadq vdd 0 q flop_stub

.control
set num_threads=1
save v(vdd) v(q) v(qb)
op
let supply_op = v(vdd)
set supply = $&supply_op
setplot const

* table
* Figures trim_table_m127_mv to trim_table_p127_mv are the thresholds after a zero at nine codes,
* each bisected to 0.125 mV or finer in a window around a guess. Code 0 is looked for near zero
* and code 32 at 0.55 to 0.95 mV a code, each further positive code is extrapolated from the two
* before it, and each negative code is mirrored about code 0. A search that ends on the edge of
* its window is repeated over +-200 mV. Runs take 10 ps steps, as in sampler_trim, which move
* the thresholds at code +-127 outward by 0.3 mV against 5 ps.
let codes = vector(9)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 64
let codes[3] = 96
let codes[4] = 127
let codes[5] = -32
let codes[6] = -64
let codes[7] = -96
let codes[8] = -127
let found = vector(9)
let entry = 0
while entry < 9
  let code = codes[entry]
  let magnitude = abs(code)
  let bits = vector(8)
  let rest = magnitude
  let j = 0
  while j < 7
    let bits[j] = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let j = j + 1
  end
  let bits[7] = 0
  if code < 0
    let bits[7] = 1
  end
  let level0 = bits[0]*$supply
  let level1 = bits[1]*$supply
  let level2 = bits[2]*$supply
  let level3 = bits[3]*$supply
  let level4 = bits[4]*$supply
  let level5 = bits[5]*$supply
  let level6 = bits[6]*$supply
  let level7 = bits[7]*$supply
  alter @vt0[pwl] = [ 0 $&level0 1 $&level0 ]
  alter @vt1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vt2[pwl] = [ 0 $&level2 1 $&level2 ]
  alter @vt3[pwl] = [ 0 $&level3 1 $&level3 ]
  alter @vt4[pwl] = [ 0 $&level4 1 $&level4 ]
  alter @vt5[pwl] = [ 0 $&level5 1 $&level5 ]
  alter @vt6[pwl] = [ 0 $&level6 1 $&level6 ]
  alter vt7 dc = $&level7

  * window around the guess
  let guess = 0
  let width = 1.5e-3
  let halvings = 5
  if entry = 1
    let guess = found[0] + 24e-3
    let width = 6.4e-3
    let halvings = 7
  end
  if entry = 2
    let guess = 2*found[1] - found[0]
    let width = 2e-3
  end
  if entry = 3
    let guess = 2*found[2] - found[1]
    let width = 2e-3
  end
  if entry = 4
    let guess = found[3] + (found[3] - found[2])*31/32
    let width = 2e-3
  end
  if entry > 4
    let mirror = entry - 4
    let guess = 2*found[0] - found[mirror]
    let width = 1e-3
    let halvings = 4
  end

  let searching = 1
  while searching > 0
    let lo = guess - width
    let hi = guess + width
    let n = 0
    while n < halvings
      let mid = (lo + hi)/2
      let vp = mid/2
      let vn = -mid/2
      let pb = (mid - 0.01)/2
      let nb = -(mid - 0.01)/2
      alter @vinp[pwl] = [ 0 $&pb 600p $&pb 620p $&vp ]
      alter @vinn[pwl] = [ 0 $&nb 600p $&nb 620p $&vn ]
      tran 10p 1.8n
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
    let searching = 0
    let edge = 0
    if lo < guess - 0.99*width
      let edge = 1
    end
    if hi > guess + 0.99*width
      let edge = 1
    end
    if edge > 0
      if width > 0.1
        echo "threshold search ended on the +-200 mV window edge at code $&code"
        quit 1
      end
      let guess = 0
      let width = 0.2
      let halvings = 12
      let searching = 1
    end
  end
  let found[entry] = (lo + hi)/2
  let entry = entry + 1
end

let m127 = 1000*found[8]
let m96 = 1000*found[7]
let m64 = 1000*found[6]
let m32 = 1000*found[5]
let zero = 1000*found[0]
let p32 = 1000*found[1]
let p64 = 1000*found[2]
let p96 = 1000*found[3]
let p127 = 1000*found[4]
echo "trim_table_m127_mv = $&m127"
echo "trim_table_m96_mv = $&m96"
echo "trim_table_m64_mv = $&m64"
echo "trim_table_m32_mv = $&m32"
echo "trim_table_0_mv = $&zero"
echo "trim_table_p32_mv = $&p32"
echo "trim_table_p64_mv = $&p64"
echo "trim_table_p96_mv = $&p96"
echo "trim_table_p127_mv = $&p127"
.endc
