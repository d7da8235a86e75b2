# Wiring cases

A two-level top (netlist.spice) whose instance xpair holds two copies of leaf_a joined by the inner
net, and whose net mid joins xpair to leaf_b. top.spice is a made-up flat extraction of it. The
drawn wiring of xpair_inner is 9.5 + 0.5 + 1 fF on the top, less 2.5 fF from the output of the first
leaf_a and 1.5 fF from the input of the second: 7 fF against an estimate of 10 fF. Net mid carries
15 + 1 fF, less 2.5 fF from the second leaf_a and 3 fF from leaf_b: 10.5 fF against 20 fF.
