* tyrlux_integrator: OTA, switched-capacitor CMFB and feedback network

.subckt tyrlux_integrator sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn vdda vssa
xota gate_p gate_n out_p out_n cmfb ibias_ota pwr_dn vdda vssa tyrlux_ota
xcmfb out_p out_n vocm ibias_cmfb cmfb clk cmfb_en pwr_dn vdda vssa tyrlux_cmfb
xfb sum_e sum_l gate_p gate_n out_p out_n vref vocm az pwr_dn vdda vssa tyrlux_feedback
.ends
