* ==============================================================================
* lo_buffer.spice          Tank to CMOS LO buffer
* ==============================================================================
.subckt lo_buffer inp inn lop lon vdd vss

* coupling capacitors, 150 fF
xcp     inp  ap               sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn     inn  an               sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* self-biased first stage, 140 kOhm feedback holds it at its trip point
xp1p    bp ap vdd vdd         sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.2 ps=10
xn1p    bp ap vss vss         sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=3.2 ps=6
xrfp    ap bp vss             sky130_fd_pr__res_xhigh_po w=0.35 l=15
xp1n    bn an vdd vdd         sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.2 ps=10
xn1n    bn an vss vss         sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=3.2 ps=6
xrfn    an bn vss             sky130_fd_pr__res_xhigh_po w=0.35 l=15

* output stage, sized for 100 fF at 3.5 GHz
xp2p    lop bp vdd vdd        sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=3.5 pd=21 ps=28
xn2p    lop bp vss vss        sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=10 ps=19
xp2n    lon bn vdd vdd        sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=3.5 pd=21 ps=28
xn2n    lon bn vss vss        sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=10 ps=19

* wire load about 10 fF an output, inside the 100 fF load

.ends lo_buffer
