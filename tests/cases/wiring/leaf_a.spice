* leaf_a, extracted
.subckt leaf_a in out vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Cw0 in vss 1f
Cw1 out vss 2f
Cw2 in out 0.5f
.ends
