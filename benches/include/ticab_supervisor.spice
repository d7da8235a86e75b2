* TICAB supply supervisor bench model

.subckt ticab_supervisor vdd dvdd rst_n vss

* Supply thresholds
avdd_rise [%vd(vdd vss)] [vdd_above_rise] ticab_supervisor_vdd_rise
avdd_fall [%vd(vdd vss)] [vdd_above_fall] ticab_supervisor_vdd_fall
advdd_rise [%vd(dvdd vss)] [dvdd_above_rise] ticab_supervisor_dvdd_rise
advdd_fall [%vd(dvdd vss)] [dvdd_above_fall] ticab_supervisor_dvdd_fall

* Hysteresis on each supply
aenable supervisor_high ticab_supervisor_pullup
avdd_good vdd_above_rise ~vdd_above_fall supervisor_high NULL NULL vdd_good NULL ticab_supervisor_hold
advdd_good dvdd_above_rise ~dvdd_above_fall supervisor_high NULL NULL dvdd_good NULL ticab_supervisor_hold

* Release when both are good
aboth [vdd_good dvdd_good] release ticab_supervisor_and
arelease [release] [release_level] ticab_supervisor_edge

* Drive from the dvdd node
brelease rst_n_drive vss v = v(dvdd, vss) * v(release_level)
rrelease rst_n_drive rst_n 2k

.model ticab_supervisor_vdd_rise adc_bridge in_low=4.2 in_high=4.2 rise_delay=1p fall_delay=1p
.model ticab_supervisor_vdd_fall adc_bridge in_low=4.1 in_high=4.1 rise_delay=1p fall_delay=1p
.model ticab_supervisor_dvdd_rise adc_bridge in_low=1.5 in_high=1.5 rise_delay=1p fall_delay=1p
.model ticab_supervisor_dvdd_fall adc_bridge in_low=1.45 in_high=1.45 rise_delay=1p fall_delay=1p
.model ticab_supervisor_pullup d_pullup
.model ticab_supervisor_hold d_srlatch sr_delay=1p rise_delay=1p fall_delay=1p
.model ticab_supervisor_and d_and rise_delay=1p fall_delay=1p
.model ticab_supervisor_edge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

.ends
