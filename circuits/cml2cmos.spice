* ==============================================================================
* cml2cmos.spice              AC-coupled CML to CMOS converter
* ==============================================================================

.subckt cml2cmos inp inn out vdd vss

* Each side is coupled through a MIM into an inverter held at its own trip point
* by a high-ohm resistor, so the CML common mode near vdd drops out. A weak
* cross-coupled pair keeps the two rails complementary and out follows inp.
* Junctions are ad = as = 0.29 w, pd = ps = 2 (w + 0.29). Wire load estimate is
* 3 fF on each internal net (not drawn).

* ------------------------------------------------------------------------------
* Coupling and self-biased first stage
* ------------------------------------------------------------------------------
* 100 fF against about 8 fF of gate keeps 90% of the CML swing
Xcp      inp    gp                   sky130_fd_pr__cap_mim_m3_1  w=7    l=7
Xcn      inn    gn                   sky130_fd_pr__cap_mim_m3_1  w=7    l=7

* about 60 kOhm, 6 ns with the coupling MIM
Xfbp     gp     xp     vss           sky130_fd_pr__res_xhigh_po  w=0.35 l=10
Xfbn     gn     xn     vss           sky130_fd_pr__res_xhigh_po  w=0.35 l=10

Xi1pn    xp     gp     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1pp    xp     gp     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi1nn    xn     gn     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1np    xn     gn     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Second stage and cross-coupled keeper
* ------------------------------------------------------------------------------
Xi2pn    yp     xp     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2pp    yp     xp     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2nn    yn     xn     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2np    yn     xn     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keeper at a quarter of the stage strength
Xkpn     yp     yn     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkpp     yp     yn     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.3  ad=0.24 as=0.24 pd=2.26 ps=2.26
Xknn     yn     yp     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
Xknp     yn     yp     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.3  ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output driver and its dummy
* ------------------------------------------------------------------------------
* out = not yn = inp; drives the first div_tspc23 clock, about 10 fF
Xon      out    yn     vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xop      out    yn     vdd    vdd    sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdn      dum    yp     vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xdp      dum    yp     vdd    vdd    sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends cml2cmos
