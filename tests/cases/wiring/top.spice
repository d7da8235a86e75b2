* ticab_analog, extracted
.subckt ticab_analog a y vss
X0 xpair_inner a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Cw0 xpair_inner vss 9.5f
Cw1 xpair_inner a 0.5f
Cw2 mid vss 15f
Cw3 mid xpair_inner 1f
.ends
