TICAB logic co-simulation check

.include ../include/ticab_supervisor.spice
.include ../include/ticab_logic.spice

* Ideal comparator with a fixed offset
* With a 0.46 mV step and a 0.23 mV half step, an offset of 19.3 mV gives code 42.
.param cmp_offset = 19.3m
.param trim_step = 0.46m
.param half_step = 0.23m

* Supplies
* vdd ramps in 1 us, dips to 4.15 V at 175 us and browns out to 4.0 V at 185 us.
vvdd vdd 0 pwl(0 0 1u {vdd} 175u {vdd} 176u 4.15 178u 4.15 179u {vdd} 185u {vdd} 186u 4.0)
vdvdd dvdd 0 pwl(0 0 20u 0 21u {dvdd})

* Clock, 1 MHz
vclk clk_source 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
cclk clk 0 5f

* Comparator from the trim code
bcode trim_code 0 v = (v(trim0) > {0.5*dvdd} ? 1 : 0) + (v(trim1) > {0.5*dvdd} ? 2 : 0)
+ + (v(trim2) > {0.5*dvdd} ? 4 : 0) + (v(trim3) > {0.5*dvdd} ? 8 : 0)
+ + (v(trim4) > {0.5*dvdd} ? 16 : 0) + (v(trim5) > {0.5*dvdd} ? 32 : 0)
bcmp cmp_source 0 v = ({cmp_offset} - v(trim_code) * {trim_step} + {half_step} > 0) ? {dvdd} : 0
rcmp cmp_source cmp 1k
ccmp cmp 0 5f

* Supervisor and logic
xsupervisor vdd dvdd rst_n 0 ticab_supervisor
xlogic clk rst_n cmp pd cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down cal_done dvdd 0 ticab_logic

* Mode inputs held low as by a gate, power_down on a node of its own
rpd pd 0 2k
rcal_req cal_req 0 2k
rtrim_load trim_load 0 2k
rtrim_in0 trim_in0 0 2k
rtrim_in1 trim_in1 0 2k
rtrim_in2 trim_in2 0 2k
rtrim_in3 trim_in3 0 2k
rtrim_in4 trim_in4 0 2k
rtrim_in5 trim_in5 0 2k

* Level shifter input loads
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f
ccal cal 0 5f
ccomp_off comp_off 0 5f
csearch search 0 5f
cstrobe strobe 0 5f
ccal_done cal_done 0 5f

.control
set num_threads=1
tran 10n 200u

* Thresholds from the dvdd node
let half = 0.5 * v(dvdd)[length(v(dvdd)) - 1]
meas tran release_s when v(rst_n) = $&half rise=1
meas tran done_s when v(cal_done) = $&half rise=1
meas tran code find v(trim_code) at=170u
meas tran rst_n_early_v max v(rst_n) from=1u to=20u
meas tran rst_n_dip_v min v(rst_n) from=175u to=180u
meas tran code_brownout find v(trim_code) at=195u

let release_us = release_s * 1e6
let done_us = done_s * 1e6
let release_to_done_us = done_us - release_us
echo "release_us = $&release_us"
echo "done_us = $&done_us"
echo "release_to_done_us = $&release_to_done_us"
echo "code = $&code"
echo "rst_n_early_v = $&rst_n_early_v"
echo "rst_n_dip_v = $&rst_n_dip_v"
echo "code_brownout = $&code_brownout"
.endc

.end
