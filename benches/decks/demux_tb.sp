* demux testbench

* supplies, one source per demux for its current
Vdd vdd 0 {vdd}
Vdiv vddiv 0 {vdd}
VD0 vddd0 0 {vdd}
VD1 vddd1 0 {vdd}
VE0 vdde0 0 {vdd}
VE1 vdde1 0 {vdd}

* 1 GHz complementary clocks, 50 ps edges behind a driver resistance
Vck sck 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rck sck ck 100
Vckb sckb 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
Rckb sckb ckb 100

* sampler outputs, bits changing 250 ps after their sampling edge
* d0 follows ck and d1 follows ckb. Both carry PRBS7 (x^7 + x^6 + 1 from the all-ones state),
* d0 its bits 10 to 61 and d1 its bits 60 to 111, one bit per ck cycle.
Vdata0 sd0 0 pwl(
+ 0.000n 0 2.750n 0 2.800n {vdd} 4.750n {vdd} 4.800n 0 8.750n 0
+ 8.800n {vdd} 9.750n {vdd} 9.800n 0 10.750n 0 10.800n {vdd} 11.750n {vdd}
+ 11.800n 0 14.750n 0 14.800n {vdd} 18.750n {vdd} 18.800n 0 20.750n 0
+ 20.800n {vdd} 21.750n {vdd} 21.800n 0 24.750n 0 24.800n {vdd} 25.750n {vdd}
+ 25.800n 0 26.750n 0 26.800n {vdd} 28.750n {vdd} 28.800n 0 30.750n 0
+ 30.800n {vdd} 33.750n {vdd} 33.800n 0 34.750n 0 34.800n {vdd} 35.750n {vdd}
+ 35.800n 0 36.750n 0 36.800n {vdd} 37.750n {vdd} 37.800n 0 39.750n 0
+ 39.800n {vdd} 44.750n {vdd} 44.800n 0 45.750n 0 45.800n {vdd} 46.750n {vdd}
+ 46.800n 0 50.750n 0 50.800n {vdd})
Rdata0 sd0 d0 1k
Vdata1 sd1 0 pwl(
+ 0.000n {vdd} 4.250n {vdd} 4.300n 0 7.250n 0 7.300n {vdd} 8.250n {vdd}
+ 8.300n 0 10.250n 0 10.300n {vdd} 11.250n {vdd} 11.300n 0 13.250n 0
+ 13.300n {vdd} 15.250n {vdd} 15.300n 0 16.250n 0 16.300n {vdd} 18.250n {vdd}
+ 18.300n 0 19.250n 0 19.300n {vdd} 20.250n {vdd} 20.300n 0 21.250n 0
+ 21.300n {vdd} 23.250n {vdd} 23.300n 0 24.250n 0 24.300n {vdd} 28.250n {vdd}
+ 28.300n 0 29.250n 0 29.300n {vdd} 31.250n {vdd} 31.300n 0 34.250n 0
+ 34.300n {vdd} 36.250n {vdd} 36.300n 0 37.250n 0 37.300n {vdd} 38.250n {vdd}
+ 38.300n 0 40.250n 0 40.300n {vdd} 41.250n {vdd} 41.300n 0 42.250n 0
+ 42.300n {vdd} 45.250n {vdd} 45.300n 0 46.250n 0 46.300n {vdd} 49.250n {vdd}
+ 49.300n 0 51.250n 0 51.300n {vdd})
Rdata1 sd1 d1 1k

* ck250 from the lane's divider
Xdiv vddiv 0 ck ckb ck500 ck250 clkdiv
Cl500 ck500 0 10f

* the lane's four demux cells on the word clock
* Outputs are named q<bit><cell><data>, with cell a for data and b for edge, data 0 for d0.
Xdd0 vddd0 0 d0 ckb ckb ck250 q0a0 q1a0 q2a0 q3a0 demux
Xde1 vdde1 0 d0 ckb ckb ck250 q0b0 q1b0 q2b0 q3b0 demux
Xdd1 vddd1 0 d1 ck ckb ck250 q0a1 q1a1 q2a1 q3a1 demux
Xde0 vdde0 0 d1 ck ckb ck250 q0b1 q1b1 q2b1 q3b1 demux

* logic inputs on the outputs
Cq0a0 q0a0 0 10f
Cq1a0 q1a0 0 10f
Cq2a0 q2a0 0 10f
Cq3a0 q3a0 0 10f
Cq0b0 q0b0 0 10f
Cq1b0 q1b0 0 10f
Cq2b0 q2b0 0 10f
Cq3b0 q3b0 0 10f
Cq0a1 q0a1 0 10f
Cq1a1 q1a1 0 10f
Cq2a1 q2a1 0 10f
Cq3a1 q3a1 0 10f
Cq0b1 q0b1 0 10f
Cq1b1 q1b1 0 10f
Cq2b1 q2b1 0 10f
Cq3b1 q3b1 0 10f

* one clock pin of a logic flop, a unit inverter with its own load
.subckt clock_pin vdd vss in
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cout out vss 10f
.ends clock_pin

* the rest of the word clock net, 16 logic flops and 50 fF of route
Xpin1 vdd 0 ck250 clock_pin
Xpin2 vdd 0 ck250 clock_pin
Xpin3 vdd 0 ck250 clock_pin
Xpin4 vdd 0 ck250 clock_pin
Xpin5 vdd 0 ck250 clock_pin
Xpin6 vdd 0 ck250 clock_pin
Xpin7 vdd 0 ck250 clock_pin
Xpin8 vdd 0 ck250 clock_pin
Xpin9 vdd 0 ck250 clock_pin
Xpin10 vdd 0 ck250 clock_pin
Xpin11 vdd 0 ck250 clock_pin
Xpin12 vdd 0 ck250 clock_pin
Xpin13 vdd 0 ck250 clock_pin
Xpin14 vdd 0 ck250 clock_pin
Xpin15 vdd 0 ck250 clock_pin
Xpin16 vdd 0 ck250 clock_pin
Cck250 ck250 0 50f

