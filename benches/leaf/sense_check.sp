* ticab_sense comparator read-out and latch check
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vlow low 0 0

* Sweep out as a share of vdd with calibration on and the latch transparent
vvdd_dc vdd_dc 0 {vdd}
vdvdd_dc dvdd_dc 0 {dvdd}
vcal_dc cal_dc 0 {vdd}
vsweep sweep 0 0
eout out_dc 0 sweep 0 {vdd}
xdc out_dc cmp_dc cal_dc 0 low 0 vdd_dc dvdd_dc vdd_dc 0 ticab_sense
ccmp_dc cmp_dc 0 5f

* Step through idle and calibration, then ramp out at 1 V/us
vout out 0 pwl(0 0 2u 0 2.1u {vdd} 6u {vdd} {6u + vdd * 1u} 0 13u 0 {13u + vdd * 1u} {vdd})
vcal cal 0 pwl(0 0 4u 0 4.001u {vdd} 19u {vdd} 19.001u 0)
vcal_b cal_b 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 19u 0 19.001u {vdd})
xsense out cmp cal cal_b low 0 vdd dvdd vdd 0 ticab_sense
ccmp cmp 0 5f

* The same with strobe high from 5 us to 10 us, while out falls through the threshold
vvdd_hold vdd_hold 0 {vdd}
vdvdd_hold dvdd_hold 0 {dvdd}
vstrobe_hold strobe_hold_source 0 pwl(0 0 5u 0 5.001u {dvdd} 10u {dvdd} 10.001u 0)
rstrobe_hold strobe_hold_source strobe_hold 2k
xhold out cmp_hold cal cal_b strobe_hold 0 vdd_hold dvdd_hold vdd_hold 0 ticab_sense
ccmp_hold cmp_hold 0 5f

* Regeneration: out held near the trip point, strobe rising at 0.2 us through ticab_cal's 2 kOhm
vvdd_latch vdd_latch 0 {vdd}
vdvdd_latch dvdd_latch 0 {dvdd}
vcal_latch cal_latch 0 {vdd}
vlatch_out latch_out 0 {vdd / 2}
vstrobe strobe_source 0 pwl(0 0 0.2u 0 0.2003u {dvdd})
rstrobe strobe_source strobe 2k
xlatch latch_out cmp_latch cal_latch 0 strobe 0 vdd_latch dvdd_latch vdd_latch 0 ticab_sense
ccmp_latch cmp_latch 0 5f

.control
save v(cmp_dc) v(out_dc) v(vdd_dc) v(dvdd_dc) i(vvdd_dc) v(out) v(cmp) v(cmp_hold) v(vdd) v(dvdd) i(vvdd) i(vdvdd)
save v(cmp_latch) v(strobe) v(xlatch.held_b) v(dvdd_latch)

* Find the threshold and the crowbar current
dc vsweep 0 1 0.0002
let half_cmp = v(dvdd_dc)[0] / 2
let vdd_v = v(vdd_dc)[0]
meas dc vth_v find v(out_dc) when v(cmp_dc)=$&half_cmp rise=1
let vth_offset_pct = 100 * abs(vth_v - vdd_v / 2) / vdd_v
let icross_ua = 1e6 * vecmax(-i(vvdd_dc))
print vth_v vth_offset_pct icross_ua
set threshold = $&vth_v

tran 1n 21u 0 5n
let half_cmp = v(dvdd)[0] / 2

* Measure supply current with calibration off
meas tran ivdd_idle_low avg i(vvdd) from=1.5u to=1.9u
meas tran idvdd_idle_low avg i(vdvdd) from=1.5u to=1.9u
meas tran ivdd_idle_high avg i(vvdd) from=3.5u to=3.9u
meas tran idvdd_idle_high avg i(vdvdd) from=3.5u to=3.9u
let idle_low = abs(ivdd_idle_low) + abs(idvdd_idle_low)
let idle_high = abs(ivdd_idle_high) + abs(idvdd_idle_high)
let ioff_na = 1e9 * max(idle_low, idle_high)

