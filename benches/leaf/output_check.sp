* ticab_output power-down leakage check

* Power down with out forced to 0 V and to VDD; gate_p and gate_n are held only by the leaf's own pull devices
vvdd_low vdd_low 0 {vdd}
vout_low out_low 0 0
xlow gate_p_low gate_n_low out_low 0 vdd_low 0 vdd_low 0 ticab_output

vvdd_high vdd_high 0 {vdd}
vout_high out_high 0 {vdd}
xhigh gate_p_high gate_n_high out_high 0 vdd_high 0 vdd_high 0 ticab_output

.control
set num_threads=1
op
let low_na = abs(i(vout_low)) * 1e9
let high_na = abs(i(vout_high)) * 1e9
let out_leak_na = (low_na + high_na + abs(low_na - high_na)) / 2
print low_na high_na out_leak_na
.endc
.end
