.subckt bias ibias vbn vcn vcp vcas vdd vss
xn1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
