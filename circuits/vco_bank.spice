* ==============================================================================
* vco_bank.spice           Five-bit switched MIM bank
* ==============================================================================
.subckt vco_bank outp outn b0 b1 b2 b3 b4 vdd vss

* fixed tank capacitance, 0.57 pF, places code 31 at 2.73 GHz
xfix    outp  outn           sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6

* Each bit is a pair of MIMs with an NMOS between the bottom plates. An off bit
* has its plates pulled to vdd through 48 kOhm from the inverted bit, which
* reverse-biases the switch junctions; an on bit has them pulled to 0 V.
* Switches are 8 um a LSB for a switched-capacitor Q near 60 at code 31.

* bit 0, 1 LSB of 16 fF
xct0    outp  bp0            sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xcb0    outn  bn0            sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5
xsw0    bp0 b0 bn0 vss     sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=12 ps=12
xrp0    bp0 bb0 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xrn0    bn0 bb0 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xip0    bb0 b0 vdd vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xin0    bb0 b0 vss vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 1, 2 LSB of 16 fF
xct1    outp  bp1            sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xcb1    outn  bn1            sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xsw1    bp1 b1 bn1 vss     sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=2.3 pd=24 ps=24
xrp1    bp1 bb1 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xrn1    bn1 bb1 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xip1    bb1 b1 vdd vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xin1    bb1 b1 vss vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 2, 4 LSB of 16 fF
xct2    outp  bp2            sky130_fd_pr__cap_mim_m3_1 w=8 l=9
xcb2    outn  bn2            sky130_fd_pr__cap_mim_m3_1 w=8 l=9
xsw2    bp2 b2 bn2 vss     sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.6 as=4.6 pd=48 ps=48
xrp2    bp2 bb2 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xrn2    bn2 bb2 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xip2    bb2 b2 vdd vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xin2    bb2 b2 vss vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 3, 8 LSB of 16 fF
xct3    outp  bp3            sky130_fd_pr__cap_mim_m3_1 w=8 l=18
xcb3    outn  bn3            sky130_fd_pr__cap_mim_m3_1 w=8 l=18
xsw3    bp3 b3 bn3 vss     sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.3 as=9.3 pd=80 ps=80
xrp3    bp3 bb3 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xrn3    bn3 bb3 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xip3    bb3 b3 vdd vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xin3    bb3 b3 vss vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 4, 16 LSB of 16 fF
xct4    outp  bp4            sky130_fd_pr__cap_mim_m3_1 w=16 l=18
xcb4    outn  bn4            sky130_fd_pr__cap_mim_m3_1 w=16 l=18
xsw4    bp4 b4 bn4 vss     sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.6 as=18.6 pd=192 ps=192
xrp4    bp4 bb4 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xrn4    bn4 bb4 vss        sky130_fd_pr__res_xhigh_po w=0.35 l=7
xip4    bb4 b4 vdd vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xin4    bb4 b4 vss vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* wire load about 40 fF a side, inside the fixed capacitance

.ends vco_bank
