* ==============================================================================
* vco_core.spice           Class-AB complementary LC core
* ==============================================================================
.subckt vco_core outp outn vg vbody vdd vss

* PMOS pair, cross-coupled directly
* Low-threshold PMOS lift the tank common mode to about vdd/2 at 3.5 mA, which
* centres the varactor curve on the control range.
xp1     outp outn vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17 as=19 pd=136 ps=150
xp2     outn outp vdd vdd   sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17 as=19 pd=136 ps=150

* NMOS pair, gates through blocking capacitors
* 48 um sets 3 mA near vg 0.6 V; 1 pF blocks against about 80 fF of gate
xn1     outp gp vss vbody   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=7 as=8.7 pd=56 ps=66
xn2     outn gn vss vbody   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=7 as=8.7 pd=56 ps=66
xcb1    outn gp             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb2    outp gn             sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias from vg, 14 kOhm, 15 ns with the blocking capacitor
xrg1    vg gp vss           sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrg2    vg gn vss           sky130_fd_pr__res_xhigh_po w=0.35 l=2

* isolated p-well in deep n-well
xdpw    vbody vdd           sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=90
xddn    vss vdd             sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=130

* wire load about 30 fF a side, inside the fixed bank capacitance

.ends vco_core
