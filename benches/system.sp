* TICAB whole circuit with its calibration logic
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice
.include benches/include/ticab_supervisor.spice
.include benches/include/ticab_logic.spice
.param ramp_us=10 dvdd_delay_us=0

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
xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off cal_done dvdd 0 ticab_logic

* buffer at mid-supply with its load
vin src 0 dc {vdd/2}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off vdd dvdd 0 ticab_analog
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
