* TICAB power-down and recalibration on request after the first calibration
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_supervisor.spice
.include benches/include/ticab_logic.spice
.param mode=1 event_us=190 pd_us=40

* vdd ramps up once, dvdd follows
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
vdvdd dvdd_source 0 pwl(0 0 1n 0 2u {dvdd})
rdvdd dvdd_source dvdd 10

* 1 MHz clock from the chip, 5 ns edges through 1 kOhm
vclk clk_source 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
cclk clk 0 20f

* supervisor and logic
xsupervisor vdd dvdd rst_n 0 ticab_supervisor
xlogic clk rst_n cmp pd cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down cal_done dvdd 0 ticab_logic

* mode 1: pd high for pd_us from event_us; mode 2: a 5 us pulse on cal_req at event_us
.param pd_level={mode == 1 ? dvdd : 0} req_level={mode == 2 ? dvdd : 0}
vpd pd_source 0 pwl(0 0 {event_us*1u} 0 {event_us*1u+5n} {pd_level} {(event_us+pd_us)*1u} {pd_level}
+ {(event_us+pd_us)*1u+5n} 0)
rpd pd_source pd 2k
vcal_req cal_req_source 0 pwl(0 0 {event_us*1u} 0 {event_us*1u+5n} {req_level} {(event_us+5)*1u} {req_level}
+ {(event_us+5)*1u+5n} 0)
rcal_req cal_req_source cal_req 2k
rtrim_load trim_load 0 2k
rtrim_in0 trim_in0 0 2k
rtrim_in1 trim_in1 0 2k
rtrim_in2 trim_in2 0 2k
rtrim_in3 trim_in3 0 2k
rtrim_in4 trim_in4 0 2k
rtrim_in5 trim_in5 0 2k

* buffer at a fixed input with its load
vin src 0 dc {vdd/2}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p

.save v(vdd) v(dvdd) v(inp) v(out) v(rst_n) v(pd) v(cal_req) v(power_down) v(cal_done) i(vvdd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

.control
set wr_singlescale
set wr_vecnames
tran 20n 420u 0 50n
wrdata modes v(vdd) v(dvdd) v(inp) v(out) v(rst_n) v(pd) v(cal_req) v(power_down) v(cal_done) i(vvdd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
