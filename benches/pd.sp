* TICAB power-down: supply current, out leakage, internal nodes and wake
.include netlist/ticab_core.spice
.include netlist/ticab_analog.spice

* x1 enters power-down at 20 us and leaves it at 120 us
* x2 stays in power-down with out forced to 0 V, to vdd from 60 us and to 0 V again from 120 us
.param pd_rise_us=20 pd_fall_us=120 force_up_us=60 force_down_us=120 edge_us=1 end_us=180

* supplies, one set for each copy so that each copy's currents are its own
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdd_force vdd_force 0 {vdd}
vdvdd_force dvdd_force 0 {dvdd}

* controls at code 32 with the loop closed, each through a gate-like 2 kOhm
rtrim0 trim0 0 2k
rtrim1 trim1 0 2k
rtrim2 trim2 0 2k
rtrim3 trim3 0 2k
rtrim4 trim4 0 2k
rtrim5 trim5 dvdd 2k
rcal cal 0 2k
rcomp_off comp_off 0 2k
rsearch search 0 2k
rstrobe strobe 0 2k
vpd pd_source 0 pwl(0 0 {pd_rise_us*1u} 0 {pd_rise_us*1u+5n} {dvdd} {pd_fall_us*1u} {dvdd} {pd_fall_us*1u+5n} 0)
rpd pd_source pd 2k
rtrim0_force trim0_force 0 2k
rtrim1_force trim1_force 0 2k
rtrim2_force trim2_force 0 2k
rtrim3_force trim3_force 0 2k
rtrim4_force trim4_force 0 2k
rtrim5_force trim5_force dvdd_force 2k
rcal_force cal_force 0 2k
rcomp_off_force comp_off_force 0 2k
rsearch_force search_force 0 2k
rstrobe_force strobe_force 0 2k
rpd_force pd_force dvdd_force 2k

* x1: buffer in unity gain at mid-supply with the benches' load
vin src 0 dc {vdd/2}
rsrc src inp 1k
x1 inp out out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd 0 ticab_analog
rl out mid 20k
vmid mid 0 {vdd/2}
cl out 0 300p
ccmp cmp 0 5f

* x2: out forced through a source, with 1 us edges
rsrc_force src inp_force 1k
vforce out_force 0 pwl(0 0 {force_up_us*1u} 0 {(force_up_us+edge_us)*1u} {vdd}
+ {force_down_us*1u} {vdd} {(force_down_us+edge_us)*1u} 0)
x2 inp_force out_force out_force cmp_force trim0_force trim1_force trim2_force trim3_force trim4_force trim5_force
+ cal_force comp_off_force search_force strobe_force pd_force vdd_force dvdd_force 0 ticab_analog
ccmp_force cmp_force 0 5f

.tran 20n {end_us*1u} 0 200n

.control
set num_threads=1
run
write pd.raw
.endc
.end
