* clkdiv: word clocks from the data clock

* static master-slave flop on the rising edge of cp, cn its complement
.subckt clkdiv_dff vdd vss d cp cn q qb
* input buffer
XMip db d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMin db d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate pair

* master latch, open while cp is low
XMmtn db cn m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
XMmtp db cp m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
XMmip mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMmin mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 2 fF load
XMmk1 mkp mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMmk2 m cn mkp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMmk3 m cp mkn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMmk4 mkn mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave latch, open while cp is high
XMstn mb cp s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
XMstp mb cn s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
XMsip qb s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter, drives a 3x stage and the xor
XMsin qb s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
XMsk1 skp qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMsk2 s cp skp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMsk3 s cn skn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMsk4 skn qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* output
XMop q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3x unit, fanout of 3 into the ck250 driver
XMon q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3x unit
.ends clkdiv_dff

.subckt clkdiv vdd vss ck ckb ck500 ck250
* local clock phases
* cp is taken from ckb and cn from ck, one inverter each, so both phases see the same delay
* and ck and ckb carry the same load.
XMcpp cp ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter (device tables, delay row), about 3 fF on the pin
XMcpn cp ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
XMcnp cn ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter, about 3 fF on the pin
XMcnn cn ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
Cwcp cp vss 3f $ route to two flops
Cwcn cn vss 3f $ route to two flops

* two-bit Johnson counter
* All four states lie on the count cycle, so the divider needs no reset.
XA vdd vss bb cp cn a ab clkdiv_dff
XB vdd vss a cp cn b bb clkdiv_dff

* ck250 driver
* ck250 is the complement of a, so each of its edges is one clock-to-q after a rising edge of ck.
XMdrvp ck250 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ 9x unit, fanout of 3 into about 100 fF
XMdrvna ck250 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of 9x unit, two devices because the 5 to 7 um bin fails at ff_cold
XMdrvnb ck250 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of 9x unit
Cwck250 ck250 vss 5f $ driver output strap

* ck500 as a xor b
* The counter changes one bit per step, so the xor never glitches.
XMx1 x a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair, light load
XMx2 x b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair
XMx3 y ab x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair
XMx4 y bb x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair
XMx5 y a xn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, stacked two
XMx6 xn1 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, stacked two
XMx7 y ab xn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, stacked two
XMx8 xn2 bb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, stacked two

* ck500 driver
XMc1p yb y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter
XMc1n yb y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
XMc2p ck500 yb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter for about 10 fF
XMc2n ck500 yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
.ends clkdiv
