* Two-level top for the wiring tests

.subckt ticab_analog a y vss
xpair a mid vss pair
xright mid y vss leaf_b
cw_mid mid vss 20f
.ends ticab_analog

.subckt pair a b vss
xleft a inner vss leaf_a
xleft2 inner b vss leaf_a
cw_inner inner vss 10f
.ends pair
