* ==============================================================================
* loop_filter.spice        Third-order passive loop filter with preset
* ==============================================================================
.subckt loop_filter in vtune vpreset preset vss

* zero resistor, 12 kOhm
* R1 is the xhigh_po type of the bias_gen reference resistor, so Icp x R1 tracks
* the reference voltage alone over process and temperature.
xr1        in plate vss      sky130_fd_pr__res_xhigh_po w=1.41 l=8.09      ; 11.87 k body and 0.13 k heads

* integrating capacitor, 40 pF in four plates
xc1a       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56     ; 10 pF each
xc1b       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1c       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1d       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* ripple capacitor, 1.0 pF
xc2        in vss            sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* third pole, 4 kOhm and 0.2 pF
* C3 is 0.2 pF because the varactor adds about 0.1 pF on vtune, for 0.3 pF in all.
xr3        in vtune vss      sky130_fd_pr__res_xhigh_po w=0.69 l=1.27       ; 3.82 k body and 0.18 k heads
xc3        vtune vss         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* preset switches
* The plate switch carries the 40 pF charge and the vtune switch only C2 and C3.
xsw_plate  vpreset preset plate vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xsw_vtune  vpreset preset vtune vss   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* wire load about 30 fF on in and vtune, within the C2 and C3 tolerance
.ends loop_filter
