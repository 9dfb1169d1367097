* demux: 1:4 deserialiser behind one sampler

* static master-slave flop on the rising edge of cp, cn its complement
.subckt demux_dff vdd vss d cp cn q qb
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
XMsip qb s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
XMsin qb s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the output stage
XMsk1 skp qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMsk2 s cp skp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMsk3 s cn skn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
XMsk4 skn qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* output
XMop q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter (device tables, delay row) for 10 fF of logic input
XMon q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter (device tables, delay row)
.ends demux_dff

.subckt demux vdd vss d ckcap ckshift ck250 q0 q1 q2 q3
* capture clock
* Four stages instead of two clock the capture flop after the shift register. This keeps the
* hold margin from c to S1 in the cells whose ckcap and ckshift are both on ckdb.
XMca1p capa ckcap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter, about 3 fF on the pin like every clock pin
XMca1n capa ckcap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
XMca2p capb capa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum delay stage
XMca2n capb capa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum delay stage
XMca3p capn capb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one flop
XMca3n capn capb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop
XMca4p capp capn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one flop
XMca4n capp capn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop
Cwcap capp vss 1f $ route to one flop

* shift clock
XMsh1p shn ckshift vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter, about 3 fF on the pin
XMsh1n shn ckshift vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
XMsh2p shp shn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=2 ad=0.754 as=0.754 pd=7.76 ps=7.76 $ twice the unit, so shp trails shn by little
XMsh2n shp shn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the unit
Cwshp shp vss 3f $ route along four flops
Cwshn shn vss 3f $ route along four flops

* word clock
XMwd1p wdn ck250 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter, about 3 fF on the pin
XMwd1n wdn ck250 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter
XMwd2p wdp wdn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit inverter, four flops
XMwd2n wdp wdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, four flops
Cwwdp wdp vss 3f $ route along four flops
Cwwdn wdn vss 3f $ route along four flops

* capture
XC vdd vss d capp capn c cb demux_dff

* shift register
XS1 vdd vss c shp shn s1 s1b demux_dff
XS2 vdd vss s1 shp shn s2 s2b demux_dff
XS3 vdd vss s2 shp shn s3 s3b demux_dff
XS4 vdd vss s3 shp shn s4 s4b demux_dff

* word register, oldest bit on q0
XQ0 vdd vss s4 wdp wdn q0 q0b demux_dff
XQ1 vdd vss s3 wdp wdn q1 q1b demux_dff
XQ2 vdd vss s2 wdp wdn q2 q2b demux_dff
XQ3 vdd vss s1 wdp wdn q3 q3b demux_dff
.ends demux
