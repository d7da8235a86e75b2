* TICAB unity-gain loop gain into the load
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_normal.spice
.param vcm=2.5
.csparam vsupply={vdd}

* supplies and normal-mode controls at code 32
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xnormal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd 0 ticab_normal

* loop broken by a series source between out and inn; inn is a gate, out is low impedance
vin src 0 dc {vcm}
rsrc src inp 1k
x1 inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
vinj inn out dc 0 ac 1
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2
  if $k = 0
    let cm = 0.5
  end
  if $k = 1
    let cm = vsupply/2
  end
  if $k = 2
    let cm = vsupply - 0.5
  end
  alterparam vcm = $&cm
  reset
  ac dec 20 1 100meg
  set name = loop_$k
  wrdata $name v(out) v(inn)
end
.endc
.end