* setup sweep, a capture flop whose data arrives 10 ps later every cycle
Vsweep ssu 0 pwl(
+ 0.000n 0 0.750n 0 0.800n {vdd} 1.760n {vdd} 1.810n 0 2.770n 0
+ 2.820n {vdd} 3.780n {vdd} 3.830n 0 4.790n 0 4.840n {vdd} 5.800n {vdd}
+ 5.850n 0 6.810n 0 6.860n {vdd} 7.820n {vdd} 7.870n 0 8.830n 0
+ 8.880n {vdd} 9.840n {vdd} 9.890n 0 10.850n 0 10.900n {vdd} 11.860n {vdd}
+ 11.910n 0 12.870n 0 12.920n {vdd} 13.880n {vdd} 13.930n 0 14.890n 0
+ 14.940n {vdd} 15.900n {vdd} 15.950n 0 16.910n 0 16.960n {vdd} 17.920n {vdd}
+ 17.970n 0 18.930n 0 18.980n {vdd} 19.940n {vdd} 19.990n 0 20.950n 0
+ 21.000n {vdd} 21.960n {vdd} 22.010n 0 22.970n 0 23.020n {vdd} 23.980n {vdd}
+ 24.030n 0 24.990n 0 25.040n {vdd} 26.000n {vdd} 26.050n 0 27.010n 0
+ 27.060n {vdd} 28.020n {vdd} 28.070n 0 29.030n 0 29.080n {vdd} 30.040n {vdd}
+ 30.090n 0 31.050n 0 31.100n {vdd} 32.060n {vdd} 32.110n 0 33.070n 0
+ 33.120n {vdd} 34.080n {vdd} 34.130n 0 35.090n 0 35.140n {vdd} 36.100n {vdd}
+ 36.150n 0 37.110n 0 37.160n {vdd} 38.120n {vdd} 38.170n 0 39.130n 0
+ 39.180n {vdd} 40.140n {vdd} 40.190n 0 41.150n 0 41.200n {vdd} 42.160n {vdd}
+ 42.210n 0 43.170n 0 43.220n {vdd} 44.180n {vdd} 44.230n 0 45.190n 0
+ 45.240n {vdd} 46.200n {vdd} 46.250n 0 47.210n 0 47.260n {vdd} 48.220n {vdd}
+ 48.270n 0 49.230n 0 49.280n {vdd} 50.240n {vdd} 50.290n 0 51.250n 0
+ 51.300n {vdd} 52.260n {vdd} 52.310n 0)
Rsweep ssu dsu 1k
Xsu vdd 0 dsu ckb ckb 0 su0 su1 su2 su3 demux

.control
set num_threads=1
tran 2p 54n 0 5p

meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply/2
* d0 bits, then d1 bits, as in the sources above
compose pattern values 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1
+ 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
let word_errors = 0
let words = 0
let qmin = 1
let qmax = 0

* words after the ck250 edges 3 to 12
* ck edge m crosses at 0.525 ns + m ns, and q3..q0 must then hold bits m-2..m-5
let k = 3
while k <= 12
  meas tran tword when v(ck250)=$&vhalf rise=$&k
  let tback = tword - 1n
  meas tran tck when v(ck)=$&vhalf rise=1 td=$&tback
  let m = floor((tck - 0.525n)/1n + 0.5)
  let tsample = tword + 2n
  foreach group 0 1
    foreach side a b
      let words = words + 1
      let wrong = 0
      foreach j 0 1 2 3
        meas tran before find v(q{$j}{$side}{$group}) at=$&tword
        meas tran after find v(q{$j}{$side}{$group}) at=$&tsample
        let expected = pattern[$group*52 + m - 5 + $j]
        if (after > vhalf) ne expected
          let wrong = 1
        end
        if (before > vhalf) ne (after > vhalf)
          meas tran tq when v(q{$j}{$side}{$group})=$&vhalf cross=1 td=$&tword
          let delay = tq - tword
          if delay < qmin
            let qmin = delay
          end
          if delay > qmax
            let qmax = delay
          end
        end
      end
      let word_errors = word_errors + wrong
    end
  end
  let k = k + 1
end

* setup sweep, bit n changes 250 ps + n x 10 ps after ck edge n
let n = 0
let first_fail = -1
while n < 50
  let tcheck = 0.525n + n*1n + 1.2n
  meas tran vc find v(xsu.c) at=$&tcheck
  let expected = (n+1) - 2*floor((n+1)/2)
  if first_fail < 0
    if (vc > vhalf) ne expected
      let first_fail = n
    end
  end
  let n = n + 1
end

* supply of each demux over four words
let supply_max = 0
foreach unit d0 d1 e0 e1
  meas tran iunit avg i(v$unit) from=20n to=36n
  if -iunit > supply_max
    let supply_max = -iunit
  end
end

let q_delay_min_ps = qmin*1e12
let q_delay_max_ps = qmax*1e12
let setup_margin_ps = (first_fail - 1)*10
let supply_ua = supply_max*1e6
echo "words = $&words"
echo "word_errors = $&word_errors"
echo "q_delay_min_ps = $&q_delay_min_ps"
echo "q_delay_max_ps = $&q_delay_max_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "supply_ua = $&supply_ua"
if word_errors > 0
  echo "demux check failed: word errors"
end
if qmax < qmin
  echo "demux check failed: no output changed"
end
if first_fail < 1
  echo "demux check failed: setup sweep found no limit"
end
.endc
