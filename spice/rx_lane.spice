* rx_lane: the receiver lane of leaf cells
* not a sign-off cell; benches include it beside the leaf netlist
.subckt rx_lane vdd vss rxp rxn ck0 ck90 ck180 ck270 iref
+ pid_t15 pid_t14 pid_t13 pid_t12 pid_t11 pid_t10 pid_t9 pid_t8 pid_t7 pid_t6 pid_t5 pid_t4 pid_t3 pid_t2 pid_t1 pid_t0 pid_si pid_sq
+ pie_t15 pie_t14 pie_t13 pie_t12 pie_t11 pie_t10 pie_t9 pie_t8 pie_t7 pie_t6 pie_t5 pie_t4 pie_t3 pie_t2 pie_t1 pie_t0 pie_si pie_sq
+ trim_d0_7 trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_7 trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e0_7 trim_e0_6 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_e1_7 trim_e1_6 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ cal_en
+ data7 data6 data5 data4 data3 data2 data1 data0
+ edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0
+ ck250

* line, termination, equaliser
Xterm vdd vss rxp rxn ctle_inp ctle_inn vterm cal_en rx_term
Xctle1 vdd vss ctle_inp ctle_inn mid_p mid_n vbn ctle_stage
Xctle2 vdd vss mid_p mid_n samp_p samp_n vbn ctle_stage

* samplers
Xd0 vdd vss samp_p samp_n ckd d0 d0b trim_d0_7 trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 sampler
Xd1 vdd vss samp_p samp_n ckdb d1 d1b trim_d1_7 trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 sampler
Xe0 vdd vss samp_p samp_n cke e0 e0b trim_e0_7 trim_e0_6 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 sampler
Xe1 vdd vss samp_p samp_n ckeb e1 e1b trim_e1_7 trim_e1_6 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 sampler

* clock path
Xbias vdd vss iref vbn bias
Xckin vdd vss ck0 ck90 ck180 ck270 ip in qp qn vbn clkin_buf
Xpid vdd vss ip in qp qn pid_p pid_n vbn pid_t15 pid_t14 pid_t13 pid_t12 pid_t11 pid_t10 pid_t9 pid_t8 pid_t7 pid_t6 pid_t5 pid_t4 pid_t3 pid_t2 pid_t1 pid_t0 pid_si pid_sq interp
Xpie vdd vss ip in qp qn pie_p pie_n vbn pie_t15 pie_t14 pie_t13 pie_t12 pie_t11 pie_t10 pie_t9 pie_t8 pie_t7 pie_t6 pie_t5 pie_t4 pie_t3 pie_t2 pie_t1 pie_t0 pie_si pie_sq interp
Xckd vdd vss pid_p pid_n ckd ckdb vbn cml2cmos
Xcke vdd vss pie_p pie_n cke ckeb vbn cml2cmos
* routing from the clock receivers to both interpolators, and from each interpolator to its buffer
Cwip ip vss 40f
Cwin in vss 40f
Cwqp qp vss 40f
Cwqn qn vss 40f
Cwpidp pid_p vss 10f
Cwpidn pid_n vss 10f
Cwpiep pie_p vss 10f
Cwpien pie_n vss 10f
Xdiv vdd vss ckd ckdb ck500 ck250 clkdiv

* demux: data[2i] from D0, data[2i+1] from D1; edge[2i] from E1, edge[2i+1] from E0
Xdm0 vdd vss d0 ckdb ckdb ck250 data0 data2 data4 data6 demux
Xdm1 vdd vss d1 ckd ckdb ck250 data1 data3 data5 data7 demux
Xdm2 vdd vss e1 ckdb ckdb ck250 edge0 edge2 edge4 edge6 demux
Xdm3 vdd vss e0 ckd ckdb ck250 edge1 edge3 edge5 edge7 demux

* edge clock load
* cke and ckeb carry gate stand-ins for the divider and demux clock pins on ckd and ckdb,
* so both interpolators see one load and the edge clock stays 90 degrees from the data clock.
* A stand-in is one inverter of the pins' gate widths, as in the interp deck's lane load.
Xpdiv cke pin_out0 vdd vss clock_pin wn=1 wp=2
Xpcap cke pin_out1 vdd vss clock_pin wn=1.3 wp=2.6
Xpdivb ckeb pin_out2 vdd vss clock_pin wn=1 wp=2
Xpcapb ckeb pin_out3 vdd vss clock_pin wn=3.9 wp=7.8

* wire loads between blocks
Cwmp mid_p vss 20f
Cwmn mid_n vss 20f
Cwsp samp_p vss 30f
Cwsn samp_n vss 30f
Cwckd ckd vss 40f
Cwckdb ckdb vss 40f
Cwcke cke vss 40f
Cwckeb ckeb vss 40f
.ends rx_lane

* clock pin gate stand-in
.subckt clock_pin in out vdd vss wn=1 wp=2
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_pin
