* TICAB output while dvdd comes up after vdd
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_supervisor.spice
.include benches/include/ticab_logic.spice
.param inp_level=1 latch_start=1 vdd_start=2 dvdd_delay_us=40 dvdd_ramp_us=2 dvdd_stall_us=0 stall_level=1.1

* vdd ramps from vdd_start, where the latches already hold a state, to its final value in 10 us
vvdd vdd_source 0 pwl(0 {vdd_start} 10u {vdd})
rvdd vdd_source vdd 1

* dvdd rises after its delay, optionally pausing at stall_level
.param stall_us={dvdd_delay_us + dvdd_ramp_us*stall_level/dvdd}
vdvdd dvdd_source 0 pwl(0 0 {dvdd_delay_us*1u} 0 {stall_us*1u} {stall_level}
+ {(stall_us+dvdd_stall_us)*1u+1n} {stall_level} {(dvdd_delay_us+dvdd_ramp_us+dvdd_stall_us)*1u+1n} {dvdd})
rdvdd dvdd_source dvdd 10

* The logic stays in reset for the whole run, so the clock is left low to save time steps
vclk clk 0 0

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

* input 1 V from a rail: a negative inp_level counts down from vdd
.param inp_v={inp_level < 0 ? vdd + inp_level : inp_level}
vin src 0 {inp_v}
rsrc src inp 1k

* buffer with its load
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

* level shifter latches as they woke at vdd_start: every line high, or with latch_start=2 cal low and comp_off high
.param cal_start={latch_start == 2 ? 0 : 1}
.ic v(x1.xls_trim0.latch)={vdd_start} v(x1.xls_trim0.latch_b)=0
.ic v(x1.xls_trim1.latch)={vdd_start} v(x1.xls_trim1.latch_b)=0
.ic v(x1.xls_trim2.latch)={vdd_start} v(x1.xls_trim2.latch_b)=0
.ic v(x1.xls_trim3.latch)={vdd_start} v(x1.xls_trim3.latch_b)=0
.ic v(x1.xls_trim4.latch)={vdd_start} v(x1.xls_trim4.latch_b)=0
.ic v(x1.xls_trim5.latch)={vdd_start} v(x1.xls_trim5.latch_b)=0
.ic v(x1.xls_cal.latch)={vdd_start*cal_start} v(x1.xls_cal.latch_b)={vdd_start*(1-cal_start)}
.ic v(x1.xls_comp_off.latch)={vdd_start} v(x1.xls_comp_off.latch_b)=0
.ic v(x1.xls_search.latch)={vdd_start} v(x1.xls_search.latch_b)=0
.ic v(x1.xls_pd.latch)={vdd_start} v(x1.xls_pd.latch_b)=0

.save v(vdd) v(dvdd) v(inp) v(out) v(rst_n) v(x1.hold)

.control
set wr_singlescale
set wr_vecnames

* End the run where the supervisor releases reset
stop when v(rst_n) > 1
tran 20n 2m 0 1u
wrdata late_dvdd v(vdd) v(dvdd) v(inp) v(out) v(rst_n) v(x1.hold)
.endc
.end
