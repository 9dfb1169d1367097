* sampler: StrongARM latch, NAND SR latch and a current trim of sign and 7 bits

* one trim unit: a NAND that enables and drives it, and a current source into an integrating node
.subckt sampler_trim_cell vdd vss node bit selb pbias copies=1
* ngspice 45 drops m= on an instance inside a subcircuit whose own instance has none, so the
* bank sizes come in as copies. Every device takes them as m, and as mult so that the kit
* scales its mismatch to the whole bank.
* The NAND's low rail is pbias, so an enabled unit's gate sits at pbias and a disabled one at vdd.
XMa drive bit vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies} $ minimum, static
XMb drive selb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies} $ minimum, static
XMc drive bit stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies} $ copied with the unit, so every unit sees the same drive and the bits stay binary
XMd stack selb pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies} $ as Mc
XMu node drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.0609 as=0.0609 pd=0.29 ps=0.29 m={copies} mult={copies} $ about 1.2 uA at tt, gm/ID near 9 at L 0.5 (device tables); diffusions shared in pairs
.ends sampler_trim_cell

.subckt sampler vdd vss inp inn clk q qb t7 t6 t5 t4 t3 t2 t1 t0

* clocked tail and input pair
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ a switch of twice the pair width, so the pair sets the current
XMinp sn inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 10 fF per input, gm/ID 6 at L 0.15 early in evaluation (device tables)
XMinn sp inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Minp

* regenerative pair
XMln outn outp sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pair, ft 79 GHz at L 0.15 (device tables)
XMlp outp outn sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Mln
XMpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to the NMOS, which shortens the common-mode dip
XMpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Mpn

* precharge and equalize
XMron outn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores about 12 fF well within 500 ps at ss_cold
XMrop outp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mron
XMrsn sn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sn carries about 55 fF with the trim units and padding
XMrsp sp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Mrsn
* The equalizers remove the residue of the last decision, which otherwise shows up as hysteresis.
XMeqo outn clk outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mron
XMeqs sn clk sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mron

* integrating node padding
* More padding leaves sn and sp short of vdd after precharge at ss_cold, and the sp side, which
* outp also charges through Mlp after a zero, then starts higher and turns the hysteresis negative.
XMpadn vss sn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 10 fF, which holds clock to q near 385 ps at both slow corners
XMpadp vss sp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as Mpadn

* SR latch
* outn and outp drive the NMOS next to vss, so the load they see in precharge does not depend on q.
XMq1 q outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 5 fF demux input in about 40 ps at tt
XMq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mq1
XMq3 q qb nq vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mq1
XMq4 nq outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mq1
XMb1 qb outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mq1
XMb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mq1
XMb3 qb q nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mq1
XMb4 nb outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mq1

* sign inverter
XMi7p t7b t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMi7n t7b t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* trim bias
* Enabling units moves their gate charge from vdd onto pbias, and only the reference current
* pulls pbias back down. 38 uA brings it back within 0.1 mV in 30 ns or less after the whole
* bank switches, inside the 64 ns that rx_offset_cal counts at each step.
XMref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.0609 as=0.0609 pd=0.29 ps=0.29 m=32 mult=32 $ 32 units, so a unit carries 1/32 of the reference
XRref pbias vss vss sky130_fd_pr__res_high_po_0p35 L=18.75 $ about 20 kohm, 38 uA at tt
XMdec vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 530 fF, holds pbias against the kicks of the unit drains

* trim on sn (sign 0, fewer ones)
* Bit i is 2^i copies of the cell. An enabled unit feeds current into sn once sn falls below vdd,
* which slows the inp side like a negative input.
Xn0 vdd vss sn t0 t7b pbias sampler_trim_cell copies=1
Xn1 vdd vss sn t1 t7b pbias sampler_trim_cell copies=2
Xn2 vdd vss sn t2 t7b pbias sampler_trim_cell copies=4
Xn3 vdd vss sn t3 t7b pbias sampler_trim_cell copies=8
Xn4 vdd vss sn t4 t7b pbias sampler_trim_cell copies=16
Xn5 vdd vss sn t5 t7b pbias sampler_trim_cell copies=32
Xn6 vdd vss sn t6 t7b pbias sampler_trim_cell copies=64

* trim on sp (sign 1, more ones)
Xp0 vdd vss sp t0 t7 pbias sampler_trim_cell copies=1
Xp1 vdd vss sp t1 t7 pbias sampler_trim_cell copies=2
Xp2 vdd vss sp t2 t7 pbias sampler_trim_cell copies=4
Xp3 vdd vss sp t3 t7 pbias sampler_trim_cell copies=8
Xp4 vdd vss sp t4 t7 pbias sampler_trim_cell copies=16
Xp5 vdd vss sp t5 t7 pbias sampler_trim_cell copies=32
Xp6 vdd vss sp t6 t7 pbias sampler_trim_cell copies=64

* wiring
Cwsn sn vss 6f $ pair, latch, precharge and 127 trim units in four rows
Cwsp sp vss 6f $ as Cwsn
Cwon outn vss 1.5f $ latch and SR latch input
Cwop outp vss 1.5f $ as Cwon

.ends sampler
