ticab_bias output currents and compliance

vsupply vdd 0 {vdd}
x1 vdd 0 ib_ntail ib_ptail ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn ib_dac 0 vdd ticab_bias

* Sweep every output across its compliance range
vsweep sweep 0 0.5
bsink sink 0 v = 0.6 + v(sweep) * ({vdd} - 1.4)
bsource source 0 v = 0.8 + v(sweep) * ({vdd} - 1.4)

* Sink output ammeters
v_ptail sink ib_ptail 0
v_top sink ib_top 0
v_pcas sink ib_pcas 0
v_abp sink ib_abp 0

* Source output ammeters
v_ntail ib_ntail source 0
v_ncas ib_ncas source 0
v_abn ib_abn source 0
v_fn ib_fn source 0
v_dac ib_dac source 0

* Second copy for noise, with its own supply, ib_dac into a diode like the DAC's reference units
vsupply_noise vdd_noise 0 dc {vdd} ac 1
x2 vdd_noise 0 source sink sink sink source sink source source dac_gate 0 vdd_noise ticab_bias
xdac_diode dac_gate dac_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=16 w=480 nf=240

.control
set num_threads=1

* Sweep from 0 to 1, so point 25 is mid-compliance
dc vsweep 0 1 0.02
let mid = 25
let points = length(v(sweep))
if points <> 51
  echo "ERROR: the compliance sweep has $&points points, not 51"
  quit 1
end

* Currents at mid-compliance
let i_ptail = i(v_ptail)
let i_top = i(v_top)
let i_pcas = i(v_pcas)
let i_abp = i(v_abp)
let i_ntail = i(v_ntail)
let i_ncas = i(v_ncas)
let i_abn = i(v_abn)
let i_fn = i(v_fn)
let i_dac = i(v_dac)
let i_ptail_ua = i_ptail[mid] * 1e6
let i_top_ua = i_top[mid] * 1e6
let i_pcas_ua = i_pcas[mid] * 1e6
let i_abp_ua = i_abp[mid] * 1e6
let i_ntail_ua = i_ntail[mid] * 1e6
let i_ncas_ua = i_ncas[mid] * 1e6
let i_abn_ua = i_abn[mid] * 1e6
let i_fn_ua = i_fn[mid] * 1e6
let i_dac_ua = i_dac[mid] * 1e6

* Reject a reference that did not start
let smallest = i_dac_ua
if smallest < 0.1
  echo "ERROR: the 1 uA output carries $&smallest uA, the reference did not start"
  quit 1
end

* Worst deviation from mid-compliance
let worst = vecmax(abs(i_ptail / i_ptail[mid] - 1))
let worst = max(worst, vecmax(abs(i_top / i_top[mid] - 1)))
let worst = max(worst, vecmax(abs(i_pcas / i_pcas[mid] - 1)))
let worst = max(worst, vecmax(abs(i_abp / i_abp[mid] - 1)))
let worst = max(worst, vecmax(abs(i_ntail / i_ntail[mid] - 1)))
let worst = max(worst, vecmax(abs(i_ncas / i_ncas[mid] - 1)))
let worst = max(worst, vecmax(abs(i_abn / i_abn[mid] - 1)))
let worst = max(worst, vecmax(abs(i_fn / i_fn[mid] - 1)))
let worst = max(worst, vecmax(abs(i_dac / i_dac[mid] - 1)))
let compliance_pct = worst * 100

* Supply current at mid-compliance
* The sink currents come from vdd through the next stage's diodes, so they count too.
let idd = -i(vsupply)
let isink = i_ptail + i_top + i_pcas + i_abp
let idd_ua = (idd[mid] + isink[mid]) * 1e6

print i_ptail_ua i_top_ua i_pcas_ua i_abp_ua
print i_ntail_ua i_ncas_ua i_abn_ua i_fn_ua i_dac_ua
print compliance_pct idd_ua

* Noise of the DAC's gate from 10 Hz to 100 kHz
* The noise source needs an AC value, or the analysis stops without converging.
noise v(dac_gate) vsupply_noise dec 10 10 100k 1
setplot noise2
let dac_noise_uv = onoise_total * 1e6
print dac_noise_uv

* Write every device's share; the resistors are segments, so their shares are summed after the run
set filetype=ascii
write bias_noise.raw
.endc
.end
