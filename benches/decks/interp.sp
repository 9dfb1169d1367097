* interp: clock phase over 64 codes, data and edge interpolators behind clkin_buf

Vdd vdd 0 {vdd}
Iref vdd iref 50u
* bias is a cell of the lane configuration; the clocking configuration takes it from here
.include spice/bias.spice
Xbias vdd 0 iref vbn bias

* clock phases behind 50 ohm
* The lane's clock sources (benches/lane.py): pulse(1.2 1.6 delay 133p 133p 367p 1n) written as B
* sources. A pulse source puts a breakpoint on each corner, and the small steps after them made a
* fifth of the time points.
.func trapezoid(x) {max(0, min(1, min(x/133p, (633p - x)/133p)))}
.func clock_wave(delay) {time < delay ? 1.2 : 1.2 + 0.4*trapezoid(time - delay - 1n*floor((time - delay)/1n))}
Bck0 s0 0 V = clock_wave(0)
Rck0 s0 ck0 50
Bck90 s90 0 V = clock_wave(250p)
Rck90 s90 ck90 50
Bck180 s180 0 V = clock_wave(500p)
Rck180 s180 ck180 50
Bck270 s270 0 V = clock_wave(750p)
Rck270 s270 ck270 50
Xbuf vdd 0 ck0 ck90 ck180 ck270 ip in qp qn vbn clkin_buf

* data at code c, edge at c+16
Xdata vdd 0 ip in qp qn dp dn vbn dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dsi dsq interp
Xedge vdd 0 ip in qp qn ep en vbn et15 et14 et13 et12 et11 et10 et9 et8 et7 et6 et5 et4 et3 et2 et1 et0 esi esq interp
Xdconv vdd 0 dp dn ck ckb vbn cml2cmos
Xeconv vdd 0 ep en cke ckeb vbn cml2cmos
* routing between the blocks, as in the lane
Cwip ip 0 40f
Cwin in 0 40f
Cwqp qp 0 40f
Cwqn qn 0 40f
Cwdp dp 0 10f
Cwdn dn 0 10f
Cwep ep 0 10f
Cwen en 0 10f

* clock pin stand-ins
.subckt pin in vdd vss wn=1 wp=2
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pin

* lane clock loads
* Sampler pins are the tail and precharge gates of spice/sampler.spice (12 um N, 8 um P).
* The positive net carries D0's sampler, clkdiv and two capture pins, the negative
* net D1's sampler, clkdiv, two capture and four shift pins. The edge nets carry one
* sampler pin each and get the rest as a dummy, so both clocks see the same load.
.subckt lane_load ck ckb vdd vss
Xsp ck vdd vss pin wn=12 wp=8
Xdp ck vdd vss pin wn=1 wp=2
Xcp ck vdd vss pin wn=1.3 wp=2.6
Xsn ckb vdd vss pin wn=12 wp=8
Xdn ckb vdd vss pin wn=1 wp=2
Xcn ckb vdd vss pin wn=3.9 wp=7.8
* clock routing across the samplers and demux
Cwck ck vss 40f
Cwckb ckb vss 40f
.ends lane_load
Xdload ck ckb vdd 0 lane_load
Xeload cke ckeb vdd 0 lane_load

* steering, written by the control block
Vdt0 dt0 0 0
Vdt1 dt1 0 0
Vdt2 dt2 0 0
Vdt3 dt3 0 0
Vdt4 dt4 0 0
Vdt5 dt5 0 0
Vdt6 dt6 0 0
Vdt7 dt7 0 0
Vdt8 dt8 0 0
Vdt9 dt9 0 0
Vdt10 dt10 0 0
Vdt11 dt11 0 0
Vdt12 dt12 0 0
Vdt13 dt13 0 0
Vdt14 dt14 0 0
Vdt15 dt15 0 0
Vdsi dsi 0 0
Vdsq dsq 0 0
Vet0 et0 0 0
Vet1 et1 0 0
Vet2 et2 0 0
Vet3 et3 0 0
Vet4 et4 0 0
Vet5 et5 0 0
Vet6 et6 0 0
Vet7 et7 0 0
Vet8 et8 0 0
Vet9 et9 0 0
Vet10 et10 0 0
Vet11 et11 0 0
Vet12 et12 0 0
Vet13 et13 0 0
Vet14 et14 0 0
Vet15 et15 0 0
Vesi esi 0 0
Vesq esq 0 0

* KLU gives the same crossings as the default solver in less time
.option klu

.control
set num_threads=1

* code timing
* The duty loops of cml2cmos trail every code step by several ns and ring at ss_cold, so
* each code is read in the last two cycles of its dwell, and the start-up lets the loops
* settle from the operating point. Longer steps than 10 ps move crossings by 0.5 ps or more,
* and at ff_cold they need so many more iterations that the run gets slower.
let period = 1n
let startup = 45n
let dwell = 6n
let ramp = 100p
let settle = 3.2n
let cycles = 2
let stop = startup + 64*dwell
let high = @vdd[dc]
let half = high/2

