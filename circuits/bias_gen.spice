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

* The sense branch sees no current until the core runs, so its inverter pulls pg low
* through the kick device. Once the core carries current the kick turns off.
xsense_p   sense pg vdd vdd    sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xsense_n1  sense vdd sense_m vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; two in series, about 4 uA pull-down
xsense_n2  sense_m vdd vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_in_n kick sense vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_in_p kick sense kick_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkick_en   kick_s enb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; no kick while disabled
xkick_off  kick enb vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick      pg kick vss vss     sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; outpulls the master diode for a start within 0.2 us

* ------------------------------------------------------------------------------
* Reference current outputs, 50 uA each
* ------------------------------------------------------------------------------

xout_cp    iref_cp pg vdd vdd  sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5  ; five branch fingers
xout_cml   iref_cml pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xout_vco   iref_vco pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5

* ------------------------------------------------------------------------------
* Preset levels
* ------------------------------------------------------------------------------

* mid level, vdd/2
xrmid_top  vdd level_mid vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3      ; 200 kOhm
xrmid_bot  level_mid vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=63.3

* low level, 10 uA into 30 kOhm of the reference resistor type
xlow_src   level_low pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xrlow      level_low vss vss   sky130_fd_pr__res_xhigh_po w=0.69 l=9.45      ; 30 kOhm

* high level, 10 uA drawn through 30 kOhm from vdd
xhigh_ref  nref pg vdd vdd     sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xhigh_dio  nref nref vss vss   sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_snk  level_high nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrhigh     vdd level_high vss  sky130_fd_pr__res_xhigh_po w=0.69 l=9.45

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
* Preset buffer, complementary inputs, 50 uA tails
* ------------------------------------------------------------------------------

xbuf_tp    buf_ps pg vdd vdd   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xbuf_nref  buf_nr pg vdd vdd   sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xbuf_ndio  buf_nr buf_nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_tn    buf_ns buf_nr vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7

* n-input half
xbuf_n1    buf_na level buf_ns vss     sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xbuf_n2    vpreset vpreset buf_ns vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xbuf_n3    buf_na buf_na vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 nf=4 ad=1.39 as=2.09 pd=10.8 ps=16.1
xbuf_n4    vpreset buf_na vdd vdd      sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 nf=4 ad=1.39 as=2.09 pd=10.8 ps=16.1

* p-input half
xbuf_p1    buf_pa level buf_ps vdd     sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xbuf_p2    vpreset vpreset buf_ps vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xbuf_p3    buf_pa buf_pa vss vss       sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_p4    vpreset buf_pa vss vss      sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load under 10 fF a local net, inside the junction estimate
.ends bias_gen
