* cml2cmos: CML clock to rail-to-rail ck and ckb with duty-cycle correction
.subckt cml2cmos vdd vss inp inn ck ckb vbn

* pre-amplifier
* tail 200 uA at 10 uA/um of the bias mirror
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 12.5 uA/um, gm/ID about 13 at L 0.15 (device tables), so half swing still steers most of the tail
XMinp outn inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinn outp inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3 kohm, 0.6 V per side keeps the pair saturated at 1.55 V input common mode
XRloadp vdd outp vss sky130_fd_pr__res_high_po_0p35 L=2.1
XRloadn vdd outn vss sky130_fd_pr__res_high_po_0p35 L=2.1

* AC coupling
* 55 fF against 16 fF of inverter gate and 6 fF of drawn wiring passes 70 % of the swing
XCca outn ina sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1
XCcb outp inb sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1
* 20 kohm bias feed, about 1.6 ns with the coupling cap and the gate, well inside the loop's 20 ns settling
XRba biasa ina vss sky130_fd_pr__res_high_po_0p35 L=19
XRbb biasb inb vss sky130_fd_pr__res_high_po_0p35 L=19

* ck chain
* first stage sits at its trip point. With the drawn wiring on xa and ya, half swing at ss_cold
* needs twice the first cut's width, or the duty loop falls into a 24 ns limit cycle.
XN1a xa ina vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1a xa ina vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* fanout about 2.5 into the driver (inverter delay table)
XN2a ya xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2a ya xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 40 to 50 ps 20-80 % into the lane clock load, PMOS at 4x the NMOS so the rise is no slower than the fall at ss_cold
XN3a ck ya vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3a ck ya vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ckb chain, same sizes
XN1b xb inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1b xb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN2b yb xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2b yb xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN3b ckb yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3b ckb yb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* duty sense filters
* one 20 kohm unit to the clock and four to vdd, so the filter settles at 0.6 vdd for a 50 % clock
* and stays inside the integrator's input range at ss_cold
XRfa1 ck fa vss sky130_fd_pr__res_high_po_0p35 L=19
XRfa2 fa fa2 vss sky130_fd_pr__res_high_po_0p35 L=19
XRfa3 fa2 fa3 vss sky130_fd_pr__res_high_po_0p35 L=19
XRfa4 fa3 fa4 vss sky130_fd_pr__res_high_po_0p35 L=19
XRfa5 fa4 vdd vss sky130_fd_pr__res_high_po_0p35 L=19
* about 5 ns with the integrator gate, 0.1 V of 1 GHz ripple left
XCfa fa vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XRfb1 ckb fb vss sky130_fd_pr__res_high_po_0p35 L=19
XRfb2 fb fb2 vss sky130_fd_pr__res_high_po_0p35 L=19
XRfb3 fb2 fb3 vss sky130_fd_pr__res_high_po_0p35 L=19
XRfb4 fb3 fb4 vss sky130_fd_pr__res_high_po_0p35 L=19
XRfb5 fb4 vdd vss sky130_fd_pr__res_high_po_0p35 L=19
XCfb fb vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* reference at 0.6 vdd from the same unit
XRr1 vdd r1 vss sky130_fd_pr__res_high_po_0p35 L=19
XRr2 r1 ref vss sky130_fd_pr__res_high_po_0p35 L=19
XRr3 ref r3 vss sky130_fd_pr__res_high_po_0p35 L=19
XRr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 L=19
XRr5 r4 vss vss sky130_fd_pr__res_high_po_0p35 L=19
XCr ref vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* duty integrator for ck
* 5 uA tail, the loop rings at ss_cold with more
XMta ta vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* L 1 for gm/gds above 140 (device tables), because the two drains sit up to 0.25 V apart
XM1a da fa ta vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2a biasa ref ta vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3a da da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4a biasa da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 pF with a 3 kohm zero near the filter pole
XRza biasa za vss sky130_fd_pr__res_high_po_0p35 L=2.1
XCia za vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
* takes the 1 GHz current that comes back through the bias feed
XCra biasa vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* duty integrator for ckb
XMtb tb vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1b db fb tb vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2b biasb ref tb vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3b db db vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4b biasb db vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRzb biasb zb vss sky130_fd_pr__res_high_po_0p35 L=2.1
XCib zb vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCrb biasb vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
.ends cml2cmos
