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
* Input levels 0.5 and 0.75 V, 50 mV steps from 1.0 to 2.0 V, then twelve equal steps to VDD - 0.5 V
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  if $k < 2
    let cm = 0.5 + 0.25*$k
  else
    if $k < 23
      let cm = 1.0 + 0.05*($k - 2)
    else
      let cm = 2.0 + (vsupply - 2.5)*($k - 22)/12
    end
  end
  set level = $&cm
  alterparam vcm = $level
  reset
  ac dec 20 1 100meg
  let vcm = 0*frequency + $level
  set name = loop_$k
  wrdata $name v(out) v(inn) vcm
end
.endc
.end
