* ==============================================================================
* bias_gen.spice           Bandgap V/R reference currents and preset level
* ==============================================================================
.subckt bias_gen en iref_cp iref_cml iref_vco vpreset s0 s1 vdd vss

* ------------------------------------------------------------------------------
* Current-mode bandgap core, 10 uA a branch
* ------------------------------------------------------------------------------

* Each branch carries VBE / Ra plus dVBE / Rb, so the current is a temperature-flat
* voltage over an xhigh_po resistance and Icp x R1 holds with the filter's R1.

* branch sources
xcore_a    va pg vdd vdd       sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  ; 10 uA, 4 um finger and 1 um length in every p mirror
xcore_b    vb pg vdd vdd       sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* diode branch
xq1        vss vss va          sky130_fd_pr__pnp_05v5_W3p40L3p40
xra1_top   va tap_a vss        sky130_fd_pr__res_xhigh_po w=0.69 l=15.58     ; Ra, 123 kOhm in two pieces
xra1_bot   tap_a vss vss       sky130_fd_pr__res_xhigh_po w=0.69 l=23.37

* ptat branch, eight pnp in parallel
xrb        vb eb vss           sky130_fd_pr__res_xhigh_po w=0.69 l=4.19      ; Rb, 13.3 kOhm
xq2a       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h       vss vss eb          sky130_fd_pr__pnp_05v5_W3p40L3p40
xra2_top   vb tap_b vss        sky130_fd_pr__res_xhigh_po w=0.69 l=15.58
xra2_bot   tap_b vss vss       sky130_fd_pr__res_xhigh_po w=0.69 l=23.37

* core amplifier, p input at the Ra taps
* The inputs sit at 0.6 VBE on the Ra taps, so the p pair keeps its tail in saturation
* with VBE at 0.85 V (slow, cold, 1.71 V).
xamp_tail  amp_s pg vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xamp_1     amp_d tap_a amp_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xamp_2     amp_o tap_b amp_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xamp_3     amp_d amp_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_4     amp_o amp_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp      amp_o vss           sky130_fd_pr__cap_mim_m3_1 w=22 l=22           ; 1 pF dominant pole

* mirror master
* The amplifier drives an n device into the p master diode, so its output rests at one
* n threshold whatever vdd is, and its systematic offset stays fixed against dVBE.
xdrive     pg amp_o vss vss    sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA at the load diode's density
xmaster    pg pg vdd vdd       sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* ------------------------------------------------------------------------------
* Enable and start-up
* ------------------------------------------------------------------------------

xen_n      enb en vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_p      enb en vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoff_pg    pg en vdd vdd       sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds the mirrors off while disabled

* While the core current times Ra is under one VBE, both branches run on their
* Ra alone, va and vb nearly agree and the amplifier creeps for microseconds.
* So the sense branch, one core branch into a copy of Ra, holds the kick until
* that product passes the inverter's threshold, 0.82 to 0.88 V, against 1.2 V
* at the working point at every corner.
xsense_p   sense pg vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xsense_r   sense vss vss       sky130_fd_pr__res_xhigh_po w=0.69 l=38.95     ; Ra in one piece, tracks the core over passives
xkick_in_n kick sense vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_in_p kick sense kick_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkick_en   kick_s enb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; no kick while disabled
xkick_off  kick enb vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_b_n  kick_b kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_b_p  kick_b kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* The kick charges the compensation node, not pg, so the drive device reaches
* its working level within the kick and the amplifier only trims it after.
xkick      amp_o kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 8 to 15 uA, 0.7 V into 1 pF in under 0.1 us

* ------------------------------------------------------------------------------
* Reference current outputs, 50 uA each
* ------------------------------------------------------------------------------

xout_cp    iref_cp pg vdd vdd  sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5  ; five branch fingers
xout_cml   iref_cml pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xout_vco   iref_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5

* ------------------------------------------------------------------------------
* Preset levels
* ------------------------------------------------------------------------------

* The buffer's input pairs kick the selected level while they slew, so each
* level is held at about 6 to 20 kOhm and recovers in a few nanoseconds.

* mid level, vdd/2, 40 kOhm a side in five 200 kOhm legs
xrmid_ta   vdd level_mid vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_tb   vdd level_mid vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_tc   vdd level_mid vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_td   vdd level_mid vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_te   vdd level_mid vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_ba   level_mid vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_bb   level_mid vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_bc   level_mid vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_bd   level_mid vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3
xrmid_be   level_mid vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3

* low level, 50 uA into 6 kOhm of the reference resistor type
xlow_src   level_low pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5  ; five branch fingers
xrlow_a    level_low vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=9.45      ; 30 kOhm leg
xrlow_b    level_low vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=9.45      ; 30 kOhm leg
xrlow_c    level_low vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=9.45      ; 30 kOhm leg
xrlow_d    level_low vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=9.45      ; 30 kOhm leg
xrlow_e    level_low vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=9.45      ; 30 kOhm leg

