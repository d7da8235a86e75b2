* TICAB supply rejection in unity gain
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_normal.spice

* ripple on vdd, normal-mode controls at code 32
vdd vdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
xnormal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd 0 ticab_normal

* input held at mid-supply by a quiet reference
vin src 0 dc {vdd/2}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 1meg
wrdata psrr v(out)
.endc
.end
