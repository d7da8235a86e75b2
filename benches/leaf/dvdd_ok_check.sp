* ticab_dvdd_ok detector check
vvdd vdd 0 {vdd}

* Ramp dvdd from 0 to 2 V and back over 2 ms
vramp ramp 0 pwl(0 0 1m 2 2m 0)
xramp ramp hold_ramp vdd 0 ticab_dvdd_ok

* Write a level shifter from the same ramp, its latch started low and not held
xshift ramp shift_out shift_out_b 0 0 ramp vdd 0 ticab_ls
cshift_out shift_out 0 100f
cshift_out_b shift_out_b 0 100f
.ic v(xshift.latch)=0 v(xshift.latch_b)={vdd}

* Lose dvdd at once after 200 us
vdrop drop 0 pwl(0 0 10u 0 12u {dvdd} 200u {dvdd} 200.1u 0)
xdrop drop hold_drop vdd 0 ticab_dvdd_ok

* Draw vdd through separate sources with dvdd present and absent
vvdd_present vdd_present 0 {vdd}
vdvdd_present dvdd_present 0 {dvdd}
xpresent dvdd_present hold_present vdd_present 0 ticab_dvdd_ok
vvdd_absent vdd_absent 0 {vdd}
xabsent 0 hold_absent vdd_absent 0 ticab_dvdd_ok

.control
save v(vdd) v(ramp) v(hold_ramp) v(shift_out) v(hold_drop) v(hold_present) v(hold_absent) i(vvdd_present) i(vvdd_absent)
tran 0.1u 2m 0 1u
let half = v(vdd)[0] / 2

* Find the release and hold levels of dvdd and the write level of the level shifter
meas tran release_s when v(hold_ramp)=$&half fall=1
meas tran assert_s when v(hold_ramp)=$&half rise=1 from=1m
meas tran write_s when v(shift_out)=$&half rise=1
let release_v = release_s * 2e3
let assert_v = 2 - (assert_s - 1m) * 2e3
let write_v = write_s * 2e3
let release_margin_v = release_v - write_v

* Time the hold after dvdd is lost
meas tran lost_s when v(hold_drop)=$&half rise=1 from=200u
let loss_us = (lost_s - 200.1u) * 1e6

* Read static current and the hold line with dvdd present and absent
meas tran present_a avg i(vvdd_present) from=1.5m to=2m
meas tran absent_a avg i(vvdd_absent) from=1.5m to=2m
meas tran hold_present_v find v(hold_present) at=2m
meas tran hold_absent_v find v(hold_absent) at=2m
let idd_present_na = abs(present_a) * 1e9
let idd_absent_na = abs(absent_a) * 1e9

print release_v assert_v write_v release_margin_v loss_us idd_present_na idd_absent_na hold_present_v hold_absent_v
.endc
.end
