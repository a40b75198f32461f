* Tyrlux dark frames: constant charge a period from the taps and integrator, with a forced summing-node difference
.include $ROOT/netlist/tyrlux_integrator.spice
.include $ROOT/netlist/tyrlux_logic_sim.spice
.include $ROOT/build/stimulus/light_3ns_0fc.spice
.param forced=0

xbias pwr_dn ibias_ota ibias_cmfb ibias_hold vref vocm vdda 0 tyrlux_bias
xhold sum_e sum_l az ibias_hold pwr_dn vdda 0 tyrlux_cmhold
xtaps pd sum_e sum_l_taps vref win eq diff boundary pwr_dn vdda 0 tyrlux_taps
* bench source: the late summing node seen by the taps, shifted by the forced difference
vforce sum_l_taps sum_l {forced}
xintegrator sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn
+ vdda 0 tyrlux_integrator
xrundown iref sum_e sum_l vref rd_en rd_diff pwr_dn vdda 0 tyrlux_rundown
xcomparator out_p out_n clk cmp_en cmp trim 0 0 0 0 0 0 0 0 0 pwr_dn vdda 0 tyrlux_comparator
xlogic clk pwr_dn start cmp az win eq diff rd_en rd_diff cmfb_en cmp_en
+ ready busy done excite overflow t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0
+ tyrlux_logic_sim

vvdda vdda 0 {vdd}
dpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
xlight pd 0 boundary_source stimulus
rboundary boundary_source boundary 50

vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
vstart start_source 0 pwl(0 0 2099.95n 0 2100.05n {vdd} 2119.95n {vdd} 2120.05n 0)
rstart start_source start 50
vlow low_source 0 0
rtrim low_source trim 50
iiref 0 iref_source dc 1u
riref iref_source iref 50

* KLU and the analog truncation tolerance: XSPICE would cut trtol to 1
.option klu xtrtol=7

.control
set num_threads=1
save out_p out_n
tran 0.1n 8.86u 0 2n

* 38 whole periods of each frame, from the drain phase of period 1 to that of
* period 39, away from the auto-zero release; out_p - out_n moves by the
* early-minus-late charge over Cf (1.2 pF)
let out_diff = v(out_p) - v(out_n)
meas tran total_start find out_diff at=2.307u
meas tran total_end find out_diff at=4.207u
meas tran diff_start find out_diff at=6.947u
meas tran diff_end find out_diff at=8.847u
let total_fc = abs(total_end - total_start)*1.2e-12/38*1e15
let diff_fc = abs(diff_end - diff_start)*1.2e-12/38*1e15
echo "charge_total_fc = $&total_fc"
echo "charge_diff_fc = $&diff_fc"
.endc
.end
