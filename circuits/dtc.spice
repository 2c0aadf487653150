* ==============================================================================
* dtc.spice                   9-bit digital-to-time converter
* ==============================================================================
.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
* Line nodes carry device capacitance only. A MIM unit here stretches the
* slow-corner tap past 90 ps and the fine step past 3 ps, so the fine steps
* are MOS gate capacitance instead and track the taps.
* Stage n 1.26 / p 1.89: 54 ps a tap at tt, 70 ps at ss. Wire load about 1 fF a node.

* Input stage. One inversion here puts a rising edge on the fine node, where
* the PMOS units track the taps (see Fine steps).
xmp_t0       t0     in     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t0       t0     in     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* taps 1 to 15
xmp_m1       m1     t0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m1       m1     t0     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t1       t1     m1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t1       t1     m1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m2       m2     t1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m2       m2     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t2       t2     m2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t2       t2     m2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m3       m3     t2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m3       m3     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t3       t3     m3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t3       t3     m3     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m4       m4     t3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m4       m4     t3     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t4       t4     m4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t4       t4     m4     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m5       m5     t4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m5       m5     t4     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t5       t5     m5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t5       t5     m5     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m6       m6     t5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m6       m6     t5     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t6       t6     m6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t6       t6     m6     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m7       m7     t6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m7       m7     t6     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t7       t7     m7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t7       t7     m7     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m8       m8     t7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m8       m8     t7     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t8       t8     m8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t8       t8     m8     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m9       m9     t8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m9       m9     t8     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t9       t9     m9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t9       t9     m9     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m10      m10    t9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m10      m10    t9     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t10      t10    m10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t10      t10    m10    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m11      m11    t10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m11      m11    t10    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t11      t11    m11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t11      t11    m11    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m12      m12    t11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m12      m12    t11    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t12      t12    m12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t12      t12    m12    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m13      m13    t12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m13      m13    t12    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t13      t13    m13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t13      t13    m13    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m14      m14    t13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m14      m14    t13    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t14      t14    m14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t14      t14    m14    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_m15      m15    t14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m15      m15    t14    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_t15      t15    m15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_t15      t15    m15    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* dummy stage so that tap 15 sees the same load as the others
xmp_m16      m16    t15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xmn_m16      m16    t15    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------
* code complements (minimum size, static between edges)
xmp_c5b      c5b    c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c5b      c5b    c5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_c6b      c6b    c6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c6b      c6b    c6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_c7b      c7b    c7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c7b      c7b    c7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_c8b      c8b    c8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c8b      c8b    c8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 1 enables from c5, c6
xmpa_e10     e1b0   c5b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e10     e1b0   c6b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e10     e1b0   c5b    x_e10  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e10     x_e10  c6b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e10      e10    e1b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e10      e10    e1b0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e11     e1b1   c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e11     e1b1   c6b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e11     e1b1   c5     x_e11  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e11     x_e11  c6b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e11      e11    e1b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e11      e11    e1b1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e12     e1b2   c5b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e12     e1b2   c6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e12     e1b2   c5b    x_e12  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e12     x_e12  c6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e12      e12    e1b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e12      e12    e1b2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e13     e1b3   c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e13     e1b3   c6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e13     e1b3   c5     x_e13  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e13     x_e13  c6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e13      e13    e1b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e13      e13    e1b3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 2 enables from c7, c8
xmpa_e20     e2b0   c7b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e20     e2b0   c8b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e20     e2b0   c7b    x_e20  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e20     x_e20  c8b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e20      e20    e2b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e20      e20    e2b0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e21     e2b1   c7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e21     e2b1   c8b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e21     e2b1   c7     x_e21  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e21     x_e21  c8b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e21      e21    e2b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e21      e21    e2b1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e22     e2b2   c7b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e22     e2b2   c8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e22     e2b2   c7b    x_e22  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e22     x_e22  c8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e22      e22    e2b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e22      e22    e2b2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e23     e2b3   c7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e23     e2b3   c8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e23     e2b3   c7     x_e23  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e23     x_e23  c8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e23      e23    e2b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e23      e23    e2b3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Level 1: inverter and transmission gate, tap 4g+i onto group node g; every path
* has the same depth. A stacked tristate leaves a floating inner node whose stale
* charge moves the first edge after a code change by 1 to 17 ps, so each inverter
* always runs and only the gate switches.
xmpd_t0      i0     t0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t0      i0     t0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t0      g0     e10    i0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t0      g0     e1b0   i0     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t1      i1     t1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t1      i1     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t1      g0     e11    i1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t1      g0     e1b1   i1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t2      i2     t2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t2      i2     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t2      g0     e12    i2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t2      g0     e1b2   i2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t3      i3     t3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t3      i3     t3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t3      g0     e13    i3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t3      g0     e1b3   i3     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t4      i4     t4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t4      i4     t4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t4      g1     e10    i4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t4      g1     e1b0   i4     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t5      i5     t5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t5      i5     t5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t5      g1     e11    i5     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t5      g1     e1b1   i5     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t6      i6     t6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t6      i6     t6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t6      g1     e12    i6     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t6      g1     e1b2   i6     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t7      i7     t7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t7      i7     t7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t7      g1     e13    i7     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t7      g1     e1b3   i7     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t8      i8     t8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t8      i8     t8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t8      g2     e10    i8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t8      g2     e1b0   i8     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t9      i9     t9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t9      i9     t9     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t9      g2     e11    i9     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t9      g2     e1b1   i9     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t10     i10    t10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t10     i10    t10    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t10     g2     e12    i10    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t10     g2     e1b2   i10    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t11     i11    t11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t11     i11    t11    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t11     g2     e13    i11    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t11     g2     e1b3   i11    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t12     i12    t12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t12     i12    t12    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t12     g3     e10    i12    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t12     g3     e1b0   i12    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t13     i13    t13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t13     i13    t13    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t13     g3     e11    i13    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t13     g3     e1b1   i13    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t14     i14    t14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t14     i14    t14    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t14     g3     e12    i14    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t14     g3     e1b2   i14    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd_t15     i15    t15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd_t15     i15    t15    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmne_t15     g3     e13    i15    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe_t15     g3     e1b3   i15    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level 2: inverter and transmission gate, group node g onto sel (about 15 fF with wire)
xmpd_g0      j0     g0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmnd_g0      j0     g0     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmne_g0      sel    e20    j0     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpe_g0      sel    e2b0   j0     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpd_g1      j1     g1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmnd_g1      j1     g1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmne_g1      sel    e21    j1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpe_g1      sel    e2b1   j1     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpd_g2      j2     g2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmnd_g2      j2     g2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmne_g2      sel    e22    j2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpe_g2      sel    e2b2   j2     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpd_g3      j3     g3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmnd_g3      j3     g3     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmne_g3      sel    e23    j3     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpe_g3      sel    e2b3   j3     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* ------------------------------------------------------------------------------
* Fine steps
* ------------------------------------------------------------------------------
* Each fine unit is a PMOS gate on the fine node, with source and drain at vdd
* when its bit is set and at vss when not. The node rises through the driver's
* pull-up, so a set unit stays inverted over the half swing that sets the delay.
* NMOS units on a falling node lose step against the tap at slow, 1.71 V and
* -40 C (34.2 fine steps a tap), where these hold 31.2. Switch inverters scale
* with the unit count so each bit sees the same RC, and a minimum inverter
* ahead of each makes a set bit's level vdd.

