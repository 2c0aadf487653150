* ==============================================================================
* cp.spice                 Current-steering charge pump with dump buffer
* ==============================================================================
.subckt cp up upb dn dnb out ibias i0 i1 i2 vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ibias termination, 50 uA
xbias_n     ibias ibias vss vss   sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9  ; 3.2 um finger and 1 um length in every n mirror

* up-side reference, 200 uA
* The up current is copied twice (this pair, then its sources) and the down current
* once, so this pair has four times the area of the ibias termination. That halves
* its share of the up and down mismatch for 150 uA more.
xpref_n     pbias ibias vss vss   sky130_fd_pr__nfet_01v8 w=102.4 l=1 nf=32 ad=14.8 as=15.7 pd=112 ps=119     ; 4 x the termination
xpref_p     pbias pbias vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=156.8 l=1 nf=64 ad=22.7 as=23.4 pd=175 ps=181  ; 2% wide against the n mirror's higher Vds

* bias line decoupling
* The source drains swing with every steering edge and couple into both bias lines
* through about 0.3 pF of overlap, so each line holds 2 pF.
xibias_c    ibias vss             sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5        ; 2 pF
xpbias_c    pbias vdd             sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5        ; 2 pF

* amplifier tail references
xtail_n     ntail ibias vss vss   sky130_fd_pr__nfet_01v8 w=102.4 l=1 nf=32 ad=14.8 as=15.7 pd=112 ps=119  ; 200 uA
xaref_n     aref ibias vss vss    sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9  ; 50 uA into the p tail diode
xaref_p     aref aref vdd vdd     sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=16 ad=5.57 as=6.26 pd=43 ps=48.4
xtail_p     ptail aref vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=153.6 l=1 nf=64 ad=22.3 as=23 pd=172 ps=177  ; 200 uA

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

xi0b_n      i0b i0 vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0b_p      i0b i0 vdd vdd        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1b_n      i1b i1 vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1b_p      i1b i1 vdd vdd        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2b_n      i2b i2 vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2b_p      i2b i2 vdd vdd        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Down sources, 125 uA a unit, Icp = 125 uA x (2 + code)
* ------------------------------------------------------------------------------

xdn_base    nsrc ibias vss vss    sky130_fd_pr__nfet_01v8 w=128 l=1 nf=40 ad=18.6 as=19.5 pd=140 ps=147  ; 2 units, always on
xdn_code0   nsrc ngate0 vss vss   sky130_fd_pr__nfet_01v8 w=64 l=1 nf=20 ad=9.28 as=10.2 pd=69.8 ps=76.8  ; 1 unit
xdn_code1   nsrc ngate1 vss vss   sky130_fd_pr__nfet_01v8 w=128 l=1 nf=40 ad=18.6 as=19.5 pd=140 ps=147  ; 2 units
xdn_code2   nsrc ngate2 vss vss   sky130_fd_pr__nfet_01v8 w=256 l=1 nf=80 ad=37.1 as=38 pd=279 ps=286  ; 4 units

* down gate switches
xng0_on_n   ibias i0 ngate0 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng0_on_p   ibias i0b ngate0 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng0_off    ngate0 i0b vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng1_on_n   ibias i1 ngate1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng1_on_p   ibias i1b ngate1 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng1_off    ngate1 i1b vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng2_on_n   ibias i2 ngate2 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng2_on_p   ibias i2b ngate2 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng2_off    ngate2 i2b vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Up sources, 125 uA a unit
* ------------------------------------------------------------------------------

xup_base    psrc pbias vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=80 ad=27.8 as=28.5 pd=215 ps=221  ; 2 units
xup_code0   psrc pgate0 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=40 ad=13.9 as=14.6 pd=108 ps=113  ; 1 unit
xup_code1   psrc pgate1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=80 ad=27.8 as=28.5 pd=215 ps=221  ; 2 units
xup_code2   psrc pgate2 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=160 ad=55.7 as=56.4 pd=430 ps=436  ; 4 units

* up gate switches
xpg0_on_n   pbias i0 pgate0 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg0_on_p   pbias i0b pgate0 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg0_off    pgate0 i0 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg1_on_n   pbias i1 pgate1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg1_on_p   pbias i1b pgate1 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg1_off    pgate1 i1 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg2_on_n   pbias i2 pgate2 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2_on_p   pbias i2b pgate2 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg2_off    pgate2 i2 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

xsw_dn_out  out dn nsrc vss       sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7  ; about 90 Ohm with 0.3 V on out
xsw_dn_dump dump dnb nsrc vss     sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xsw_up_out  out upb psrc vdd      sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.6 ps=59.2  ; about 85 Ohm with vdd - 0.3 V on out
xsw_up_dump dump up psrc vdd      sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.6 ps=59.2

* down gate loads
* The p switches are six times wider than the n switches. These gate loads give dn and
* dnb the edge rate of up and upb, so both branches steer at the same instant.
xdn_load    vss dn vss vss        sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xdnb_load   vss dnb vss vss       sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* dump node hold
xdump_c     dump vss              sky130_fd_pr__cap_mim_m3_1 w=20 l=20            ; about 0.8 pF

* ------------------------------------------------------------------------------
* Dump buffer, complementary inputs for 0.3 V to vdd - 0.3 V
* ------------------------------------------------------------------------------

* Two five-transistor halves share the output, so the p half covers the low end of
* the range and the n half the high end. The PFD now keeps both switches of a pair on
* for a moment at each transfer, which joins dump to out through the source node, so
* each half runs at 200 uA to sink the up and down difference at the range ends with
* dump nearer out.

* n-input half
xamp_n1     amp_na out ntail vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9
xamp_n2     dump dump ntail vss    sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9
xamp_n3     amp_na amp_na vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=16 ad=5.57 as=6.26 pd=43 ps=48.4
xamp_n4     dump amp_na vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=16 ad=5.57 as=6.26 pd=43 ps=48.4

* p-input half
xamp_p1     amp_pa out ptail vdd   sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xamp_p2     dump dump ptail vdd    sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xamp_p3     amp_pa amp_pa vss vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xamp_p4     dump amp_pa vss vss    sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* wire load about 20 fF on out and dump, inside the junction estimate
.ends cp
