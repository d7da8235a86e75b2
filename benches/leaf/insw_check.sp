* ticab_insw input switch check
.param low = 0.5
.param mid = {vdd / 2}
.param high = {vdd - 0.5}
.param drop = 1m

* Hold inp_i and inn_i 1 mV below the inputs at three levels
vvdd_low vdd_low 0 {vdd}
vinp_low inp_low 0 {low}
vinn_low inn_low 0 {low}
vinp_i_low inp_i_low 0 {low - drop}
vinn_i_low inn_i_low 0 {low - drop}
xlow inp_low inn_low inp_i_low inn_i_low 0 vdd_low 0 vdd_low 0 vdd_low 0 ticab_insw

vvdd_mid vdd_mid 0 {vdd}
vinp_mid inp_mid 0 {mid}
vinn_mid inn_mid 0 {mid}
vinp_i_mid inp_i_mid 0 {mid - drop}
vinn_i_mid inn_i_mid 0 {mid - drop}
xmid inp_mid inn_mid inp_i_mid inn_i_mid 0 vdd_mid 0 vdd_mid 0 vdd_mid 0 ticab_insw

vvdd_high vdd_high 0 {vdd}
vinp_high inp_high 0 {high}
vinn_high inn_high 0 {high}
vinp_i_high inp_i_high 0 {high - drop}
vinn_i_high inn_i_high 0 {high - drop}
xhigh inp_high inn_high inp_i_high inn_i_high 0 vdd_high 0 vdd_high 0 vdd_high 0 ticab_insw

* Set calibration with the inputs apart and 1 pF gate loads
vvdd_cal vdd_cal 0 {vdd}
vinp_cal inp_cal 0 {high}
vinn_cal inn_cal 0 {low}
xcal inp_cal inn_cal inp_i_cal inn_i_cal vdd_cal 0 vdd_cal 0 0 vdd_cal 0 ticab_insw
cinp_i_cal inp_i_cal 0 1p
cinn_i_cal inn_i_cal 0 1p

* Track: search high and cal low, so inp_i stays at mid-supply and inn_i follows inn
vvdd_track vdd_track 0 {vdd}
vinp_track inp_track 0 {low}
vinn_track inn_track 0 {high}
vinn_i_track inn_i_track 0 {high - drop}
xtrack inp_track inn_track inp_i_track inn_i_track 0 vdd_track vdd_track 0 0 vdd_track 0 ticab_insw
cinp_i_track inp_i_track 0 1p

* Pass 1 uA through a mid-supply switch in calibration
vvdd_test vdd_test 0 {vdd}
vinp_test inp_test 0 {high}
vinn_test inn_test 0 {low}
itest 0 inp_i_test 1u
xtest inp_test inn_test inp_i_test inn_i_test vdd_test 0 vdd_test 0 0 vdd_test 0 ticab_insw
cinn_i_test inn_i_test 0 1p

.control
op
let vdd_v = v(vdd_cal)

* Find the series resistance in normal mode
let ron_inp = vector(3)
let ron_inn = vector(3)
let ron_inp[0] = (v(inp_low) - v(inp_i_low)) / abs(i(vinp_i_low))
let ron_inp[1] = (v(inp_mid) - v(inp_i_mid)) / abs(i(vinp_i_mid))
let ron_inp[2] = (v(inp_high) - v(inp_i_high)) / abs(i(vinp_i_high))
let ron_inn[0] = (v(inn_low) - v(inn_i_low)) / abs(i(vinn_i_low))
let ron_inn[1] = (v(inn_mid) - v(inn_i_mid)) / abs(i(vinn_i_mid))
let ron_inn[2] = (v(inn_high) - v(inn_i_high)) / abs(i(vinn_i_high))
let ron_max_kohm = 1e-3 * max(vecmax(ron_inp), vecmax(ron_inn))

* Find the mid-supply switch resistance
let ron_mid_kohm = 1e-3 * (v(inp_i_test) - v(xtest.vmid)) / 1u

* Compare vmid with vdd/2 and the inputs with each other
let vmid_err_mv = 1e3 * abs(v(xcal.vmid) - vdd_v / 2)
let split_uv = 1e6 * abs(v(inp_i_cal) - v(inn_i_cal))

* Check track: inp_i on the divider whatever inp does, inn_i through the closed feedback switch
let track_err_mv = 1e3 * abs(v(inp_i_track) - vdd_v / 2)
let ron_track_kohm = 1e-3 * (v(inn_track) - v(inn_i_track)) / abs(i(vinn_i_track))

* Read vdd current in both modes
let ioff_na = 1e9 * max(max(abs(i(vvdd_low)), abs(i(vvdd_mid))), abs(i(vvdd_high)))
let ical_ua = 1e6 * abs(i(vvdd_cal))
let itrack_ua = 1e6 * abs(i(vvdd_track))

print ron_max_kohm ron_mid_kohm vmid_err_mv split_uv track_err_mv ron_track_kohm ioff_na ical_ua itrack_ua
.endc
.end