* driver: pull-up 3.78 and unit 1.42 give 29.8 fine steps a tap at tt, so the
* fine span overshoots each tap by 2.2 ps, inside the 3 ps step. The pull-down
* carries only the falling edge.
xmp_drv      fine   sel    vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xmn_drv      fine   sel    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* c0: 1 unit
xmp_xb0      xb0    c0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb0      xb0    c0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x0       x0     xb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_x0       x0     xb0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp0_0      x0     fine   x0     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* c1: 2 units
xmp_xb1      xb1    c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb1      xb1    c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x1       x1     xb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_x1       x1     xb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcp1_0      x1     fine   x1     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp1_1      x1     fine   x1     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* c2: 4 units
xmp_xb2      xb2    c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb2      xb2    c2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x2       x2     xb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmn_x2       x2     xb2    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmcp2_0      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp2_1      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp2_2      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp2_3      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* c3: 8 units
xmp_xb3      xb3    c3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb3      xb3    c3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x3       x3     xb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmn_x3       x3     xb3    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmcp3_0      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp3_1      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp3_2      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp3_3      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp3_4      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp3_5      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp3_6      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp3_7      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* c4: 16 units
xmp_xb4      xb4    c4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb4      xb4    c4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x4       x4     xb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xmn_x4       x4     xb4    vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmcp4_0      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_1      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_2      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_3      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_4      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_5      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_6      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_7      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_8      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_9      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_10     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_11     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_12     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_13     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_14     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmcp4_15     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* ob restores the output's polarity. out: two kit flop clock pins and about
* 20 um of wire (5 fF)
xmp_ob       ob     fine   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_ob       ob     fine   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_out      out    ob     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_out      out    ob     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dtc
