* TICAB quiescent current at mid-supply
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_normal.spice

* supplies and normal-mode controls at code 32
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xnormal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd 0 ticab_normal

* buffer in unity gain at mid-supply with its load
vin src 0 dc {vdd/2}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

* Take the currents after a short transient, not from op: a failed operating point silently
* turns into a transient one and can leave the level shifters' latches undecided.
.control
set num_threads=1
save i(vdd)
tran 20n 20u
let last = length(time) - 1
let idd_ua = -i(vdd)[last] * 1e6
print idd_ua
.endc
.end
