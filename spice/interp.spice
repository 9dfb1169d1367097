* interp: quadrant-select current-mode phase interpolator, 64 codes per period

* one unit of the current DAC, steered to the I side (t=0) or the Q side (t=1)
.subckt interp_unit vdd vss vbn side_i side_q t
* 75 uA tail, 10 uA/um at L 0.5 (bias mirror ratio)
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* steering switches, 75 uA in deep triode, about 20 mV drop at VGS 1.3 V
XMi side_i tbar tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq side_q t tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local complement of the steering bit
XMinvp tbar t vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMinvn tbar t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends interp_unit

.subckt interp vdd vss ip in qp qn outp outn vbn t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 si sq

* load, about 430 ohm with the poly heads
XRp vdd outp vss sky130_fd_pr__res_high_po_2p85 L=2.6
XRn vdd outn vss sky130_fd_pr__res_high_po_2p85 L=2.6
* sets the output pole near 120 ps with the pair drains and the cml2cmos input
XCp outp vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XCn outn vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1

* +I, -I, +Q, -Q pairs
* gm/ID 6 at L 0.15 with 0.6 mA a side (66 uA/um, device tables). The pair switches
* fully near 470 mV, so the +-300 mV I and Q stay in its linear range.
XMip outn ip spi vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMin outp in spi vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMip2 outp ip smi vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMin2 outn in smi vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMqp outn qp spq vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMqn outp qn spq vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMqp2 outp qp smq vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMqn2 outn qn smq vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* sign select
* up to 1.2 mA at VGS about 1.3 V, about 40 mV drop
XMsip spi sibar side_i vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsim smi si side_i vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsqp spq sqbar side_q vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsqm smq sq side_q vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsip_inv sibar si vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsin_inv sibar si vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsqp_inv sqbar sq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsqn_inv sqbar sq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* current DAC
Xu0 vdd vss vbn side_i side_q t0 interp_unit
Xu1 vdd vss vbn side_i side_q t1 interp_unit
Xu2 vdd vss vbn side_i side_q t2 interp_unit
Xu3 vdd vss vbn side_i side_q t3 interp_unit
Xu4 vdd vss vbn side_i side_q t4 interp_unit
Xu5 vdd vss vbn side_i side_q t5 interp_unit
Xu6 vdd vss vbn side_i side_q t6 interp_unit
Xu7 vdd vss vbn side_i side_q t7 interp_unit
Xu8 vdd vss vbn side_i side_q t8 interp_unit
Xu9 vdd vss vbn side_i side_q t9 interp_unit
Xu10 vdd vss vbn side_i side_q t10 interp_unit
Xu11 vdd vss vbn side_i side_q t11 interp_unit
Xu12 vdd vss vbn side_i side_q t12 interp_unit
Xu13 vdd vss vbn side_i side_q t13 interp_unit
Xu14 vdd vss vbn side_i side_q t14 interp_unit
Xu15 vdd vss vbn side_i side_q t15 interp_unit
.ends interp