* Measure vdd current in calibration at both levels
meas tran ivdd_cal_high avg i(vvdd) from=5.5u to=5.9u
meas tran ivdd_cal_low avg i(vvdd) from=12.5u to=12.9u
let icall_ua = 1e6 * max(abs(ivdd_cal_high), abs(ivdd_cal_low))

* Time cmp from out crossing the threshold
meas tran cross_fall when v(out)=$threshold fall=1 td=5u
meas tran cmp_fall when v(cmp)=$&half_cmp fall=1 td=5u
meas tran cross_rise when v(out)=$threshold rise=1 td=12u
meas tran cmp_rise when v(cmp)=$&half_cmp rise=1 td=12u
let delay_ns = 1e9 * max(cmp_fall - cross_fall, cmp_rise - cross_rise)

* Read cmp while idle and in calibration above the threshold
meas tran cmp_idle_early max v(cmp) from=0 to=3.9u
meas tran cmp_idle_late find v(cmp) at=20.9u
meas tran cmp_high_v find v(cmp) at=5.9u
let cmp_idle_v = max(cmp_idle_early, cmp_idle_late)

* Hold: cmp stays high while strobe is high, then follows out once strobe falls
meas tran cmp_hold_min_v min v(cmp_hold) from=5.1u to=9.99u
meas tran cmp_hold_released_v find v(cmp_hold) at=10.5u
print icall_ua ioff_na delay_ns cmp_idle_v cmp_high_v cmp_hold_min_v cmp_hold_released_v

* Find the trip point of the latched decision by bisection, 1 mV either side of the threshold
* Each test is one transient from an operating point with strobe low, with the time steps of the runs below,
* since the step sequence moves the trip point by up to a few nV of out.
setplot const
let lo = $threshold - 0.001
let hi = $threshold + 0.001
let probe = $threshold
let step = 0
while step < 32
  let probe = (lo + hi) / 2
  alter vlatch_out dc = probe
  tran 0.05n 1u 0 0.1n
  meas tran decided find v(cmp_latch) at=0.99u
  if decided gt v(dvdd_latch)[0] / 2
    setplot const
    let hi = probe
  else
    setplot const
    let lo = probe
  end
  destroy all
  setplot const
  let step = step + 1
end
let trip_v = (lo + hi) / 2
let trip_from_threshold_uv = 1e6 * (trip_v - $threshold)
print trip_v trip_from_threshold_uv

* Time cmp to a full level (within 10 % of the rail that it ends at) from the strobe edge, against out's distance from the trip point
* held_b is the latch's input, printed at the strobe edge.
echo "regeneration: out from the trip (V), held_b at the edge (V), cmp at the edge (V), cmp at the end (V), time to a full level (ns)"
foreach distance 1e-3 1e-6 1e-9 1e-12 -1e-12 -1e-9 -1e-6 -1e-3
  setplot const
  let probe = trip_v + $distance
  alter vlatch_out dc = probe
  tran 0.05n 1u 0 0.1n
  let rail = v(dvdd_latch)[0]
  let half_rail = rail / 2
  meas tran edge when v(strobe)=$&half_rail rise=1
  meas tran held_b_edge find v(xlatch.held_b) at=$&edge
  meas tran cmp_edge find v(cmp_latch) at=$&edge
  let cmp_end = v(cmp_latch)[length(time) - 1]
  let ends_high = cmp_end gt rail / 2
  let outside = ends_high * (v(cmp_latch) lt 0.9 * rail) + (1 - ends_high) * (v(cmp_latch) gt 0.1 * rail)
  let full_ns = 1e9 * max(vecmax(time * outside) - edge, 0)
  echo "regeneration: $distance $&held_b_edge $&cmp_edge $&cmp_end $&full_ns"
  destroy all
end
.endc
.end
