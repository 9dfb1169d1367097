* clkin_buf: I and Q clock receivers ahead of both interpolators
.subckt clkin_buf vdd vss ck0 ck90 ck180 ck270 ip in qp qn vbn

* I receiver
* pair at 25 uA/um balanced, gm/ID about 10 at L 0.15 (device tables), fully steered by the 400 mV clock
XMi0 in ck0 ti vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMi1 ip ck180 ti vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* tail 0.5 mA at 10 uA/um (bias mirror ratio)
XMti ti vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
* about 200 ohm shared by both loads, drops the output common mode to about 1.52 V
XRci vdd topi vss sky130_fd_pr__res_high_po_5p73 L=2.2
* about 690 ohm, +-275 mV differential at 1 GHz with 0.5 mA
XRip topi ip vss sky130_fd_pr__res_high_po_1p41 L=1.8
XRin topi in vss sky130_fd_pr__res_high_po_1p41 L=1.8
* 58 fF each, with the gate and wire loads about 220 ps at tt and 165 ps at ff_cold
* We slow the edges on purpose because I and Q only mix linearly in the
* interpolator when their edges overlap. The caps sit across the outputs,
* where they count twice, and face opposite ways to keep the plates symmetric.
XCi0 ip in sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25 MF=1
XCi1 in ip sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25 MF=1

* Q receiver, sized as I
XMq0 qn ck90 tq vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMq1 qp ck270 tq vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMtq tq vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XRcq vdd topq vss sky130_fd_pr__res_high_po_5p73 L=2.2
XRqp topq qp vss sky130_fd_pr__res_high_po_1p41 L=1.8
XRqn topq qn vss sky130_fd_pr__res_high_po_1p41 L=1.8
XCq0 qp qn sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25 MF=1
XCq1 qn qp sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25 MF=1
.ends clkin_buf
