* Tyrlux power-down: analog supply current with the clock running and the reference current applied
.include $ROOT/netlist/tyrlux_integrator.spice
.include $ROOT/netlist/tyrlux_afe.spice
.include $ROOT/netlist/tyrlux_logic_sim.spice
.include $ROOT/netlist/tyrlux_top.spice

xmacro pd iref boundary clk pwr_dn start
+ trim trim trim trim trim trim trim trim trim trim
+ ready busy done excite ovf t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0
+ vdda 0 tyrlux_top

vvdda vdda 0 {vdd}
dpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200

* bench inputs through 50 ohm, power-down held
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 {vdd}
rpwr_dn pwr_dn_source pwr_dn 50
vboundary boundary_source 0 pulse(0 {vdd} 7n 100p 100p 20n 50n)
rboundary boundary_source boundary 50
vstart start_source 0 pulse(0 {vdd} 1u 100p 100p 20n 2u)
rstart start_source start 50
vlow low_source 0 0
rtrim low_source trim 50
iiref 0 iref_source dc 1u
riref iref_source iref 50

* KLU and the analog truncation tolerance: XSPICE would cut trtol to 1
.option klu xtrtol=7

.control
set num_threads=1
save vdda iref i(vvdda)
tran 0.1n 11u 0 2n

* 1000 cycles after the first microsecond
meas tran supply_avg avg i(vvdda) from=1u to=11u
let current_na = abs(supply_avg)*1e9
echo "current_na = $&current_na"
meas tran iref_low min v(iref) from=1u to=11u
meas tran iref_high max v(iref) from=1u to=11u
let outside = 0
if iref_low < 0
  let outside = -iref_low
end
if iref_high - v(vdda)[0] > outside
  let outside = iref_high - v(vdda)[0]
end
let iref_outside_mv = outside*1000
echo "iref_outside_mv = $&iref_outside_mv"
let iref_pin_mv = iref_high*1000
echo "iref_pin_mv = $&iref_pin_mv"
.endc
.end
