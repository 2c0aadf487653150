* ==============================================================================
* jitter_stages.spice      Two inverters and a pass gate for the path tests
* ==============================================================================
.subckt jitter_pair in out sel selb vdd vss
xp1     mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn1     mid  in   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtn     mid  sel  pass vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtp     mid  selb pass vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
xcap    pass vss       sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xinv    pass out  vdd vss   jitter_inverter
.ends jitter_pair

.subckt jitter_inverter a y vdd vss
xp      y a vdd vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn      y a vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends jitter_inverter

.subckt jitter_thick a y vdd vss
xhv     y a vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends jitter_thick
