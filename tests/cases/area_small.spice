* ==============================================================================
* area_small.spice            Known netlist for the device area count
* ==============================================================================
* Device area in um2: unit 59 (2 + 50 + 7), pair 118, top 209.505. The unused
* cell spare must not be counted.

.subckt unit a b vdd vss
xn      a b vss vss     sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4            ; 2
xc      a vss           sky130_fd_pr__cap_mim_m3_1 w=10 l=5                ; 50
xr      a b vss         sky130_fd_pr__res_xhigh_po w=0.35 l=20             ; 7
.ends unit

.subckt pair a b vdd vss
xu1     a b vdd vss     unit
xu2     b a vdd vss     unit
.ends pair

.subckt top a b vdd vss
xpair   a b vdd vss     pair
xu3     a b vdd vss     unit
xp      a b vdd vdd     sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2           ; 0.45
+ ad=0.44 as=0.44 pd=3.6 ps=3.6
xq      vss vss a       sky130_fd_pr__pnp_05v5_W3p40L3p40                  ; 11.56
xd      a vdd           sky130_fd_pr__model__parasitic__diode_pw2dn area=20 perim=18
xg      a b vss vss vdd vdd y  sky130_fd_sc_hd__nand2_1                    ; 0.495
xcoil   a b             coil_pi
.ends top

.subckt coil_pi p n
l1      p n   2n
c1      p 0   40f
.ends coil_pi

.subckt spare a
xn      a a a a         sky130_fd_pr__nfet_01v8 w=100 l=100
.ends spare
