* leaf_b, extracted
.subckt leaf_b in out vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Cw0 in vss 3e-15
.ends
