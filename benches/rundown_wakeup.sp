* Tyrlux run-down wake-up: run-down current at ready against its final value
.include $ROOT/netlist/tyrlux_logic_sim.spice

* run-down enabled from the bench, summing nodes held at vref through ammeters
xrundown iref sum_e sum_l vref rd_en rd_diff pwr_dn vdda 0 tyrlux_rundown
vsense_e sum_e sum_e_hold 0
vsense_l sum_l sum_l_hold 0
vhold_e sum_e_hold 0 0.65
vhold_l sum_l_hold 0 0.65
vvref vref 0 0.65

* the logic only times ready
xlogic clk pwr_dn start low az win eq diff rd_en_logic rd_diff_logic cmfb_en cmp_en
+ ready busy done excite overflow t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0
+ tyrlux_logic_sim

vvdda vdda 0 {vdd}

* bench inputs through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
vlow low_source 0 0
rstart low_source start 50
rlow low_source low 50
rrd_diff low_source rd_diff 50
vhigh high_source 0 {vdd}
rrd_en high_source rd_en 50
iiref 0 iref_source dc 1u
riref iref_source iref 50
cready ready 0 5f

.option klu xtrtol=7

.control
set num_threads=1
save vdda ready i(vsense_e) i(vsense_l)
tran 1n 12u 0 5n

let half = v(vdda)[0]/2
meas tran ready_at when v(ready)=$&half rise=1
let ready_us = (ready_at - 200n)*1e6
echo "ready_us = $&ready_us"

* PMOS side into sum_e, NMOS side out of sum_l
meas tran source_ready find i(vsense_e) at=$&ready_at
meas tran sink_ready find i(vsense_l) at=$&ready_at
meas tran source_final avg i(vsense_e) from=11u to=12u
meas tran sink_final avg i(vsense_l) from=11u to=12u
let source_error = abs(source_ready/source_final - 1)*100
let sink_error = abs(sink_ready/sink_final - 1)*100
let rundown_error_pct = max(source_error, sink_error)
echo "rundown_source_error_pct = $&source_error"
echo "rundown_sink_error_pct = $&sink_error"
echo "rundown_error_pct = $&rundown_error_pct"

* last time either side is more than 2 % off, from release
let source_off = abs(i(vsense_e)/source_final - 1)*100
let sink_off = abs(i(vsense_l)/sink_final - 1)*100
let worst_off = (source_off + sink_off + abs(source_off - sink_off))/2
meas tran settled_at when worst_off=2 fall=last
let rundown_settle_us = (settled_at - 200n)*1e6
echo "rundown_settle_us = $&rundown_settle_us"
.endc
.end
