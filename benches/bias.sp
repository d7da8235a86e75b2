ticab_bias start-up on a supply ramp

.param ramp_us=1

* Supply ramp through the source resistance
vramp supply 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsource supply vdd 10

* Time at which vdd reaches 4.5 V, in us, held as a node voltage
vt45 t45 0 {ramp_us * min(4.5 / vdd, 1)}

* power-down off: pd at vss, pd_b at vdd
x1 vdd 0 ib_ntail ib_ptail ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn ib_dac 0 vdd ticab_bias

* Sink loads, PMOS diodes from vdd
vm_ptail load_ptail ib_ptail 0
xd_ptail load_ptail load_ptail vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
xd_top ib_top ib_top vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
xd_pcas ib_pcas ib_pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
xd_abp ib_abp ib_abp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2

* Source loads, NMOS diodes to ground
vm_ntail ib_ntail load_ntail 0
xd_ntail load_ntail load_ntail 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xd_ncas ib_ncas ib_ncas 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xd_abn ib_abn ib_abn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xd_fn ib_fn ib_fn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
vm_dac ib_dac load_dac 0
xd_dac load_dac load_dac 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2

* Use Gear integration, because the trapezoidal rule leaves a slowly decaying error of several
* percent in the mirror currents here
.options method=gear
.tran {(ramp_us + 100) * 1u / 4000} {(ramp_us + 100) * 1u} 0 {(ramp_us + 100) * 1u / 4000}

.control
set num_threads=1
save v(vdd) v(t45) i(vm_ntail) i(vm_ptail) i(vm_dac)
run

let t45_us = v(t45)[0]
let last = length(time) - 1
let tend_us = time[last] * 1e6

* Reject a reference left in its zero-current state, below a tenth of the 2 uA and 1 uA outputs
let final_ntail = i(vm_ntail)[last]
let final_ptail = i(vm_ptail)[last]
let final_dac = i(vm_dac)[last]
if final_ntail < 0.2u
  echo "ERROR: ib_ntail ends at $&final_ntail A, the reference did not start"
  quit 1
end
if final_ptail < 0.2u
  echo "ERROR: ib_ptail ends at $&final_ptail A, the reference did not start"
  quit 1
end
if final_dac < 0.1u
  echo "ERROR: ib_dac ends at $&final_dac A, the DAC reference did not start"
  quit 1
end

* Last entry of any output into the 5% band around its final value
let index = vector(length(time))
let outside_ntail = abs(i(vm_ntail) / final_ntail - 1) gt 0.05
let outside_ptail = abs(i(vm_ptail) / final_ptail - 1) gt 0.05
let outside_dac = abs(i(vm_dac) / final_dac - 1) gt 0.05
let entry = max(vecmax(outside_ntail * index), vecmax(outside_ptail * index))
let entry = max(entry, vecmax(outside_dac * index)) + 1
let settle_us = time[entry] * 1e6
let dac_settle_us = time[vecmax(outside_dac * index) + 1] * 1e6

* Require the last 50 us in the band, so a current still moving at the end fails
if settle_us > tend_us - 50
  echo "ERROR: the bias current does not settle, last entry at $&settle_us us"
  quit 1
end

* Clip at 0, because a current already settled when vdd reaches 4.5 V last entered the band during the ramp
let start_us = max(settle_us - t45_us, 0)
echo "vdd reaches 4.5 V at $&t45_us us, the bias current settles at $&settle_us us of $&tend_us us"
echo "ib_dac alone settles at $&dac_settle_us us"
print start_us
.endc
.end
