* Tyrlux control logic for simulation, in cosimulation
* The logic runs in Icarus through d_cosim. Its outputs leave through
* dac_bridges with 100 ps edges and 1 kohm of driver resistance, and each
* analog cell buffers them with its own transistors. Bridge and cosimulation
* delays are set here because XSPICE defaults them to 1 ns.

.subckt tyrlux_logic_sim clk pwr_dn start cmp
+ az win eq diff rd_en rd_diff cmfb_en cmp_en
+ ready busy done excite overflow t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0

* inputs
ainputs [clk pwr_dn start cmp] [d_clk d_pwr_dn d_start d_cmp] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

acontrol [d_clk d_pwr_dn d_start d_cmp]
+ [d_az d_win d_eq d_diff d_rd_en d_rd_diff d_cmfb_en d_cmp_en d_excite
+  d_ready d_busy d_done d_overflow d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+  d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] null control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tyrlux_control.vvp"] delay=50p

* outputs
aoutputs [d_az d_win d_eq d_diff d_rd_en d_rd_diff d_cmfb_en d_cmp_en d_excite
+  d_ready d_busy d_done d_overflow d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+  d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [az_drive win_drive eq_drive diff_drive rd_en_drive rd_diff_drive cmfb_en_drive cmp_en_drive excite
+  ready busy done overflow t7 t6 t5 t4 t3 t2 t1 t0
+  f7 f6 f5 f4 f3 f2 f1 f0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* driver resistance toward the front end
raz az_drive az 1k
rwin win_drive win 1k
req eq_drive eq 1k
rdiff diff_drive diff 1k
rrd_en rd_en_drive rd_en 1k
rrd_diff rd_diff_drive rd_diff 1k
rcmfb_en cmfb_en_drive cmfb_en 1k
rcmp_en cmp_en_drive cmp_en 1k

.ends tyrlux_logic_sim
