* Tyrlux analog front end: bias, taps, common-mode hold, integrator, run-down and comparator

.subckt tyrlux_afe pd iref boundary clk az win eq diff rd_en rd_diff cmfb_en cmp_en cmp
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ pwr_dn vdda vssa

xbias pwr_dn ibias_ota ibias_cmfb ibias_hold vref vocm vdda vssa tyrlux_bias

xtaps pd sum_e sum_l vref win eq diff boundary pwr_dn vdda vssa tyrlux_taps

xhold sum_e sum_l az ibias_hold pwr_dn vdda vssa tyrlux_cmhold

xintegrator sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn
+ vdda vssa tyrlux_integrator

xrundown iref sum_e sum_l vref rd_en rd_diff pwr_dn vdda vssa tyrlux_rundown

xcomparator out_p out_n clk cmp_en cmp trim_p4 trim_p3 trim_p2 trim_p1 trim_p0
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pwr_dn vdda vssa tyrlux_comparator

.ends tyrlux_afe
