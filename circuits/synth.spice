* ==============================================================================
* synth.spice                 Gamrel synthesizer, analog top level
* ==============================================================================
.subckt synth ref lop lon div refd early vtune
+ b0 b1 b2 b3 b4 vg0 vg1 vg2 vg3 vb0 vb1 vb2 p0 p1 p2 p3
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 i0 i1 i2 t0 t1 t2 t3 t4 s0 s1 en preset preset_b pump_on vdd vss

* bias
xbias en iref_cp iref_cml iref_vco vpreset s0 s1 vdd vss bias_gen

* oscillator and its loads
xvco outp outn vtune b0 b1 b2 b3 b4 vg0 vg1 vg2 vg3 vb0 vb1 vb2 iref_vco vdd vss vco
xlo  outp outn lop lon vdd vss lo_buffer
xdiv outp outn div p0 p1 p2 p3 iref_cml vdd vss divider

* reference path and detectors
xdtc  ref refd c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss dtc
xpfd  refd div pump_on up upb dn dnb vdd vss pfd  ; pump_on low holds the pump idle while vtune is preset
xbbpd refd div early t0 t1 t2 t3 t4 vdd vss bbpd

* pump and filter
xcp up upb dn dnb cpout iref_cp i0 i1 i2 vdd vss cp
xlf cpout vtune vpreset preset preset_b vdd vss loop_filter

* wire loads between blocks
* Each top-level route is estimated at 0.1 fF/um of metal 2 to 4 over the
* substrate and stood in for by a kit MIM of equal capacitance (2 fF/um2).
xwrefd refd vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwdiv  div  vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwtune vtune vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends synth
