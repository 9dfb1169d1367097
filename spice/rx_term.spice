* rx_term: pad, ESD, 2 x 50 ohm termination to VTERM, line and calibration switches
.subckt rx_term vdd vss rxp rxn inp inn vterm cal_en

* termination
* Four 5.73 um strips per side, because the poly head of one strip is already about 58 ohm.
* The strips are written out, because m= on res_high_po is not passed down to its resistors.
* L trimmed to 50.05 ohm at tt
XRtp1 rxp vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25
XRtp2 rxp vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25
XRtp3 rxp vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25
XRtp4 rxp vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25
XRtn1 rxn vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25
XRtn2 rxn vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25
XRtn3 rxn vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25
XRtn4 rxn vterm vss sky130_fd_pr__res_high_po_5p73 L=2.25

* VTERM divider
* 5.5k over 12.5k, 18k in all for 0.1 mA and 1.25 V at 1.8 V
XRup vdd vterm vss sky130_fd_pr__res_high_po_0p69 L=10.5
XRdn vterm vss vss sky130_fd_pr__res_high_po_0p69 L=25.4
* 8 x 30x30 um MIM, about 14.5 pF (11 ohm at 1 GHz). MF is ignored by the kit model, so m= sets the count.
XCvt vterm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=8

* secondary ESD diodes
* The _esd variants are used because the plain 05v5 diodes carry a near-zero series resistance
* that leaves microamps of solver error on the 50 ohm pad node.
* 1 x 10 um each, about 13 fF per diode at the pad bias
XDnp vss rxp sky130_fd_pr__diode_pw2nd_05v5_esd area=10 perim=22
XDpp rxp vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=10 perim=22
XDnn vss rxn sky130_fd_pr__diode_pw2nd_05v5_esd area=10 perim=22
XDpn rxn vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=10 perim=22

* cal_en complement
* static control, minimum size
XMinvn cal_enb cal_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinvp cal_enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line switches, on when cal_en=0
* The PMOS carries the signal. At a 1.25 V common mode the NMOS has about 0.5 V of gate drive and is
* nearly off at ss_cold. The PMOS well sits on VTERM to lose the body effect, which takes Ron at ss_cold
* from about 810 to 480 ohm for 24 um.
* 30 um keeps the inp pole above 5 GHz at ss_cold while the pad stays near 200 fF
XMspp rxp cal_en inp vterm sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMspn rxn cal_en inn vterm sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* NMOS half kept small, because it conducts almost nothing at a 1.25 V common mode
XMsnp rxp cal_enb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnn rxn cal_enb inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration switches, on when cal_en=1
* they carry no DC current, so minimum size to keep their off capacitance off inp
XMcnp inp cal_en vterm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcpp inp cal_enb vterm vterm sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnn inn cal_en vterm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcpn inn cal_enb vterm vterm sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pad and wire loads
* bond pad on met5 and its route down to the ESD diodes
Cwpadp rxp vss 50f
Cwpadn rxn vss 50f
* route from the switches to the CTLE stage-1 gates
Cwinp inp vss 5f
Cwinn inn vss 5f
.ends rx_term
