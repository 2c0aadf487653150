* ==============================================================================
* vco_bias.spice           Buffered gate and body bias DACs of the core
* ==============================================================================
.subckt vco_bias vg vbody vg0 vg1 vg2 vg3 vb0 vb1 vb2 iref vdd vss

* ------------------------------------------------------------------------------
* Reference and units
* ------------------------------------------------------------------------------

* Every DAC current is a whole number of identical 1 um by 2 um fingers, as in
* the reference diode. The kit bins a device by its whole width, so a single
* wider or many-fingered unit misses its ratio by up to 30%.
xnr1   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  ; 15 pairs of 1.67 uA units
xnr2   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr3   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr4   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr5   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr6   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr7   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr8   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr9   iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr10  iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr11  iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr12  iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr13  iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr14  iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnr15  iref iref vss vss     sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* p bias line, one unit
xnp     pb iref vss vss       sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb     pb pb vdd vdd         sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6        ; p unit, gm/ID 12, tails saturate at 0.27 V

* ------------------------------------------------------------------------------
* Gate DAC, 0.5 V plus 46.7 mV a code
* ------------------------------------------------------------------------------

* The loop holds fb at vx, 0.35 V, so vg = 0.35 V x (1 + rf/rg) + code x 1.67 uA x rf.
* The code units sink from a node that does not move, and the p input pair
* works at 0.35 V at every corner, where no pair could follow 0.5 to 1.2 V.

* reference level, one unit into 210 kOhm
xpx     vx pb vdd vdd         sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrx1    vx rx vss             sky130_fd_pr__res_xhigh_po w=0.69 l=33.3      ; 210 kOhm in two pieces
xrx2    rx vss vss            sky130_fd_pr__res_xhigh_po w=0.69 l=33.3
xcx     vx vss                sky130_fd_pr__cap_mim_m3_1 w=16 l=16          ; holds vx against the input pair's kick

* code units, 1, 2, 4 and 8 of 1.67 uA
xng0    dg0 iref vss vss      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng1    dg1 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xng2a   dg2 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xng2b   dg2 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xng3a   dg3 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xng3b   dg3 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xng3c   dg3 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xng3d   dg3 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsg0    fb vg0 dg0 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg1    fb vg1 dg1 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg2    fb vg2 dg2 vss        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg3    fb vg3 dg3 vss        sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback network
xrf     vg fb vss             sky130_fd_pr__res_xhigh_po w=0.69 l=9.23      ; 29.1 kOhm, 46.7 mV a unit
xrg     fb vss vss            sky130_fd_pr__res_xhigh_po w=0.69 l=22.2      ; 70 kOhm, 0.5 V at code 0
xcf     vg fb                 sky130_fd_pr__cap_mim_m3_1 w=6 l=6            ; 76 fF against the pair's gate

* first stage, p input at 0.35 V
xgt     tg pb vdd vdd         sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7   ; 6.2 uA
xg1     gd fb tg vdd          sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   ; gm/ID 14, 44 uS, small gate on fb
xg2     gx vx tg vdd          sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xg3     gd gd vss vss         sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; 0.4 uA/um, rests near the gate of xg6
xg4     gx gd vss vss         sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* output stage
* The gate resistors into the blocking capacitors load vg with 7.3 kOhm above
* 10 MHz, so the output stage carries 15 uA more than the network and the code
* units need, for a gm of 350 uS.
xg6     vg gx vdd vdd         sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9  ; 23 to 48 uA, gm/ID 15
xgb     vg iref vss vss       sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.3 ps=12.9   ; 15 uA
xgrz    gx gz vss             sky130_fd_pr__res_xhigh_po w=0.69 l=1.27      ; 4 kOhm, about 1/gm of xg6
xgcc    gz vg                 sky130_fd_pr__cap_mim_m3_1 w=6 l=6            ; 76 fF, 21 to 40 MHz at 57 degrees or more
xgch    vg vss                sky130_fd_pr__cap_mim_m3_1 w=10 l=10          ; 0.2 pF, holds the tank ripple near 2 mV

* ------------------------------------------------------------------------------
* Body DAC, 58.5 mV a code over a 7 mV floor
* ------------------------------------------------------------------------------

* code units, 1, 2 and 4 of 1.67 uA
* The floor holds code 0 at 7 mV and keeps sb biased. With code 0 at 4 mV the
* sink sat deep in triode, bx rose 0.3 V above its working level, and the body
* reached the kick code 20 ns later.
xnb0    db0 iref vss vss      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1    db1 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnb2a   db2 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnb2b   db2 iref vss vss      sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnbfa   sb iref bf vss        sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; 0.15 uA floor, two in series
xnbfb   bf iref vss vss       sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb0    sb vb0 db0 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1    sb vb1 db1 vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2    sb vb2 db2 vss        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p mirror into 36.2 kOhm
xpb1    sb sb vdd vdd         sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; small, so sb settles in a few ns
xpb2    rb sb vdd vdd         sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb     rb vss vss            sky130_fd_pr__res_xhigh_po w=0.69 l=11.47     ; 36.2 kOhm, 58.5 mV a unit over the floor

* first stage, p input at 0 to 0.42 V
xbt     tb pb vdd vdd         sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7   ; 6.3 uA
xbrs    vbody bs vss          sky130_fd_pr__res_xhigh_po w=0.69 l=3.17      ; 10 kOhm into the gate keeps the 6 GHz ripple off the pair
xb1     bd bs tb vdd          sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2   ; gm/ID 14, small gate on rb
xb2     bx rb tb vdd          sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xb3     bd bd vss vss         sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; density of xb5, so bx rests at the diode's level
xb4     bx bd vss vss         sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* output stage, an n sink for the junction current under swing
* The tank's 6 GHz ripple on the well is rectified by the junctions, so the
* well current moves by several uA with the ripple and the core's state, and
* acts as a negative conductance. With 0.5 pF on vbody the loop fell into a
* relaxation cycle, so the output holds 2 pF, and the output stage runs at
* 48 uA for a low output impedance up to the loop's crossover.
xb5     vbody bx vss vss      sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.9 pd=106 ps=116 ; 0.48 uA/um, gm/ID 21, 1 mS, saturates at 0.1 V
xb6     vbody pb vdd vdd      sky130_fd_pr__pfet_01v8 w=150 l=2 nf=30 ad=21.8 as=23.2 pd=159 ps=169 ; 48 uA pull-up, also sources a well current of either sign
xbrz    bx bz vss             sky130_fd_pr__res_xhigh_po w=0.69 l=1.27      ; 4 kOhm zero
xbcc    bz vbody              sky130_fd_pr__cap_mim_m3_1 w=13 l=13          ; 0.35 pF, 10 to 18 MHz at 70 degrees or more
xbch    vbody vss             sky130_fd_pr__cap_mim_m3_1 w=32 l=32          ; 2 pF, ripple near 10 mV

.ends vco_bias
