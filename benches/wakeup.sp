* Tyrlux wake-up: release from power-down to ready, bias current and output common mode at ready
.include $ROOT/netlist/tyrlux_integrator.spice
.include $ROOT/netlist/tyrlux_logic_sim.spice

* the front end with bench ammeters on both bias currents
xbias pwr_dn ibias_ota_source ibias_cmfb_source ibias_hold vref vocm vdda 0 tyrlux_bias
xhold sum_e sum_l az ibias_hold pwr_dn vdda 0 tyrlux_cmhold
vsense_ota ibias_ota_source ibias_ota 0
vsense_cmfb ibias_cmfb_source ibias_cmfb 0
xtaps pd sum_e sum_l vref win eq diff boundary pwr_dn vdda 0 tyrlux_taps
xintegrator sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn
+ vdda 0 tyrlux_integrator
xrundown iref sum_e sum_l vref rd_en rd_diff pwr_dn vdda 0 tyrlux_rundown
xcomparator out_p out_n clk cmp_en cmp trim 0 0 0 0 0 0 0 0 0 pwr_dn vdda 0 tyrlux_comparator
xlogic clk pwr_dn start cmp az win eq diff rd_en rd_diff cmfb_en cmp_en
+ ready busy done excite overflow t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0
+ tyrlux_logic_sim

vvdda vdda 0 {vdd}
dpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200

* bench inputs through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
vlow low_source 0 0
rstart low_source start 50
rtrim low_source trim 50
vboundary boundary_source 0 {vdd}
rboundary boundary_source boundary 50
iiref 0 iref_source dc 1u
riref iref_source iref 50
cready ready 0 5f

* KLU and the analog truncation tolerance: XSPICE would cut trtol to 1
.option klu xtrtol=7

.control
set num_threads=1
save vdda ready out_p out_n vref vocm i(vsense_ota) i(vsense_cmfb) xhold.y xhold.s
tran 0.1n 5u 0 2n

let half = v(vdda)[0]/2
meas tran ready_at when v(ready)=$&half rise=1
let ready_us = (ready_at - 200n)*1e6
echo "ready_us = $&ready_us"

let common_mode = (v(out_p) + v(out_n))/2
meas tran bias_ready find i(vsense_ota) at=$&ready_at
meas tran bias_final avg i(vsense_ota) from=4.8u to=5u
meas tran cm_ready find common_mode at=$&ready_at
meas tran cm_final avg common_mode from=4.8u to=5u
let bias_error_pct = abs(bias_ready/bias_final - 1)*100
let cm_error_mv = abs(cm_ready - cm_final)*1000
let bias_ua = abs(bias_final)*1e6
meas tran hold_y find v(xhold.y) at=$&ready_at
meas tran hold_s find v(xhold.s) at=$&ready_at
let hold_error_mv = abs(hold_y - hold_s)*1000
echo "bias_error_pct = $&bias_error_pct"
echo "cm_error_mv = $&cm_error_mv"
echo "bias_ua = $&bias_ua"
echo "hold_error_mv = $&hold_error_mv"

* waveform for the datasheet's wake-up plot
set wr_singlescale
set wr_vecnames
let bias_current = abs(i(vsense_ota))
wrdata wakeup.txt bias_current common_mode v(ready) v(vref) v(vocm)
.endc
.end
