* bias: reference diode for every tail in the lane
.subckt bias vdd vss iref vbn
* reference diode, 10 uA/um at L 0.5 (gm/ID about 9.5, device tables), long L for matching to the tails
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate line resistance isolates the diode from tail kickback
XRg iref vbn vss sky130_fd_pr__res_high_po_0p35 L=3.5
* decap on the mirror line, about 2 pF (cap_mim_m3_1)
XCd vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* mirror gate and reference routing across the lane
Cwvbn vbn vss 50f
.ends bias
