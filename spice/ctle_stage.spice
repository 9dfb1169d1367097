* ctle_stage: source-degenerated CML equaliser stage, one of two in cascade
.subckt ctle_stage vdd vss inp inn outp outn vbn

* loads
* 353 ohm with the poly heads, so 1.25 mA puts the output near 1.35 V at tt.
* The 5.73 um strip keeps the current density near 0.22 mA/um.
XRlp vdd outp vss sky130_fd_pr__res_high_po_5p73 L=4.95
XRln vdd outn vss sky130_fd_pr__res_high_po_5p73 L=4.95

* input pair
* gm/ID 15 at L 0.15 (8 uA/um, ft 27 GHz, device tables): VGS 0.74 V leaves the tail its
* headroom at ss_cold, and the gate load of the next stage sets the output pole near 1.5 GHz
XMp outn inp sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=32 ad=58 as=58 pd=418.56 ps=418.56
XMn outp inn sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=32 ad=58 as=58 pd=418.56 ps=418.56

* degeneration, zero near 380 MHz
* 485 ohm with the poly head, for a DC gain near 0 dB (1 + gm Rs/2 about gm RL)
XRs sp sn vss sky130_fd_pr__res_high_po_1p41 L=0.9
* Cs is split into two 430 fF plates, one each way round, so both sources see the same plate.
XCsa sp sn sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 MF=1
XCsb sn sp sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 MF=1

* split tails
* 1.25 mA each, 25 fingers of the 5 um bias diode at 10 uA/um (L 0.5, VDSAT about 0.2 V)
XMtp sp vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5
XMtn sn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=125 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5

* source and tail routing
Cwsp sp vss 10f
Cwsn sn vss 10f
.ends ctle_stage
