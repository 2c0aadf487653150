* ==============================================================================
* loop_filter.spice        Third-order passive loop filter with preset
* ==============================================================================
.subckt loop_filter in vtune vpreset preset preset_b vdd vss

* zero resistor, 12 kOhm
* R1 is the xhigh_po type of the bias_gen reference resistor, so Icp x R1 tracks
* the reference voltage alone over process and temperature.
xr1        in plate vss      sky130_fd_pr__res_xhigh_po w=1.41 l=8.09      ; 11.87 k body and 0.13 k heads

* integrating capacitor, 60 pF in six plates
* 60 pF rather than 40 pF puts the zero further below the unity-gain frequency,
* so the slow tail of a phase step has settled by the second half of 1 us.
xc1a       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56     ; 10 pF each
xc1b       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1c       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1d       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1e       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1f       plate vss         sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* ripple capacitor, 1.0 pF
xc2        in vss            sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* third pole, 4 kOhm and 0.2 pF
* C3 is 0.2 pF because the varactor adds about 0.1 pF on vtune, for 0.3 pF in all.
xr3        in vtune vss      sky130_fd_pr__res_xhigh_po w=0.69 l=1.27       ; 3.82 k body and 0.18 k heads
xc3        vtune vss         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* preset switches
* Full transmission gates reach both ends of the control range. The plate gate
* carries the 60 pF charge and the vtune gate only C2, C3 and the varactor. The
* plate gate and 60 pF settle within about 15 ns, well inside the preset
* buffer's own settling, so the gate kept its 40 pF size.
xsw_plate_n plate preset vpreset vss     sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7   ; 5 um fingers, low end
xsw_plate_p plate preset_b vpreset vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.9 ps=53.6  ; twice the n width for the high end
xsw_vtune_n vtune preset vpreset vss     sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; C2, C3 and varactor only
xsw_vtune_p vtune preset_b vpreset vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; matched charge at turn-off

* wire load about 30 fF on in and vtune, within the C2 and C3 tolerance
.ends loop_filter
