* Buffer bench whose transistors the model replaces
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_normal.spice

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xnormal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd 0 ticab_normal
vin inp 0 {vdd/2}
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl out 0 20k
.end
