* ==============================================================================
* loop_filter_small.spice  Small loop filter netlist for the network reader
* ==============================================================================
* Parts chosen so that each role has its own value: R1 about 5.96 kOhm,
* R3 about 3.15 kOhm, C1 3.64 pF in two plates, C2 0.459 pF, C3 0.259 pF in
* two plates, one of them written with vss first.
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inverter

.subckt loop_filter in vtune vpreset preset preset_b vdd vss
xr1   in plate vss   sky130_fd_pr__res_xhigh_po w=1.41 l=4   ; zero resistor
xc1a  plate vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b  plate vss      sky130_fd_pr__cap_mim_m3_1
+ w=30 l=30
xc2   in vss         sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr3   in vtune vss   sky130_fd_pr__res_xhigh_po w=0.69 l=1
xc3a  vtune vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3b  vss vtune      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsw   vtune preset vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends loop_filter
