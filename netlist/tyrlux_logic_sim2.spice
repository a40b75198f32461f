* Tyrlux control logic for two columns, in cosimulation
* As tyrlux_logic_sim: Icarus through d_cosim, dac_bridges with 100 ps edges and
* 1 kohm toward the front end, bridge and cosimulation delays set here.

.subckt tyrlux_logic_sim2 clk pwr_dn start cmp_0 cmp_1
+ az_0 win_0 eq_0 diff_0 rd_en_0 rd_diff_0 cmfb_en_0 cmp_en_0 excite_0
+ az_1 win_1 eq_1 diff_1 rd_en_1 rd_diff_1 cmfb_en_1 cmp_en_1 excite_1
+ ready busy done overflow_0 overflow_1
+ total0_7 total0_6 total0_5 total0_4 total0_3 total0_2 total0_1 total0_0
+ difference0_7 difference0_6 difference0_5 difference0_4 difference0_3 difference0_2 difference0_1 difference0_0
+ total1_7 total1_6 total1_5 total1_4 total1_3 total1_2 total1_1 total1_0
+ difference1_7 difference1_6 difference1_5 difference1_4 difference1_3 difference1_2 difference1_1 difference1_0

* inputs
ainputs [clk pwr_dn start cmp_0 cmp_1] [d_clk d_pwr_dn d_start d_cmp_0 d_cmp_1] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

acontrol [d_clk d_pwr_dn d_start d_cmp_0 d_cmp_1]
+ [d_az_0 d_win_0 d_eq_0 d_diff_0 d_rd_en_0 d_rd_diff_0 d_cmfb_en_0 d_cmp_en_0 d_excite_0
+  d_az_1 d_win_1 d_eq_1 d_diff_1 d_rd_en_1 d_rd_diff_1 d_cmfb_en_1 d_cmp_en_1 d_excite_1
+  d_ready d_busy d_done d_overflow_0 d_overflow_1
+  d_t0_7 d_t0_6 d_t0_5 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0
+  d_f0_7 d_f0_6 d_f0_5 d_f0_4 d_f0_3 d_f0_2 d_f0_1 d_f0_0
+  d_t1_7 d_t1_6 d_t1_5 d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0
+  d_f1_7 d_f1_6 d_f1_5 d_f1_4 d_f1_3 d_f1_2 d_f1_1 d_f1_0] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tyrlux_control2.vvp"] delay=50p

* outputs
aoutputs [d_az_0 d_win_0 d_eq_0 d_diff_0 d_rd_en_0 d_rd_diff_0 d_cmfb_en_0 d_cmp_en_0 d_excite_0
+  d_az_1 d_win_1 d_eq_1 d_diff_1 d_rd_en_1 d_rd_diff_1 d_cmfb_en_1 d_cmp_en_1 d_excite_1
+  d_ready d_busy d_done d_overflow_0 d_overflow_1
+  d_t0_7 d_t0_6 d_t0_5 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0
+  d_f0_7 d_f0_6 d_f0_5 d_f0_4 d_f0_3 d_f0_2 d_f0_1 d_f0_0
+  d_t1_7 d_t1_6 d_t1_5 d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0
+  d_f1_7 d_f1_6 d_f1_5 d_f1_4 d_f1_3 d_f1_2 d_f1_1 d_f1_0]
+ [az_drive_0 win_drive_0 eq_drive_0 diff_drive_0 rd_en_drive_0 rd_diff_drive_0 cmfb_en_drive_0
+  cmp_en_drive_0 excite_0
+  az_drive_1 win_drive_1 eq_drive_1 diff_drive_1 rd_en_drive_1 rd_diff_drive_1 cmfb_en_drive_1
+  cmp_en_drive_1 excite_1
+  ready busy done overflow_0 overflow_1
+  total0_7 total0_6 total0_5 total0_4 total0_3 total0_2 total0_1 total0_0
+  difference0_7 difference0_6 difference0_5 difference0_4 difference0_3 difference0_2 difference0_1 difference0_0
+  total1_7 total1_6 total1_5 total1_4 total1_3 total1_2 total1_1 total1_0
+  difference1_7 difference1_6 difference1_5 difference1_4 difference1_3 difference1_2 difference1_1 difference1_0]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* driver resistance toward the front end
raz_0 az_drive_0 az_0 1k
rwin_0 win_drive_0 win_0 1k
req_0 eq_drive_0 eq_0 1k
rdiff_0 diff_drive_0 diff_0 1k
rrd_en_0 rd_en_drive_0 rd_en_0 1k
rrd_diff_0 rd_diff_drive_0 rd_diff_0 1k
rcmfb_en_0 cmfb_en_drive_0 cmfb_en_0 1k
rcmp_en_0 cmp_en_drive_0 cmp_en_0 1k
raz_1 az_drive_1 az_1 1k
rwin_1 win_drive_1 win_1 1k
req_1 eq_drive_1 eq_1 1k
rdiff_1 diff_drive_1 diff_1 1k
rrd_en_1 rd_en_drive_1 rd_en_1 1k
rrd_diff_1 rd_diff_drive_1 rd_diff_1 1k
rcmfb_en_1 cmfb_en_drive_1 cmfb_en_1 1k
rcmp_en_1 cmp_en_drive_1 cmp_en_1 1k

.ends tyrlux_logic_sim2
