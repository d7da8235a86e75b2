* TICAB 1 V step settling in unity gain
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_normal.spice

* supplies and normal-mode controls at code 32
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xnormal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd 0 ticab_normal

* 1 V steps around mid-supply, rising at 5 us and falling at 25 us, 20 ns edges through 1 kOhm
vin src 0 pulse({vdd/2-0.5} {vdd/2+0.5} 5u 20n 20n 20u 100u)
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

.control
set wr_singlescale
set wr_vecnames
tran 10n 45u 0 20n
wrdata step v(out) v(inp)
.endc
.end
