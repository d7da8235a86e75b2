* TICAB core DC gain into the gate nodes
.include netlist/ticab_core.spice

* supply and bench-side bias, the currents that ticab_bias gives
vdd vdd 0 {vdd}
iptail ib_ptail 0 2u
itop ib_top 0 2u
ipcas ib_pcas 0 2u
iabp ib_abp 0 8u
intail vdd ib_ntail 2u
incas vdd ib_ncas 2u
iabn vdd ib_abn 8u
ifn vdd ib_fn 2u

* core, with the trim DAC's code-32 currents left out
xcore inp_i inn_i gate_p gate_n pbot_l pbot_r ib_ntail ib_ptail ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn vdd 0
+ ticab_core

* bench-side output stage, sized as in ticab_output, and the buffer's load
xmpo out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=240 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmno out gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=60 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
rl out mid 20k
vmid mid 0 {vdd/2}

* Close the loop for DC through 1 GH and ground inn_i for AC through 1 F, so the
* operating point is the buffer's at mid-supply and the AC gain is open-loop.
vin inp_i 0 dc {vdd/2} ac 1
lfb out inn_i 1G
cfb inn_i 0 1

.control
set num_threads=1
ac lin 1 10 10
let gate_p_db = db(v(gate_p))
let gate_n_db = db(v(gate_n))
let total_db = db(v(out))
let gain_gate_db = gate_p_db
if gate_n_db < gain_gate_db
  let gain_gate_db = gate_n_db
end
let stage_db = total_db - gain_gate_db
print gain_gate_db stage_db
.endc
.end
