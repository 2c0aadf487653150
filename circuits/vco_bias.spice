* ==============================================================================
* vco_bias.spice           Gate and body bias DACs of the core
* ==============================================================================
.subckt vco_bias vg vbody vg0 vg1 vg2 vg3 vb0 vb1 vb2 iref vdd vss

* reference diode, 50 uA, long for mirror accuracy
xnr     iref iref vss vss     sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.2 as=2.9 pd=18 ps=24

* ------------------------------------------------------------------------------
* Gate DAC, 0.5 V plus 46.7 mV a code into 10 kOhm
* ------------------------------------------------------------------------------

* offset, 50 uA
xng0    sg iref vss vss       sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.2 as=2.9 pd=18 ps=24

* binary units of 4.67 uA
xng1    dg0 iref vss vss      sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.4 ps=3.4
xng2    dg1 iref vss vss      sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.81 as=0.81 pd=6.2 ps=6.2
xng3    dg2 iref vss vss      sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=1.6 as=1.6 pd=12 ps=12
xng4    dg3 iref vss vss      sky130_fd_pr__nfet_01v8 w=11.2 l=1 nf=2 ad=1.6 as=3.2 pd=13 ps=26
xsg0    sg vg0 dg0 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xsg1    sg vg1 dg1 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xsg2    sg vg2 dg2 vss        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsg3    sg vg3 dg3 vss        sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6

* PMOS mirror into the gate resistor
* 80 um keeps the mirror in saturation up to 1.2 V at code 15
xpg1    sg sg vdd vdd         sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=12 as=15 pd=90 ps=110
xpg2    vg sg vdd vdd         sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=12 as=15 pd=90 ps=110
xrg     vg vss vss            sky130_fd_pr__res_xhigh_po w=1 l=4.9
xcg     vg vss                sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* The DAC outputs feed only gate resistors and the p-well, which draw no DC
* current, so each resistor node is its own output with a 0.8 pF hold capacitor.

* ------------------------------------------------------------------------------
* Body DAC, 60 mV a code into 12 kOhm
* ------------------------------------------------------------------------------

* binary units of 5 uA
xnb0    db0 iref vss vss      sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.6 ps=3.6
xnb1    db1 iref vss vss      sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
xnb2    db2 iref vss vss      sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.7 as=1.7 pd=13 ps=13
xsb0    sb vb0 db0 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xsb1    sb vb1 db1 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xsb2    sb vb2 db2 vss        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* PMOS mirror into the body resistor
xpb1    sb sb vdd vdd         sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=12 ps=23
xpb2    vbody sb vdd vdd      sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=12 ps=23
xrb     vbody vss vss         sky130_fd_pr__res_xhigh_po w=1 l=5.9
xcb     vbody vss             sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends vco_bias