* quadrant decoding for both interpolators
let codes = vector(64)
let data_code = codes
let edge_code = codes + 16 - 64*(codes ge 48)
let data_quadrant = floor(data_code/16)
let edge_quadrant = floor(edge_code/16)
let data_step = data_code - 16*data_quadrant
let edge_step = edge_code - 16*edge_quadrant
let data_rising = (data_quadrant eq 0) | (data_quadrant eq 2)
let edge_rising = (edge_quadrant eq 0) | (edge_quadrant eq 2)
let data_count = data_rising*data_step + (1 - data_rising)*(16 - data_step)
let edge_count = edge_rising*edge_step + (1 - edge_rising)*(16 - edge_step)
let data_si = (data_quadrant eq 1) | (data_quadrant eq 2)
let edge_si = (edge_quadrant eq 1) | (edge_quadrant eq 2)
let data_sq = data_quadrant ge 2
let edge_sq = edge_quadrant ge 2

* Each steering input steps once per code. Code c is held from startup + c*dwell on,
* and code 0 also through the start-up.
let wave = vector(256)
let bit = 0
while bit < 18
  if bit < 16
    let data_level = high*(data_count gt bit)
    let edge_level = high*(edge_count gt bit)
  end
  if bit eq 16
    let data_level = high*data_si
    let edge_level = high*edge_si
  end
  if bit eq 17
    let data_level = high*data_sq
    let edge_level = high*edge_sq
  end
  let data_wave = wave
  let edge_wave = wave
  let c = 0
  while c < 64
    let n = 4*c
    let before = c - 1 + (c eq 0)
    let data_wave[n] = startup + c*dwell
    let data_wave[n+1] = data_level[before]
    let data_wave[n+2] = startup + c*dwell + ramp
    let data_wave[n+3] = data_level[c]
    let edge_wave[n] = data_wave[n]
    let edge_wave[n+1] = edge_level[before]
    let edge_wave[n+2] = data_wave[n+2]
    let edge_wave[n+3] = edge_level[c]
    let c = c + 1
  end
  if bit < 16
    set data_source = vdt$&bit
    set edge_source = vet$&bit
  end
  if bit eq 16
    set data_source = vdsi
    set edge_source = vesi
  end
  if bit eq 17
    set data_source = vdsq
    set edge_source = vesq
  end
  let data_start = data_level[0]
  let edge_start = edge_level[0]
  alter $data_source dc = $&data_start
  alter $edge_source dc = $&edge_start
  alter $data_source pwl = data_wave
  alter $edge_source pwl = edge_wave
  let bit = bit + 1
end

save ck0 ck cke
tran 10p $&stop

* crossings per code
* Each cycle is the period that starts at window + k*period, and its first rise and first fall
* of each clock are taken, whatever their order. Times are folded into one period after the
* reference, and a fall is written after its rise.
echo "# code ck_rise ck_fall cke_rise cke_fall, in ps after the ck0 rise through 1.40 V" > interp_phase.txt
let c = 0
while c < 64
  let window = startup + c*dwell + settle
  let reference = -1
  meas tran reference when v(ck0)=1.4 rise=1 td=$&window > /dev/null
  let good = reference gt 0
  let sums = vector(4)*0
  let firsts = vector(4)*0
  let k = 0
  while k < cycles
    let start = window + k*period
    let ck_rise = -1
    let ck_fall = -1
    let cke_rise = -1
    let cke_fall = -1
    meas tran ck_rise when v(ck)=$&half rise=1 td=$&start > /dev/null
    meas tran ck_fall when v(ck)=$&half fall=1 td=$&start > /dev/null
    meas tran cke_rise when v(cke)=$&half rise=1 td=$&start > /dev/null
    meas tran cke_fall when v(cke)=$&half fall=1 td=$&start > /dev/null
    let good = good & (ck_rise gt 0) & (ck_fall gt 0) & (cke_rise gt 0) & (cke_fall gt 0)
    * A crossing less than one time step after td comes out several ps early, so every
    * edge is measured again from half a period before it.
    let td_rise = ck_rise - period/2
    let td_fall = ck_fall - period/2
    let td_edge_rise = cke_rise - period/2
    let td_edge_fall = cke_fall - period/2
    meas tran ck_rise when v(ck)=$&half rise=1 td=$&td_rise > /dev/null
    meas tran ck_fall when v(ck)=$&half fall=1 td=$&td_fall > /dev/null
    meas tran cke_rise when v(cke)=$&half rise=1 td=$&td_edge_rise > /dev/null
    meas tran cke_fall when v(cke)=$&half fall=1 td=$&td_edge_fall > /dev/null
    let times = vector(4)
    let times[0] = ck_rise - reference - k*period
    let times[1] = ck_fall - reference - k*period
    let times[2] = cke_rise - reference - k*period
    let times[3] = cke_fall - reference - k*period
    if k eq 0
      let firsts = times
    end
    let times = times - period*((times - firsts) gt period/2) + period*((times - firsts) lt -period/2)
    let sums = sums + times
    let k = k + 1
  end
  if good
    let average = sums/cycles
    let high_time = average[1] - average[0] - period*floor((average[1] - average[0])/period)
    let edge_high_time = average[3] - average[2] - period*floor((average[3] - average[2])/period)
    let rise_ps = 1e12*(average[0] - period*floor(average[0]/period))
    let fall_ps = rise_ps + 1e12*high_time
    let edge_rise_ps = 1e12*(average[2] - period*floor(average[2]/period))
    let edge_fall_ps = edge_rise_ps + 1e12*edge_high_time
    echo $&c $&rise_ps $&fall_ps $&edge_rise_ps $&edge_fall_ps >> interp_phase.txt
  else
    echo $&c failed >> interp_phase.txt
  end
  let c = c + 1
end
.endc
