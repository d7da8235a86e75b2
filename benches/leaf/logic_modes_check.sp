TICAB logic modes in co-simulation

.include ../include/ticab_supervisor.spice
.include ../include/ticab_logic.spice

* Ideal comparator with a fixed offset
* With a 0.46 mV step and a 0.23 mV half step, an offset of 19.3 mV gives code 42.
.param cmp_offset = 19.3m
.param trim_step = 0.46m
.param half_step = 0.23m

* Supplies
vvdd vdd 0 pwl(0 0 1u {vdd})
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

* Mode inputs from a gate with 5 ns edges
* Code 13 (001101) is loaded at 180 us, so a swapped bit order reads 44.
* pd holds the logic from 210 to 240 us, and a request starts a new search at 400 us.
vtrim_load trim_load_source 0 pwl(0 0 180u 0 180.005u {dvdd} 185u {dvdd} 185.005u 0)
vpd pd_source 0 pwl(0 0 210u 0 210.005u {dvdd} 240u {dvdd} 240.005u 0)
vcal_req cal_req_source 0 pwl(0 0 400u 0 400.005u {dvdd} 405u {dvdd} 405.005u 0)
vtrim_high trim_high 0 {dvdd}
rtrim_load trim_load_source trim_load 2k
rpd pd_source pd 2k
rcal_req cal_req_source cal_req 2k
rtrim_in0 trim_high trim_in0 2k
rtrim_in1 trim_in1 0 2k
rtrim_in2 trim_high trim_in2 2k
rtrim_in3 trim_high trim_in3 2k
rtrim_in4 trim_in4 0 2k
rtrim_in5 trim_in5 0 2k

* Supervisor and logic
xsupervisor vdd dvdd rst_n 0 ticab_supervisor
xlogic clk rst_n cmp pd cal_req trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe power_down cal_done dvdd 0 ticab_logic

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
cpower_down power_down 0 5f
ccal_done cal_done 0 5f

.control
set num_threads=1
tran 10n 560u

* Thresholds from the dvdd node
let half = 0.5 * v(dvdd)[length(v(dvdd)) - 1]
meas tran release_s when v(rst_n) = $&half rise=1
meas tran done_s when v(cal_done) = $&half rise=1
meas tran code find v(trim_code) at=175u
meas tran load_done_s when v(cal_done) = $&half rise=2
meas tran code_loaded find v(trim_code) at=205u
meas tran pd_rise_s when v(power_down) = $&half rise=1
meas tran pd_fall_s when v(power_down) = $&half fall=1
meas tran code_in_pd find v(trim_code) at=230u
meas tran pd_done_s when v(cal_done) = $&half rise=3
meas tran code_after_pd find v(trim_code) at=395u
meas tran request_done_s when v(cal_done) = $&half rise=4
meas tran code_after_request find v(trim_code) at=555u

let release_to_done_us = (done_s - release_s) * 1e6
let load_to_done_us = (load_done_s - 180u) * 1e6
let pd_to_power_down_us = (pd_rise_s - 210u) * 1e6
let pd_fall_to_done_us = (pd_done_s - 240u) * 1e6
let request_to_done_us = (request_done_s - 400u) * 1e6
echo "release_to_done_us = $&release_to_done_us"
echo "code = $&code"
echo "load_to_done_us = $&load_to_done_us"
echo "code_loaded = $&code_loaded"
echo "pd_to_power_down_us = $&pd_to_power_down_us"
echo "code_in_pd = $&code_in_pd"
echo "pd_fall_to_done_us = $&pd_fall_to_done_us"
echo "code_after_pd = $&code_after_pd"
echo "request_to_done_us = $&request_to_done_us"
echo "code_after_request = $&code_after_request"
.endc

.end
