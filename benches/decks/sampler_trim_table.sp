* sampler threshold at nine trim codes for the model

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
Vt6 t6 0 pwl(0 0 1 0)
Vt5 t5 0 pwl(0 0 1 0)
Vt4 t4 0 pwl(0 0 1 0)
Vt3 t3 0 pwl(0 0 1 0)
Vt2 t2 0 pwl(0 0 1 0)
Vt1 t1 0 pwl(0 0 1 0)
Vt0 t0 0 pwl(0 0 1 0)

Xdut vdds 0 inp inn clk q qb t7 t6 t5 t4 t3 t2 t1 t0 sampler
Xloadq vdd 0 q flop_stub
Xloadqb vdd 0 qb flop_stub

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply = $&supply_op
setplot const

* table
* Figures trim_table_m127_mv, _m96, _m64, _m32, _0, _p32, _p64, _p96 and _p127 are the
* thresholds after a zero at codes -127 to +127, found as in sampler_trim by 13 halvings
* of +-200 mV, which leaves 0.05 mV.
let table = vector(9)
let entry = 0
foreach code -127 -96 -64 -32 0 32 64 96 127
  let magnitude = abs($code)
  let sign = 0
  if $code < 0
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
  alter @vt0[pwl] = [ 0 $&level0 1 $&level0 ]
  alter @vt1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vt2[pwl] = [ 0 $&level2 1 $&level2 ]
  alter @vt3[pwl] = [ 0 $&level3 1 $&level3 ]
  alter @vt4[pwl] = [ 0 $&level4 1 $&level4 ]
  alter @vt5[pwl] = [ 0 $&level5 1 $&level5 ]
  alter @vt6[pwl] = [ 0 $&level6 1 $&level6 ]
  alter vt7 dc = $&level7

  let lo = -0.2
  let hi = 0.2
  let n = 0
  while n < 13
    let mid = (lo + hi)/2
    let vp = 1.35 + mid/2
    let vn = 1.35 - mid/2
    let pb = 1.35 + (mid - 0.05)/2
    let nb = 1.35 - (mid - 0.05)/2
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
  if abs(lo + hi) > 0.398
    echo "threshold search ended on the +-200 mV window edge at code $code"
    quit 1
  end
  let table[entry] = 500*(lo + hi)
  let entry = entry + 1
end

let m127 = table[0]
let m96 = table[1]
let m64 = table[2]
let m32 = table[3]
let zero = table[4]
let p32 = table[5]
let p64 = table[6]
let p96 = table[7]
let p127 = table[8]
echo "trim_table_m127_mv = $&m127"
echo "trim_table_m96_mv = $&m96"
echo "trim_table_m64_mv = $&m64"
echo "trim_table_m32_mv = $&m32"
echo "trim_table_0_mv = $&zero"
echo "trim_table_p32_mv = $&p32"
echo "trim_table_p64_mv = $&p64"
echo "trim_table_p96_mv = $&p96"
echo "trim_table_p127_mv = $&p127"

* settling after a trim change
* Every magnitude bit rises at once in a precharge phase with the clock running, which is the
* largest charge that the unit gates move onto pbias. trim_settle_ns runs from the bits' edge
* to the first clock edge after which pbias stays within 0.1 mV of its value 49 ns later.
alter vt7 dc = 0
let high = $supply
alter @vt0[pwl] = [ 0 0 10.6n 0 10.7n $&high ]
alter @vt1[pwl] = [ 0 0 10.6n 0 10.7n $&high ]
alter @vt2[pwl] = [ 0 0 10.6n 0 10.7n $&high ]
alter @vt3[pwl] = [ 0 0 10.6n 0 10.7n $&high ]
alter @vt4[pwl] = [ 0 0 10.6n 0 10.7n $&high ]
alter @vt5[pwl] = [ 0 0 10.6n 0 10.7n $&high ]
alter @vt6[pwl] = [ 0 0 10.6n 0 10.7n $&high ]
let level = 1.35 - 0.025
alter @vinp[pwl] = [ 0 $&level 1 $&level ]
let level = 1.35 + 0.025
alter @vinn[pwl] = [ 0 $&level 1 $&level ]
tran 5p 60n
let samples = vector(49)
let k = 0
while k < 49
  let instant = (k + 11)*1e-9 + 0.09e-9
  meas tran sampled find v(xdut.pbias) at=$&instant
  let samples[k] = sampled
  let k = k + 1
end
let final = samples[48]
if abs(samples[44] - final) > 0.02e-3
  echo "pbias had not settled 48 ns after the trim change"
  quit 1
end
let last = 0
let k = 0
while k < 49
  if abs(samples[k] - final) > 0.1e-3
    let last = k + 1
  end
  let k = k + 1
end
let trim_settle_ns = last + 11.09 - 10.65
echo "trim_settle_ns = $&trim_settle_ns"
.endc
