* ==============================================================================
* vco.spice                Oscillator level: core, coil, bank, varactor, bias
* ==============================================================================
.subckt vco outp outn vtune b0 b1 b2 b3 b4 vg0 vg1 vg2 vg3 vb0 vb1 vb2 iref vdd vss

xcore   outp outn vg vbody vdd vss                              vco_core
xcoil   outp outn                                               coil_pi
xbank   outp outn b0 b1 b2 b3 b4 vdd vss                        vco_bank
xvar    outp outn vtune vss                                     vco_varactor
xbias   vg vbody vg0 vg1 vg2 vg3 vb0 vb1 vb2 iref vdd vss       vco_bias

.ends vco
