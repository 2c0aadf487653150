* ==============================================================================
* div_cml23.spice             CML 2/3 prescaler cell
* ==============================================================================

.subckt div_cml23 inp inn outp outn modin modout p iref vdd vss

* Each master latch takes its gate as wired-OR pull-downs against ref, half a
* swing below vdd, because a stacked gate has no headroom at 1.71 V.
* Junctions are ad = as = 0.29 w, pd = ps = 2 (w + 0.29). Wire load estimate is
* 8 fF on outp and outn and 3 fF on each latch node (not drawn).

* ------------------------------------------------------------------------------
* Clock coupling
* ------------------------------------------------------------------------------
* The tank's common mode near vdd/2 leaves the tails in triode at ss, so the
* clock is coupled in and held at 0.68 vdd, about 1.2 V.
Xccp     inp    ckp                  sky130_fd_pr__cap_mim_m3_1  w=12   l=12
Xccn     inn    ckn                  sky130_fd_pr__cap_mim_m3_1  w=12   l=12
Xcbp     ckp    vck    vss           sky130_fd_pr__res_xhigh_po  w=0.35 l=4
Xcbn     ckn    vck    vss           sky130_fd_pr__res_xhigh_po  w=0.35 l=4

* divider about 30 + 64 kOhm, 19 uA
Xckt     vdd    vck    vss           sky130_fd_pr__res_xhigh_po  w=0.35 l=5
Xckb     vck    vss    vss           sky130_fd_pr__res_xhigh_po  w=0.35 l=11
Xckc     vck    vss                  sky130_fd_pr__cap_mim_m3_1  w=10   l=10

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------
* 50 uA diode, each tail mirrors it 6x for 300 uA
Xbias    iref   iref   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref replica: 50 uA through about 4.4 kOhm, near half the 0.5 V swing
Xrefr    vdd    ref    vss           sky130_fd_pr__res_high_po   w=1    l=12.5
Xrefi    ref    iref   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefc    ref    vss                  sky130_fd_pr__cap_mim_m3_1  w=5    l=5

* CMOS controls inverted locally
Xpbn     pb     p      vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpbp     pb     p      vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xmbn     modinb modin  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmbp     modinb modin  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* q1 master: d = not (q1 or q2), tracks while inn is high
* ------------------------------------------------------------------------------
Xa1lp    vdd    a1p    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xa1ln    vdd    a1n    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xa1d0    a1p    outp   a1t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa1d1    a1p    q2p    a1t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa1r     a1n    ref    a1t    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1xp    a1p    a1n    a1h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa1xn    a1n    a1p    a1h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa1ct    a1t    ckn    a1s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1ch    a1h    ckp    a1s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1tail  a1s    iref   vss    vss    sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

* ------------------------------------------------------------------------------
* q1 slave, tracks while inp is high
* ------------------------------------------------------------------------------
Xb1lp    vdd    outp   vss           sky130_fd_pr__res_high_po   w=1    l=4
Xb1ln    vdd    outn   vss           sky130_fd_pr__res_high_po   w=1    l=4
Xb1dp    outn   a1p    b1t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb1dn    outp   a1n    b1t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb1xp    outp   outn   b1h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb1xn    outn   outp   b1h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb1ct    b1t    ckp    b1s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb1ch    b1h    ckn    b1s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb1tail  b1s    iref   vss    vss    sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

* ------------------------------------------------------------------------------
* q2 master: d = q1 and m and p
* ------------------------------------------------------------------------------
Xa2lp    vdd    a2p    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xa2ln    vdd    a2n    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xa2d0    a2p    outn   a2t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa2d1    a2p    mn     a2t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa2d2    a2p    pb     a2t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa2r     a2n    ref    a2t    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa2xp    a2p    a2n    a2h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa2xn    a2n    a2p    a2h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa2ct    a2t    ckn    a2s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa2ch    a2h    ckp    a2s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa2tail  a2s    iref   vss    vss    sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

* ------------------------------------------------------------------------------
* q2 slave
* ------------------------------------------------------------------------------
Xb2lp    vdd    q2p    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xb2ln    vdd    q2n    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xb2dp    q2n    a2p    b2t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb2dn    q2p    a2n    b2t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb2xp    q2p    q2n    b2h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb2xn    q2n    q2p    b2h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb2ct    b2t    ckp    b2s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb2ch    b2h    ckn    b2s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb2tail  b2s    iref   vss    vss    sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

* ------------------------------------------------------------------------------
* m master: d = modin and not (q1 or q2)
* ------------------------------------------------------------------------------
Xa3lp    vdd    a3p    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xa3ln    vdd    a3n    vss           sky130_fd_pr__res_high_po   w=1    l=4
Xa3d0    a3p    modinb a3t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa3d1    a3p    outp   a3t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa3d2    a3p    q2p    a3t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa3r     a3n    ref    a3t    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa3xp    a3p    a3n    a3h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa3xn    a3n    a3p    a3h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa3ct    a3t    ckn    a3s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa3ch    a3h    ckp    a3s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa3tail  a3s    iref   vss    vss    sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

* ------------------------------------------------------------------------------
* m slave, modout is its true side (CML level, unused in the divider)
* ------------------------------------------------------------------------------
Xb3lp    vdd    modout vss           sky130_fd_pr__res_high_po   w=1    l=4
Xb3ln    vdd    mn     vss           sky130_fd_pr__res_high_po   w=1    l=4
Xb3dp    mn     a3p    b3t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb3dn    modout a3n    b3t    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb3xp    modout mn     b3h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb3xn    mn     modout b3h    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb3ct    b3t    ckp    b3s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb3ch    b3h    ckn    b3s    vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb3tail  b3s    iref   vss    vss    sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

.ends div_cml23
