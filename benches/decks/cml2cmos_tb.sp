* cml2cmos testbench: nominal and half input swing into the data-clock load

.param cm=1.4 swing=0.4 tedge=120p

* sampler, clkdiv and demux clock pins with the clock wire
* the eight demux pin inverters are lumped into one device
.subckt clkload vdd vss clk
Xsn1 s1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsp1 s1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsn2 s2 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsp2 s2 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn d clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xdp d clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xmn m clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xmp m clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Cwclk clk vss 25f
.ends clkload

* supplies and bias, the DUT supplies are kept apart to read their current
Vdd vdd 0 {vdd}
Vnom vddnom 0 {vdd}
Vhalf vddhalf 0 {vdd}
Iref vdd iref 50u
Xbias vdd 0 iref vbn bias

* interpolator stand-in, 300 ohm per side and 120 ps edges
Vpn spn 0 pulse({cm-swing/2} {cm+swing/2} 0.2n 10p 10p 490p 1n)
Vnn snn 0 pulse({cm+swing/2} {cm-swing/2} 0.2n 10p 10p 490p 1n)
Rpn spn inpn 300
Rnn snn innn 300
Cpn inpn 0 {tedge/300}
Cnn innn 0 {tedge/300}
Vph sph 0 pulse({cm-swing/4} {cm+swing/4} 0.2n 10p 10p 490p 1n)
Vnh snh 0 pulse({cm+swing/4} {cm-swing/4} 0.2n 10p 10p 490p 1n)
Rph sph inph 300
Rnh snh innh 300
Cph inph 0 {tedge/300}
Cnh innh 0 {tedge/300}

Xnom vddnom 0 inpn innn ckn ckbn vbn cml2cmos
Xhalf vddhalf 0 inph innh ckh ckbh vbn cml2cmos
Xlckn vdd 0 ckn clkload
Xlckbn vdd 0 ckbn clkload
Xlckh vdd 0 ckh clkload
Xlckbh vdd 0 ckbh clkload

.control
set num_threads=1
tran 1p 82n 0 2p

let t0 = 70n
let half = mean(v(vdd)) / 2
let lo = mean(v(vdd)) * 0.2
let hi = mean(v(vdd)) * 0.8

let vin = v(inpn) - v(innn)
meas tran tin when vin=0 rise=1 td=$&t0
meas tran tckn when v(ckn)=$&half rise=1 td=$&tin
let delay_ps = (tckn - tin) * 1e12

* worst high-time error over ten settled periods of every output
let duty_error_ps = 0
foreach out ckn ckbn ckh ckbh
  let k = 1
  while k <= 10
    meas tran tr when v($out)=$&half rise=$&k td=$&t0
    meas tran tf when v($out)=$&half fall=1 td=$&tr
    let err = abs(tf - tr - 500p) * 1e12
    if err > duty_error_ps
      let duty_error_ps = err
    end
    let k = k + 1
  end
end

* the same 40 ns after the clock starts, to show the loop has settled
let settle_error_ps = 0
foreach out ckn ckbn ckh ckbh
  let k = 1
  while k <= 10
    meas tran tr when v($out)=$&half rise=$&k td=40n
    meas tran tf when v($out)=$&half fall=1 td=$&tr
    let err = abs(tf - tr - 500p) * 1e12
    if err > settle_error_ps
      let settle_error_ps = err
    end
    let k = k + 1
  end
end

meas tran r1 when v(ckn)=$&half rise=1 td=$&t0
meas tran r3 when v(ckh)=$&half rise=1 td=$&t0

* ck rise to ckb fall, the larger of both swings
let tstart = r1 - 250p
meas tran g1 when v(ckbn)=$&half fall=1 td=$&tstart
let tstart = r3 - 250p
meas tran g3 when v(ckbh)=$&half fall=1 td=$&tstart
let s1 = (g1 - r1) * 1e12
let s3 = (g3 - r3) * 1e12
let skew_ps = s1
if abs(s3) > abs(s1)
  let skew_ps = s3
end

* 20-80 % edges at nominal swing, the slower of ck and ckb
meas tran ra trig v(ckn) val=$&lo rise=1 td=$&t0 targ v(ckn) val=$&hi rise=1 td=$&t0
meas tran rb trig v(ckbn) val=$&lo rise=1 td=$&t0 targ v(ckbn) val=$&hi rise=1 td=$&t0
meas tran fa trig v(ckn) val=$&hi fall=1 td=$&t0 targ v(ckn) val=$&lo fall=1 td=$&t0
meas tran fb trig v(ckbn) val=$&hi fall=1 td=$&t0 targ v(ckbn) val=$&lo fall=1 td=$&t0
let rise_ps = max(ra, rb) * 1e12
let fall_ps = max(fa, fb) * 1e12

meas tran inom avg i(vnom) from=70n to=80n
let supply_ma = -inom * 1e3

echo "delay_ps = $&delay_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "settle_error_ps = $&settle_error_ps"
echo "skew_ps = $&skew_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "supply_ma = $&supply_ma"
.endc
