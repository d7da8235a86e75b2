* TICAB trim step over temperature
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.csparam high={dvdd}

* supplies and control lines, each through a gate-like 2 kOhm, calibration lines low
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vt0 trim0_source 0 0
rt0 trim0_source trim0 2k
vt1 trim1_source 0 0
rt1 trim1_source trim1 2k
vt2 trim2_source 0 0
rt2 trim2_source trim2 2k
vt3 trim3_source 0 0
rt3 trim3_source trim3 2k
vt4 trim4_source 0 0
rt4 trim4_source trim4 2k
vt5 trim5_source 0 0
rt5 trim5_source trim5 2k
rcal cal 0 2k
rcomp_off comp_off 0 2k
rsearch search 0 2k
rstrobe strobe 0 2k
rpd pd 0 2k

* buffer in unity gain with its load
vin src 0 dc {vdd/2}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

.control
set num_threads=1
save v(out) v(inp)

* Keep the results in vectors made before the first analysis, since each op opens a new plot
let lows = vector(3)
let highs = vector(3)
let steps = vector(3)
let index = 0
* The loop variable must not be called temp, which option temp would then read as a string
foreach celsius -40 27 85
  let level = $celsius
  option temp=$&level

  * offset at code 0
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  alter vt5 dc = 0
  op
  let lows[index] = v(out) - v(inp)

  * offset at code 63
  alter vt0 dc = $&high
  alter vt1 dc = $&high
  alter vt2 dc = $&high
  alter vt3 dc = $&high
  alter vt4 dc = $&high
  alter vt5 dc = $&high
  op
  let highs[index] = v(out) - v(inp)

  let steps[index] = (lows[index] - highs[index]) / 63 * 1e3
  let index = index + 1
end

* Reject a DAC whose offset does not fall with the code at some temperature
let smallest = vecmin(steps)
if smallest <= 0
  echo "ERROR: the offset does not fall from code 0 to code 63 (smallest step $&smallest mV)"
  quit 1
end

* Step at each temperature and its change from -40 to 85 C, against the step at 27 C
let offset_mv_low = lows * 1e3
let offset_mv_high = highs * 1e3
print offset_mv_low offset_mv_high
let step_mv_m40 = steps[0]
let step_mv_27 = steps[1]
let step_mv_85 = steps[2]
let step_drift_pct = (step_mv_85 - step_mv_m40) / step_mv_27 * 100
let step_change_pct = abs(step_drift_pct)
print step_mv_m40 step_mv_27 step_mv_85
print step_drift_pct step_change_pct
.endc
.end
