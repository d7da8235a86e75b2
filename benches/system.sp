* TICAB whole circuit with its calibration logic
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_supervisor.spice
.include benches/include/ticab_logic.spice
.param ramp_us=10 dvdd_delay_us=0 inp_cal={vdd/2}

* supplies: vdd ramps from zero, dvdd follows after its own delay
vvdd vdd_source 0 pwl(0 0 {ramp_us*1u} {vdd})
rvdd vdd_source vdd 1
vdvdd dvdd_source 0 pwl(0 0 {dvdd_delay_us*1u+1n} 0 {dvdd_delay_us*1u+2u} {dvdd})
rdvdd dvdd_source dvdd 10

* 1 MHz clock from the chip, 5 ns edges through 1 kOhm
vclk clk_source 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
cclk clk 0 20f

* supervisor and logic
xsupervisor vdd dvdd rst_n 0 ticab_supervisor
xlogic clk rst_n cmp pd cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down cal_done dvdd 0 ticab_logic

* mode inputs held low as by a gate; power_down drives the buffer's pd
rpd pd 0 2k
rcal_req cal_req 0 2k
rtrim_load trim_load 0 2k
rtrim_in0 trim_in0 0 2k
rtrim_in1 trim_in1 0 2k
rtrim_in2 trim_in2 0 2k
rtrim_in3 trim_in3 0 2k
rtrim_in4 trim_in4 0 2k
rtrim_in5 trim_in5 0 2k

* input at inp_cal until cal_done, then at mid-supply with a 20 ns edge through 1 kOhm
* A negative inp_cal counts down from vdd, so one value serves every corner's supply.
.param inp_cal_v={inp_cal < 0 ? vdd + inp_cal : inp_cal}
bmove move_drive 0 v = v(cal_done) > {dvdd/2} ? 1 : 0
rmove move_drive move 10k
cmove move 0 2p
bin src 0 v = {inp_cal_v} + ({vdd/2} - {inp_cal_v}) * v(move)
rsrc src inp 1k

* buffer with its load
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

.save v(vdd) v(dvdd) v(inp) v(out) v(rst_n) v(cal) v(comp_off) v(cal_done) v(cmp)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vvdd)
+ v(x1.xoutput.plate_p) v(x1.xoutput.plate_n)

.control
set wr_singlescale
set wr_vecnames
tran 20n 250u 0 50n
wrdata system v(vdd) v(dvdd) v(inp) v(out) v(rst_n) v(cal) v(comp_off) v(cal_done) v(cmp)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vvdd) v(x1.xoutput.plate_p) v(x1.xoutput.plate_n)
.endc
.end
