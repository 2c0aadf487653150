* ==============================================================================
* vco_varactor.spice       Fine-tuning MOS varactor in two sections
* ==============================================================================
.subckt vco_varactor outp outn vtune vss

* Gates sit on the tank and channels on vtune, so capacitance falls and
* frequency rises as vtune rises. The two sections are staggered by threshold,
* since the block has no supply from which to draw staggered gate bias.

* low-threshold section, steepest near vtune 0.4 V
xa1     vtune outp vtune vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3 as=3 pd=26 ps=26
xa2     vtune outn vtune vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3 as=3 pd=26 ps=26

* native section, steepest near vtune 0.9 V; split in two, its model bins stop at 100 um
xb1     vtune outp vtune vss   sky130_fd_pr__nfet_03v3_nvt w=55 l=0.5 nf=11 ad=8 as=8 pd=66 ps=66
xb2     vtune outp vtune vss   sky130_fd_pr__nfet_03v3_nvt w=55 l=0.5 nf=11 ad=8 as=8 pd=66 ps=66
xb3     vtune outn vtune vss   sky130_fd_pr__nfet_03v3_nvt w=55 l=0.5 nf=11 ad=8 as=8 pd=66 ps=66
xb4     vtune outn vtune vss   sky130_fd_pr__nfet_03v3_nvt w=55 l=0.5 nf=11 ad=8 as=8 pd=66 ps=66

.ends vco_varactor