* high level, 50 uA drawn through 6 kOhm from vdd
xhigh_ref  nref pg vdd vdd     sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xhigh_dio  nref nref vss vss   sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; long, the sink drain sits 0.8 V above
xhigh_snk  level_high nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7  ; five diode fingers
xrhigh_a   vdd level_high vss  sky130_fd_pr__res_xhigh_po w=0.69 l=9.45
xrhigh_b   vdd level_high vss  sky130_fd_pr__res_xhigh_po w=0.69 l=9.45
xrhigh_c   vdd level_high vss  sky130_fd_pr__res_xhigh_po w=0.69 l=9.45
xrhigh_d   vdd level_high vss  sky130_fd_pr__res_xhigh_po w=0.69 l=9.45
xrhigh_e   vdd level_high vss  sky130_fd_pr__res_xhigh_po w=0.69 l=9.45

* level select: 00 mid, 01 low, 1x high
xsel_s0b   s0 vss vss vdd vdd s0b              sky130_fd_sc_hd__inv_1
xsel_s1b   s1 vss vss vdd vdd s1b              sky130_fd_sc_hd__inv_1
xsel_mid   s0 s1 vss vss vdd vdd sel_mid       sky130_fd_sc_hd__nor2_1
xsel_low   s0b s1 vss vss vdd vdd sel_low      sky130_fd_sc_hd__nor2_1
xsel_midb  sel_mid vss vss vdd vdd sel_midb    sky130_fd_sc_hd__inv_1
xsel_lowb  sel_low vss vss vdd vdd sel_lowb    sky130_fd_sc_hd__inv_1

* level gates
xtg_mid_n  level_mid sel_mid level vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_mid_p  level_mid sel_midb level vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_low_n  level_low sel_low level vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_low_p  level_low sel_lowb level vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_high_n level_high s1 level vss        sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_high_p level_high s1b level vdd       sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Preset buffer, complementary inputs, 700 uA tails at the ends
* ------------------------------------------------------------------------------

* Near either end one half is cut off and the other settles the 60 pF plate
* alone, first in slew and then with its own pair's gm, so its tail current
* sets both parts of the preset time. At vdd/2 both halves drive the plate, so
* each tail drops its extra fingers there. Both run whether the preset is on
* or not.
xbuf_nref  buf_nr pg vdd vdd   sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9  ; 40 uA, so the tail line recovers from the extra fingers' edge
xbuf_ndio  buf_nr buf_nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.45 pd=8.58 ps=10.7
xbuf_tn    buf_ns buf_nr vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 nf=45 ad=13 as=13.3 pd=116 ps=118   ; 45 diode fingers
xbuf_tnx   buf_ns buf_nr buf_nx vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=25 ad=7.25 as=7.54 pd=64.5 ps=67  ; 25 more at the ends, vdd - 0.3 V within 0.2 us at ss
xbuf_nsw   buf_nx sel_midb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13 pd=85.8 ps=96.2  ; a few mV at 250 uA

* tail bias held apart from the core
* The tails' drains swing by a volt while the buffer slews, so their gates sit
* on their own diodes with 2 pF each, and the kick stays out of pg.
xbuf_cn    buf_nr vss          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xbuf_pmir  buf_pr buf_nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.45 pd=8.58 ps=10.7
xbuf_pdio  buf_pr buf_pr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xbuf_cp    vdd buf_pr          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xbuf_tp    buf_ps buf_pr vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=90 ad=52.2 as=52.8 pd=386 ps=390  ; 45 branch fingers
xbuf_tpx   buf_ps buf_pr buf_px vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=50 ad=29 as=29.6 pd=215 ps=219  ; 25 more at the ends, 0.3 V within 0.2 us at ss
xbuf_psw   buf_px sel_mid vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=172 ps=182  ; a few mV at 250 uA

* n-input half
xbuf_n1    buf_na level buf_ns vss     sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 nf=45 ad=26.1 as=27.3 pd=194 ps=202  ; widths follow the tail, same densities
xbuf_n2    vpreset vpreset buf_ns vss  sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 nf=45 ad=26.1 as=27.3 pd=194 ps=202
xbuf_n3    buf_na buf_na vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=56 ad=32.5 as=33.1 pd=241 ps=245
xbuf_n4    vpreset buf_na vdd vdd      sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=56 ad=32.5 as=33.1 pd=241 ps=245

* p-input half
xbuf_p1    buf_pa level buf_ps vdd     sky130_fd_pr__pfet_01v8_lvt w=372 l=0.5 nf=93 ad=54.1 as=54.7 pd=400 ps=405  ; widths follow the tail, same densities
xbuf_p2    vpreset vpreset buf_ps vdd  sky130_fd_pr__pfet_01v8_lvt w=372 l=0.5 nf=93 ad=54.1 as=54.7 pd=400 ps=405
xbuf_p3    buf_pa buf_pa vss vss       sky130_fd_pr__nfet_01v8_lvt w=92 l=0.5 nf=23 ad=13.3 as=14.5 pd=99 ps=107
xbuf_p4    vpreset buf_pa vss vss      sky130_fd_pr__nfet_01v8_lvt w=92 l=0.5 nf=23 ad=13.3 as=14.5 pd=99 ps=107

* wire load under 10 fF a local net, inside the junction estimate
.ends bias_gen
