* Tyrlux macro for simulation: the analog front end and the control logic

.subckt tyrlux_top pd iref boundary clk pwr_dn start
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ ready busy done excite overflow t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0
+ vdda vssa

xafe pd iref boundary clk az win eq diff rd_en rd_diff cmfb_en cmp_en cmp
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ pwr_dn vdda vssa tyrlux_afe

xlogic clk pwr_dn start cmp az win eq diff rd_en rd_diff cmfb_en cmp_en
+ ready busy done excite overflow t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0
+ tyrlux_logic_sim

.ends tyrlux_top
