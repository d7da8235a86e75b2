* TICAB open-loop DC gain over common mode
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_normal.spice
.param vcm=2.5
.csparam vsupply={vdd}

* supplies and normal-mode controls at code 32
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xnormal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd 0 ticab_normal

* buffer in unity gain with its load; vslope moves the loop by +-5 mV for the DC slope
vin src 0 dc {vcm}
rsrc src inp 1k
x1 inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
vslope inn out dc 0
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

.control
set wr_singlescale
set wr_vecnames
* The slope is taken from two operating points: the linearised AC matrix of the kit's
* g5v0d10v5 models disagrees with the DC slope by tens of dB where a pair sees 4 V.
foreach k 0 1 2 3 4 5 6 7 8
  let cm = 0.5 + $k*(vsupply - 1)/8
  alterparam vcm = $&cm
  reset
  op
  let idd = -i(vdd)*1e6
  echo "idd_ua_$k = $&idd"
  dc vslope -5m 5m 10m
  let vdiff = v(inp) - v(inn)
  set name = gain_$k
  wrdata $name v(out) vdiff
end
.endc
.end
