* TICAB digital-like supply ripple in unity gain, beside a quiet twin
* x1 sees the seeded ripple of benches/include/ticab_ripple.spice on VDD (a square of +-10 mV at
* the 1 MHz clock rate and a spike of 100 mV +-30 % at every clock edge, about 0.2 V peak to peak).
* x2 is the same circuit on the quiet supply, so the shift of the output's mean is x1 against x2
* in one run, with the same start-up and the same time steps.
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_normal.spice
.include benches/include/ticab_ripple.spice

* quiet supply, and the rippled supply above it
vdd vdd_quiet 0 {vdd}
xripple vdd vdd_quiet ticab_ripple
vdvdd dvdd 0 {dvdd}
xnormal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd 0 ticab_normal

* input held at mid-supply by a quiet reference, through 1 kOhm to each buffer
vin src 0 dc {vdd/2}
vmid mid 0 {vdd/2}

rsrc1 src inp1 1k
x1 inp1 out out cmp1 trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl1 out mid 20k
cl1 out 0 300p

rsrc2 src inp2 1k
x2 inp2 out_quiet out_quiet cmp2 trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd_quiet dvdd 0 ticab_analog
rl2 out_quiet mid 20k
cl2 out_quiet 0 300p

.control
set wr_singlescale
set wr_vecnames
tran 5n 42u 0 5n
wrdata psrr_ripple v(out) v(out_quiet) v(vdd) v(vdd_quiet)
.endc
.end
