* ==============================================================================
* pfd.spice                Tri-state phase-frequency detector
* ==============================================================================
.subckt pfd ref div up upb dn dnb vdd vss

* state flops, D tied high
xflop_up   ref vdd reset_b vss vss vdd vdd qup      sky130_fd_sc_hd__dfrtp_1
xflop_dn   div vdd reset_b vss vss vdd vdd qdn      sky130_fd_sc_hd__dfrtp_1

* reset with anti-dead-zone delay
* The delay buffer keeps both pump branches on for 0.5 to 1 ns after the later edge, so
* the pump never sees a pulse shorter than its own switching time.
xreset     qup qdn vss vss vdd vdd reset_n          sky130_fd_sc_hd__nand2_1
xdelay1    reset_n vss vss vdd vdd reset_d          sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2    reset_d vss vss vdd vdd reset_b          sky130_fd_sc_hd__buf_1

* up true output, two inverters
xup1_n     up_i qup vss vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a third of the next stage
xup1_p     up_i qup vdd vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2_n     up up_i vss vss    sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; drives 150 fF of switch gates
xup2_p     up up_i vdd vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2

* up complement, inverter and matching gate
* The complement passes one inverter and an always-on transmission gate, so its edge
* lines up with the true output's second inverter.
xupb1_n    upb_i qup vss vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xupb1_p    upb_i qup vdd vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  ; slow rise matches the two-stage fall of the true output
xupb2_n    upb_i vdd upb vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; always on
xupb2_p    upb_i vss upb vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2  ; always on

* down true output, two inverters
xdn1_n     dn_i qdn vss vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1_p     dn_i qdn vdd vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2_n     dn dn_i vss vss    sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xdn2_p     dn dn_i vdd vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2

* down complement, inverter and matching gate
xdnb1_n    dnb_i qdn vss vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xdnb1_p    dnb_i qdn vdd vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  ; slow rise matches the two-stage fall of the true output
xdnb2_n    dnb_i vdd dnb vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; always on
xdnb2_p    dnb_i vss dnb vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2  ; always on

* wire load under 5 fF a local net, inside the junction estimate
.ends pfd
