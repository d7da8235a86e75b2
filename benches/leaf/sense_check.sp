* ticab_sense comparator read-out check
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Sweep out as a share of vdd with calibration on
vvdd_dc vdd_dc 0 {vdd}
vdvdd_dc dvdd_dc 0 {dvdd}
vcal_dc cal_dc 0 {vdd}
vsweep sweep 0 0
eout out_dc 0 sweep 0 {vdd}
xdc out_dc cmp_dc cal_dc 0 dvdd_dc vdd_dc 0 ticab_sense
ccmp_dc cmp_dc 0 5f

* Step through idle and calibration, then ramp out at 1 V/us
vout out 0 pwl(0 0 2u 0 2.1u {vdd} 6u {vdd} {6u + vdd * 1u} 0 13u 0 {13u + vdd * 1u} {vdd})
vcal cal 0 pwl(0 0 4u 0 4.001u {vdd} 19u {vdd} 19.001u 0)
vcal_b cal_b 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 19u 0 19.001u {vdd})
xsense out cmp cal cal_b dvdd vdd 0 ticab_sense
ccmp cmp 0 5f

.control
save v(cmp_dc) v(out_dc) v(vdd_dc) v(dvdd_dc) i(vvdd_dc) v(out) v(cmp) v(vdd) v(dvdd) i(vvdd) i(vdvdd)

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

print icall_ua ioff_na delay_ns cmp_idle_v cmp_high_v
.endc
.end
