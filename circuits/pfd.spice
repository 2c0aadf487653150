* ==============================================================================
* pfd.spice                Tri-state phase-frequency detector
* ==============================================================================
.subckt pfd ref div en up upb dn dnb vdd vss

* state flops, D on the enable
* With en low each flop loads a low on its next clock edge and neither output
* pulses, so the pump steers its whole current into the dump node while vtune
* is preset. With en high they run as a tri-state detector with D tied high.
xflop_up   ref en reset_b vss vss vdd vdd qup       sky130_fd_sc_hd__dfrtp_1
xflop_dn   div en reset_b vss vss vdd vdd qdn       sky130_fd_sc_hd__dfrtp_1

* reset with anti-dead-zone delay
* The delay buffer keeps both pump branches on for 0.5 to 1 ns after the later edge, so
* the pump never sees a pulse shorter than its own switching time.
xreset     qup qdn vss vss vdd vdd reset_n          sky130_fd_sc_hd__nand2_1
xdelay1    reset_n vss vss vdd vdd reset_d          sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3    reset_d vss vss vdd vdd reset_e          sky130_fd_sc_hd__clkdlybuf4s15_1   ; stands for the flops' reset-to-Q, which no longer ends a pulse
xdelay2    reset_e vss vss vdd vdd reset_b          sky130_fd_sc_hd__buf_1

* common end of both pulses
* Each output's first stage is a NAND of its flop and this line, which falls before
* either flop's reset reaches Q. Both pulses then end on one edge, and the mismatch
* of the flops' reset-to-Q (up to 35 ps apart at ss) leaves the static error.
xgate      reset_e vss vss vdd vdd gate             sky130_fd_sc_hd__buf_4             ; eight NAND gates

* Each steering pair makes before it breaks. A source node left floating between its
* two switches is recharged from out when the pump turns on but from the dump node
* when it turns off, which set most of the 97 to 138 ps of static error on nominal
* models.

* up true output, NAND and inverter
xup1_n     up_i qup up_s vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6    ; dump switch lets go after the out switch takes over, overlap 0.55 ns at ff
xup1_ng    up_s gate vss vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xup1_p     up_i qup vdd vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup1_pg    up_i gate vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2_n     up up_i vss vss    sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; drives 150 fF of switch gates
xup2_p     up up_i vdd vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2

* up complement, NAND and matching gate
* The complement passes one gate and an always-on transmission gate, so its edge
* lines up with the true output's second inverter.
xupb1_n    upb_i qup upb_s vss  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
xupb1_ng   upb_s gate vss vss   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
xupb1_p    upb_i qup vdd vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  ; slow rise matches the two-stage fall of the true output
xupb1_pg   upb_i gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; late release of the up out switch, 4 um keeps it short at ss
xupb2_n    upb_i vdd upb vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; always on
xupb2_p    upb_i vss upb vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2  ; always on

* down true output, NAND and inverter
xdn1_n     dn_i qdn dn_s vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1_ng    dn_s gate vss vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1_p     dn_i qdn vdd vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1_pg    dn_i gate vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2_n     dn dn_i vss vss    sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xdn2_p     dn dn_i vdd vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2

* down complement, NAND and two inverters
* The n switches conduct while their gates are high, so this complement falls late
* and rises early, the opposite of the up complement. The delay sits in the middle
* stage and the last stage keeps the edge sharp, so the dump switch lets go a fixed
* time after the out switch takes over, whatever the switch threshold at the lock
* vtune.
xdnb1_n    dnb_a qdn dnb_s vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnb1_ng   dnb_s gate vss vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnb1_p    dnb_a qdn vdd vdd    sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnb1_pg   dnb_a gate vdd vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnb2_n    dnb_b dnb_a vss vss  sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.6 as=1.6 pd=11.6 ps=11.6    ; early rise of dnb, 5.5 um centres the zero of net charge over tt, ss and ff
xdnb2_p    dnb_b dnb_a vdd vdd  sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08  ; late fall of dnb
xdnb3_n    dnb dnb_b vss vss    sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xdnb3_p    dnb dnb_b vdd vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2  ; drives 100 fF of switch and load gates

* wire load under 5 fF a local net, inside the junction estimate
.ends pfd
