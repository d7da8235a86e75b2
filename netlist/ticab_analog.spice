* TICAB analog top

.subckt ticab_analog inp inn out cmp trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd vdd dvdd vss

* bias
xbias vdd vss ib_ntail ib_ptail ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn ib_dac pd_h pd_hb
+ ticab_bias

* dvdd detector
xdvdd_ok dvdd hold vdd vss ticab_dvdd_ok

* level shifters, one per control line, held in the normal-buffer state until dvdd is good
xls_trim0 trim0 t0 t0_b hold vss dvdd vdd vss ticab_ls
xls_trim1 trim1 t1 t1_b hold vss dvdd vdd vss ticab_ls
xls_trim2 trim2 t2 t2_b hold vss dvdd vdd vss ticab_ls
xls_trim3 trim3 t3 t3_b hold vss dvdd vdd vss ticab_ls
xls_trim4 trim4 t4 t4_b hold vss dvdd vdd vss ticab_ls
xls_trim5 trim5 t5 t5_b vss hold dvdd vdd vss ticab_ls
xls_cal cal cal_h cal_hb hold vss dvdd vdd vss ticab_ls
xls_comp_off comp_off comp_off_h comp_off_hb hold vss dvdd vdd vss ticab_ls
xls_search search search_h search_hb hold vss dvdd vdd vss ticab_ls
xls_pd pd pd_h pd_hb hold vss dvdd vdd vss ticab_ls

* signal path
xinsw inp inn inp_i inn_i cal_h cal_hb search_h search_hb pd_h vdd vss ticab_insw
xcore inp_i inn_i gate_p gate_n pbot_l pbot_r ib_ntail ib_ptail ib_top ib_pcas ib_ncas ib_abp ib_abn
+ ib_fn vdd vss ticab_core
xtrimdac pbot_l pbot_r t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b cal_h cal_hb ib_dac vdd vss
+ ticab_trimdac
xoutput gate_p gate_n out comp_off_h pd_h pd_hb vdd vss ticab_output
xsense out cmp cal_h cal_hb strobe pd_h pd_hb dvdd vdd vss ticab_sense

* wire loads between blocks: the drawn top cell's wiring on each net (python3 -m ticab.wiring,
* which reads the top cell's and the leaves' extractions) plus 20 %, rounded up to 10 fF
cw_inp_i inp_i vss 60f
cw_inn_i inn_i vss 70f
cw_gate_p gate_p vss 30f
cw_gate_n gate_n vss 20f
cw_out out vss 40f
cw_cal_h cal_h vss 230f
cw_cal_hb cal_hb vss 220f
cw_comp_off_h comp_off_h vss 120f
cw_comp_off_hb comp_off_hb vss 10f
cw_search_h search_h vss 140f
cw_search_hb search_hb vss 140f
cw_pd_h pd_h vss 210f
cw_pd_hb pd_hb vss 220f
cw_hold hold vss 140f
cw_t0 t0 vss 20f
cw_t1 t1 vss 30f
cw_t2 t2 vss 30f
cw_t3 t3 vss 40f
cw_t4 t4 vss 50f
cw_t5 t5 vss 50f
cw_t0_b t0_b vss 20f
cw_t1_b t1_b vss 30f
cw_t2_b t2_b vss 30f
cw_t3_b t3_b vss 40f
cw_t4_b t4_b vss 40f
cw_t5_b t5_b vss 40f
cw_ib_ntail ib_ntail vss 30f
cw_ib_ptail ib_ptail vss 50f
cw_ib_top ib_top vss 80f
cw_ib_pcas ib_pcas vss 90f
cw_ib_ncas ib_ncas vss 70f
cw_ib_abp ib_abp vss 70f
cw_ib_abn ib_abn vss 80f
cw_ib_fn ib_fn vss 70f
cw_ib_dac ib_dac vss 90f
.ends ticab_analog
