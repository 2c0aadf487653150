* ==============================================================================
* bbpd.spice               Bang-bang sampler with trimmed reference delay
* ==============================================================================
.subckt bbpd ref div early t0 t1 t2 t3 t4 vdd vss

* ------------------------------------------------------------------------------
* Reference delay, trimmed by t4..t0
* ------------------------------------------------------------------------------

xref1_n    ref_a ref vss vss      sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; input load as on div
xref1_p    ref_a ref vdd vdd      sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xref2_n    ref_b ref_a vss vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives the trim load
xref2_p    ref_b ref_a vdd vdd    sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xref3_n    ref_c ref_b vss vss    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xref3_p    ref_c ref_b vdd vdd    sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xref4_n    ref_d ref_c vss vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref4_p    ref_d ref_c vdd vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* binary trim loads, about 2.5 ps a step
* Code 16 matches the dummy on div, so the trim spans about -40 to +40 ps.
xtrim0_c   ref_b trim0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43                    ; 5 fF
xtrim1_c   ref_b trim1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09                    ; 10 fF
xtrim2_c   ref_b trim2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01                    ; 20 fF
xtrim3_c   ref_b trim3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32                    ; 40 fF
xtrim4_c   ref_b trim4 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17                    ; 80 fF
xtrim0_s   trim0 t0 vss vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1_s   trim1 t1 vss vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_s   trim2 t2 vss vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim3_s   trim3 t3 vss vss       sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtrim4_s   trim4 t4 vss vss       sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7

* ------------------------------------------------------------------------------
* Divider delay, dummy load fixed at code 16
* ------------------------------------------------------------------------------

xdiv1_n    div_a div vss vss      sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdiv1_p    div_a div vdd vdd      sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdiv2_n    div_b div_a vss vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv2_p    div_b div_a vdd vdd    sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xdiv3_n    div_c div_b vss vss    sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdiv3_p    div_c div_b vdd vdd    sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdiv4_n    div_d div_c vss vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv4_p    div_d div_c vdd vdd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdummy0_c  div_b dummy0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xdummy1_c  div_b dummy1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xdummy2_c  div_b dummy2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xdummy3_c  div_b dummy3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xdummy4_c  div_b dummy4 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xdummy0_s  dummy0 vss vss vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdummy1_s  dummy1 vss vss vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy2_s  dummy2 vss vss vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy3_s  dummy3 vss vss vss     sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdummy4_s  dummy4 vdd vss vss     sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7

* ------------------------------------------------------------------------------
* Arbiter, cross-coupled NAND pair
* ------------------------------------------------------------------------------

* first rising input pulls its own side low and holds the other side high
xarb_ra_p  ref_won ref_d vdd vdd       sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarb_rb_p  ref_won div_won vdd vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarb_ra_n  ref_won ref_d arb_rm vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarb_rb_n  arb_rm div_won vss vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarb_da_p  div_won div_d vdd vdd       sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarb_db_p  div_won ref_won vdd vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarb_da_n  div_won div_d arb_dm vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarb_db_n  arb_dm ref_won vss vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Decision hold and output
* ------------------------------------------------------------------------------

xhold_q    div_won hold_qb vss vss vdd vdd hold_q    sky130_fd_sc_hd__nand2_1
xhold_qb   ref_won hold_q vss vss vdd vdd hold_qb    sky130_fd_sc_hd__nand2_1
xout       hold_q vss vss vdd vdd early              sky130_fd_sc_hd__buf_2

* wire load under 5 fF a local net, inside the junction estimate
.ends bbpd
