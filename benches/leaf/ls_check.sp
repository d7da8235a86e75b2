* ticab_ls level shifter check
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Drive in through 2 kOhm with 1 ns edges
vdrive drive 0 pulse(0 {dvdd} 200n 1n 1n 499n 1000n)
rdrive drive in 2k

* Load each output with 100 fF
xshift in out out_b 0 0 dvdd vdd 0 ticab_ls
cout out 0 100f
cout_b out_b 0 100f

.control
save v(in) v(out) v(out_b) v(vdd) v(dvdd) i(vvdd) i(vdvdd)
tran 0.1n 2000n 0 1n
let half_in = v(dvdd)[0] / 2
let half_out = v(vdd)[0] / 2

* Time both edges on both outputs
meas tran rise_out trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran rise_out_b trig v(in) val=$&half_in rise=1 targ v(out_b) val=$&half_out fall=1
meas tran fall_out trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran fall_out_b trig v(in) val=$&half_in fall=1 targ v(out_b) val=$&half_out rise=1
let delay_ns = 1e9 * max(max(rise_out, rise_out_b), max(fall_out, fall_out_b))

* Measure static current with in high, then low
meas tran ivdd_high avg i(vvdd) from=600n to=690n
meas tran idvdd_high avg i(vdvdd) from=600n to=690n
meas tran ivdd_low avg i(vvdd) from=1100n to=1190n
meas tran idvdd_low avg i(vdvdd) from=1100n to=1190n
let istatic_high = abs(ivdd_high) + abs(idvdd_high)
let istatic_low = abs(ivdd_low) + abs(idvdd_low)
let istatic_na = 1e9 * max(istatic_high, istatic_low)

* Read output levels in both states
meas tran out_high find v(out) at=690n
meas tran out_b_low find v(out_b) at=690n
meas tran out_low find v(out) at=1190n
meas tran out_b_high find v(out_b) at=1190n
let high_v = min(out_high, out_b_high)
let low_v = max(out_low, out_b_low)
let vdd_v = v(vdd)[0]

print delay_ns istatic_na high_v low_v vdd_v
.endc
.end
