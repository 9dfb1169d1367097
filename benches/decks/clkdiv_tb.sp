* clkdiv testbench

* supplies, one source per divider for its current
Vdd vdd 0 {vdd}
Vdiv1 vdd1 0 {vdd}
Vdiv2 vdd2 0 {vdd}

* 1 GHz complementary clocks, 50 ps edges behind a driver resistance
Vck sck 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rck sck ck 100
Vckb sckb 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
Rckb sckb ckb 100

* one clock pin of a flop group, a unit inverter with its own load
.subckt clock_pin vdd vss in
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cout out vss 10f
.ends clock_pin

* word clock load: four demux pins, 16 logic flops and 50 fF of route
.subckt word_clock_load vdd vss ck250
X1 vdd vss ck250 clock_pin
X2 vdd vss ck250 clock_pin
X3 vdd vss ck250 clock_pin
X4 vdd vss ck250 clock_pin
X5 vdd vss ck250 clock_pin
X6 vdd vss ck250 clock_pin
X7 vdd vss ck250 clock_pin
X8 vdd vss ck250 clock_pin
X9 vdd vss ck250 clock_pin
X10 vdd vss ck250 clock_pin
X11 vdd vss ck250 clock_pin
X12 vdd vss ck250 clock_pin
X13 vdd vss ck250 clock_pin
X14 vdd vss ck250 clock_pin
X15 vdd vss ck250 clock_pin
X16 vdd vss ck250 clock_pin
X17 vdd vss ck250 clock_pin
X18 vdd vss ck250 clock_pin
X19 vdd vss ck250 clock_pin
X20 vdd vss ck250 clock_pin
Croute ck250 vss 50f
.ends word_clock_load

* two dividers from opposite start states (counter 00 and 11)
Xdiv1 vdd1 0 ck ckb ck500_1 ck250_1 clkdiv
Xload1 vdd 0 ck250_1 word_clock_load
Cl500_1 ck500_1 0 10f
Xdiv2 vdd2 0 ck ckb ck500_2 ck250_2 clkdiv
Xload2 vdd 0 ck250_2 word_clock_load
Cl500_2 ck500_2 0 10f
.ic v(xdiv1.xa.s)=0 v(xdiv1.xb.s)=0 v(xdiv2.xa.s)={vdd} v(xdiv2.xb.s)={vdd}

.control
set num_threads=1
save v(vdd) v(ck) v(ck250_1) v(ck250_2) v(ck500_1) v(ck500_2) i(vdiv1)
tran 1p 12n 0 10p

meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply/2
let failures = 0
let delay_max = 0
let delay_min = 1
let period4_max = 0
let period4_min = 1
let period2_max = 0
let period2_min = 1

* delay over the second and third word clock of each divider, and the ck500 period over four
* cycles, because its rising edges come alternately from a rising and a falling counter bit
foreach unit 1 2
  let k = 2
  while k <= 3
    meas tran t250 when v(ck250_$unit)=$&vhalf rise=$&k
    let tback = t250 - 1n
    meas tran tck when v(ck)=$&vhalf rise=1 td=$&tback
    let delay = t250 - tck
    if delay > delay_max
      let delay_max = delay
    end
    if delay < delay_min
      let delay_min = delay
    end
    let k = k + 1
  end
  meas tran first250 when v(ck250_$unit)=$&vhalf rise=2
  meas tran last250 when v(ck250_$unit)=$&vhalf rise=3
  let period = last250 - first250
  if period > period4_max
    let period4_max = period
  end
  if period < period4_min
    let period4_min = period
  end
  meas tran first500 when v(ck500_$unit)=$&vhalf rise=2
  meas tran last500 when v(ck500_$unit)=$&vhalf rise=6
  let period = (last500 - first500)/4
  if period > period2_max
    let period2_max = period
  end
  if period < period2_min
    let period2_min = period
  end

  * the count must run from the start state
  meas tran early250 when v(ck250_$unit)=$&vhalf rise=1
  if early250 > 5n
    echo "clkdiv check failed: divider $unit starts late"
    let failures = failures + 1
  end
  let start_$unit = early250
end

* the start states must really differ, by two ck cycles
let start_offset_ns = abs(start_1 - start_2)*1e9
if abs(start_offset_ns - 2) > 0.01
  let failures = failures + 1
end

* supply of one divider over two word clocks
meas tran idiv avg i(vdiv1) from=4n to=12n

let ck250_delay_ps = delay_max*1e12
let ck250_delay_spread_ps = (delay_max - delay_min)*1e12
let ck250_period_ns = period4_max*1e9
let ck500_period_ns = period2_max*1e9
let supply_ua = -idiv*1e6
if abs(period4_max - 4n) > 2p
  let failures = failures + 1
end
if abs(period4_min - 4n) > 2p
  let failures = failures + 1
end
if abs(period2_max - 2n) > 2p
  let failures = failures + 1
end
if abs(period2_min - 2n) > 2p
  let failures = failures + 1
end
if delay_min < 0
  let failures = failures + 1
end
echo "ck250_delay_ps = $&ck250_delay_ps"
echo "ck250_delay_spread_ps = $&ck250_delay_spread_ps"
echo "ck250_period_ns = $&ck250_period_ns"
echo "ck500_period_ns = $&ck500_period_ns"
echo "supply_ua = $&supply_ua"
echo "start_offset_ns = $&start_offset_ns"
echo "start_state_failures = $&failures"
if failures > 0
  echo "clkdiv check failed"
end
.endc
