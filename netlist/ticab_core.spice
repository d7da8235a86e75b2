* TICAB core

.subckt ticab_core inp_i inn_i gate_p gate_n pbot_l pbot_r ib_ntail ib_ptail ib_top ib_pcas ib_ncas
+ ib_abp ib_abn ib_fn vdd vss
xinput inp_i inn_i ntop_l ntop_r pbot_l pbot_r ib_ntail ib_ptail vdd vss ticab_input
xsumming ntop_l ntop_r pbot_l pbot_r gate_p gate_n ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn vdd vss
+ ticab_summing

* wire loads between the pairs and the summing stage: the drawn top cell's wiring plus 20 %,
* rounded up to 10 fF (python3 -m ticab.wiring); pbot_l and pbot_r also reach the trim DAC
cw_ntop_l ntop_l vss 50f
cw_ntop_r ntop_r vss 50f
cw_pbot_l pbot_l vss 130f
cw_pbot_r pbot_r vss 130f
.ends ticab_core
