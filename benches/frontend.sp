* Tyrlux front end: pairs of total and difference frames with the charge of every tap path
.include $ROOT/netlist/tyrlux_integrator.spice
.include $ROOT/build/stimulus/frontend_3ns_20fc.spice

xbias pwr_dn ibias_ota ibias_cmfb ibias_hold vref vocm vdda 0 tyrlux_bias
xtaps pd tap_e tap_l tap_ref win eq diff boundary pwr_dn vdda 0 tyrlux_taps
xhold sum_e sum_l az ibias_hold pwr_dn vdda 0 tyrlux_cmhold
xintegrator sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn
+ vdda 0 tyrlux_integrator
xrundown iref sum_e sum_l vref rd_en rd_diff pwr_dn vdda 0 tyrlux_rundown
xcomparator out_p out_n clk low cmp low low low low low low low low low low pwr_dn vdda 0 tyrlux_comparator

* bench ammeters in the early, late and drain paths; the late path can carry a
* forced difference between the summing nodes, from the controls
vtap_e sum_e tap_e 0
vtap_l sum_l_force tap_l 0
vtap_ref vref tap_ref 0

* photodiode, 50 um x 50 um n-well, and its light
vvdda vdda 0 {vdd}
dpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
xcontrols pd 0 az_source win_source eq_source diff_source rd_en_source rd_diff_source
+ cmfb_en_source boundary_source sum_l_force sum_l frontend_controls

* controls through the logic's 1 kohm drivers, boundary and clock through 50 ohm
raz az_source az 1k
rwin win_source win 1k
req eq_source eq 1k
rdiff diff_source diff 1k
rrd_en rd_en_source rd_en 1k
rrd_diff rd_diff_source rd_diff 1k
rcmfb_en cmfb_en_source cmfb_en 1k
rboundary boundary_source boundary 50
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 99.95n {vdd} 100.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
vlow low_source 0 0
rlow low_source low 50
iiref 0 iref_source dc 1u
riref iref_source iref 50

* KLU and the analog truncation tolerance; gmin low so the junctions on the
* photodiode do not read as charge
.option klu xtrtol=10 vntol=1e-4 gmin=1e-15

.control
set num_threads=1
save out_p out_n vtap_e#branch vtap_l#branch vtap_ref#branch
tran 0.1n 7800n 0 1n
set wr_singlescale
set wr_vecnames
wrdata frontend.txt v(out_p) v(out_n) vtap_e#branch vtap_l#branch vtap_ref#branch
.endc
.end
