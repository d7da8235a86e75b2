* TICAB calibration logic in Icarus

.subckt ticab_logic clk rst_n cmp pd cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down cal_done dvdd vss

* Clock, reset and the mode inputs with hysteresis
* Inside the adc_bridge band a node reads x, and Icarus counts 0-x-1 as two rising edges.
* clk, rst_n, pd, cal_req and trim_load are therefore latched: high above 0.65*dvdd, low below 0.35*dvdd.
arise [%vd(clk vss) %vd(rst_n vss) %vd(pd vss) %vd(cal_req vss) %vd(trim_load vss)]
+ [clk_above_high rst_n_above_high pd_above_high cal_req_above_high trim_load_above_high] ticab_logic_vih
afall [%vd(clk vss) %vd(rst_n vss) %vd(pd vss) %vd(cal_req vss) %vd(trim_load vss)]
+ [clk_above_low rst_n_above_low pd_above_low cal_req_above_low trim_load_above_low] ticab_logic_vil
aenable logic_high ticab_logic_pullup
aclk clk_above_high ~clk_above_low logic_high NULL NULL clk_d NULL ticab_logic_hold
arst rst_n_above_high ~rst_n_above_low logic_high power_on_d NULL rst_n_d NULL ticab_logic_hold
apd pd_above_high ~pd_above_low logic_high NULL NULL pd_d NULL ticab_logic_hold
acal_req cal_req_above_high ~cal_req_above_low logic_high NULL NULL cal_req_d NULL ticab_logic_hold
atrim_load trim_load_above_high ~trim_load_above_low logic_high NULL NULL trim_load_d NULL ticab_logic_hold

* Code to load at half of dvdd; it is sampled only after trim_load has passed the synchroniser
atrim_in [%vd(trim_in0 vss) %vd(trim_in1 vss) %vd(trim_in2 vss) %vd(trim_in3 vss) %vd(trim_in4 vss) %vd(trim_in5 vss)]
+ [trim_in0_d trim_in1_d trim_in2_d trim_in3_d trim_in4_d trim_in5_d] ticab_logic_half

* Power-on edge
* Icarus misses a reset that is already low at time zero, so the latch holds rst_n high for
* the first 10 ns to give the controller a falling edge.
vpower_on power_on vss pwl(0 1 10n 1 10.1n 0)
apower_on [%vd(power_on vss)] [power_on_d] ticab_logic_power_on

* Comparator input
* cmp keeps the unknown band, so an undecided comparator shows up as an x trim bit.
acmp [%vd(cmp vss)] [cmp_d] ticab_logic_band

* Calibration controller
* Icarus maps each vector MSB first, so trim[5] is the first output bit.
adut [clk_d rst_n_d cmp_d pd_d cal_req_d trim_load_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d comp_off_d search_d strobe_d power_down_d cal_done_d]
+ ticab_logic_rtl

* Output levels
aout [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d cal_d comp_off_d search_d strobe_d power_down_d cal_done_d]
+ [trim0_level trim1_level trim2_level trim3_level trim4_level trim5_level cal_level comp_off_level search_level
+ strobe_level power_down_level cal_done_level]
+ ticab_logic_edge

* Drive from the dvdd node
* The bridge gives 0 to 1 V, scaled here by the supply, so an unpowered domain drives nothing.
btrim0 trim0_drive vss v = v(dvdd, vss) * v(trim0_level)
btrim1 trim1_drive vss v = v(dvdd, vss) * v(trim1_level)
btrim2 trim2_drive vss v = v(dvdd, vss) * v(trim2_level)
btrim3 trim3_drive vss v = v(dvdd, vss) * v(trim3_level)
btrim4 trim4_drive vss v = v(dvdd, vss) * v(trim4_level)
btrim5 trim5_drive vss v = v(dvdd, vss) * v(trim5_level)
bcal cal_drive vss v = v(dvdd, vss) * v(cal_level)
bcomp_off comp_off_drive vss v = v(dvdd, vss) * v(comp_off_level)
bsearch search_drive vss v = v(dvdd, vss) * v(search_level)
bstrobe strobe_drive vss v = v(dvdd, vss) * v(strobe_level)
bpower_down power_down_drive vss v = v(dvdd, vss) * v(power_down_level)
bcal_done cal_done_drive vss v = v(dvdd, vss) * v(cal_done_level)

* Gate output resistance
rtrim0 trim0_drive trim0 2k
rtrim1 trim1_drive trim1 2k
rtrim2 trim2_drive trim2 2k
rtrim3 trim3_drive trim3 2k
rtrim4 trim4_drive trim4 2k
rtrim5 trim5_drive trim5 2k
rcal cal_drive cal 2k
rcomp_off comp_off_drive comp_off 2k
rsearch search_drive search 2k
rstrobe strobe_drive strobe 2k
rpower_down power_down_drive power_down 2k
rcal_done cal_done_drive cal_done 2k

.model ticab_logic_vih adc_bridge in_low={0.65*dvdd} in_high={0.65*dvdd} rise_delay=1p fall_delay=1p
.model ticab_logic_vil adc_bridge in_low={0.35*dvdd} in_high={0.35*dvdd} rise_delay=1p fall_delay=1p
.model ticab_logic_half adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1p fall_delay=1p
.model ticab_logic_band adc_bridge in_low={0.35*dvdd} in_high={0.65*dvdd} rise_delay=0.1n fall_delay=0.1n
.model ticab_logic_power_on adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model ticab_logic_pullup d_pullup

* The latch adds rise_delay and fall_delay to sr_delay, so both are kept at their minimum.
.model ticab_logic_hold d_srlatch sr_delay=0.1n set_delay=1p rise_delay=1p fall_delay=1p
* The output delay stands for a flop's clock-to-output time.
.model ticab_logic_rtl d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/logic/ticab_cal.vvp"]
.model ticab_logic_edge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.3n t_fall=0.3n

.ends
