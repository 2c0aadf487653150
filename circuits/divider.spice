* ==============================================================================
* divider.spice               Divider level, ratio 16 to 31
* ==============================================================================

.subckt divider inp inn out p0 p1 p2 p3 iref vdd vss

* out is the last cell's q1, and the prescaler's modout (mod0) is left open.
* p3 is sampled about eight input periods after the input edge behind each out
* edge, only about 2 ns after out at 3.04 GHz, so p3 must stay static. It is 1
* for every ratio from 24 to 31. p0 to p2 are sampled 12 or more periods after.
Xcml     inp    inn    c0p    c0n    mod1   mod0   p0     iref   vdd    vss    div_cml23
Xconv    c0p    c0n    clk1   vdd    vss                                        cml2cmos
Xcell1   clk1   clk2   mod2   mod1   p1     vdd    vss                          div_tspc23
Xcell2   clk2   clk3   mod3   mod2   p2     vdd    vss                          div_tspc23
Xcell3   clk3   out    vdd    mod3   p3     vdd    vss                          div_tspc23

.ends divider
