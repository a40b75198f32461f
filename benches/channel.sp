* Tyrlux whole channel: release from power-down, ready, start, one conversion at 3 ns and 20 fC
.include $ROOT/netlist/tyrlux_integrator.spice
.include $ROOT/netlist/tyrlux_afe.spice
.include $ROOT/netlist/tyrlux_logic_sim.spice
.include $ROOT/netlist/tyrlux_top.spice
.include $ROOT/build/stimulus/light_3ns_20fc.spice

xmacro pd iref boundary clk pwr_dn start
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ ready busy done excite ovf t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0
+ vdda 0 tyrlux_top

* supply
vvdda vdda 0 {vdd}

* photodiode, 50 um x 50 um n-well, and its light
dpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
xlight pd 0 boundary_source stimulus
rboundary boundary_source boundary 50

* clock, power-down, start and reference current, each through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
vstart start_source 0 pwl(0 0 2099.95n 0 2100.05n {vdd} 2119.95n {vdd} 2120.05n 0)
rstart start_source start 50
iiref 0 iref_source dc 1u
riref iref_source iref 50

* comparator trim, a signed code: positive codes set the trim_p bits, negative the trim_n bits.
* The bench sets the code of its own mismatch sample; without one it stays at zero.
.param trim_code=0
.param trim_mag={abs(trim_code)}
vtrim_p4 trim_p4_source 0 {vdd*(trim_code>0)*(floor(trim_mag/16)-2*floor(trim_mag/32))}
rtrim_p4 trim_p4_source trim_p4 50
vtrim_p3 trim_p3_source 0 {vdd*(trim_code>0)*(floor(trim_mag/8)-2*floor(trim_mag/16))}
rtrim_p3 trim_p3_source trim_p3 50
vtrim_p2 trim_p2_source 0 {vdd*(trim_code>0)*(floor(trim_mag/4)-2*floor(trim_mag/8))}
rtrim_p2 trim_p2_source trim_p2 50
vtrim_p1 trim_p1_source 0 {vdd*(trim_code>0)*(floor(trim_mag/2)-2*floor(trim_mag/4))}
rtrim_p1 trim_p1_source trim_p1 50
vtrim_p0 trim_p0_source 0 {vdd*(trim_code>0)*(floor(trim_mag/1)-2*floor(trim_mag/2))}
rtrim_p0 trim_p0_source trim_p0 50
vtrim_n4 trim_n4_source 0 {vdd*(trim_code<0)*(floor(trim_mag/16)-2*floor(trim_mag/32))}
rtrim_n4 trim_n4_source trim_n4 50
vtrim_n3 trim_n3_source 0 {vdd*(trim_code<0)*(floor(trim_mag/8)-2*floor(trim_mag/16))}
rtrim_n3 trim_n3_source trim_n3 50
vtrim_n2 trim_n2_source 0 {vdd*(trim_code<0)*(floor(trim_mag/4)-2*floor(trim_mag/8))}
rtrim_n2 trim_n2_source trim_n2 50
vtrim_n1 trim_n1_source 0 {vdd*(trim_code<0)*(floor(trim_mag/2)-2*floor(trim_mag/4))}
rtrim_n1 trim_n1_source trim_n1 50
vtrim_n0 trim_n0_source 0 {vdd*(trim_code<0)*(floor(trim_mag/1)-2*floor(trim_mag/2))}
rtrim_n0 trim_n0_source trim_n0 50

* next stage of the outputs
cready ready 0 5f
cdone done 0 5f

* KLU, and the truncation tolerance for the analog devices, which XSPICE would
* cut to 1. At 10 the light integrates closer to a tight reference run than at
* the analog default of 7, with fewer rejected steps. vntol only loosens nodes
* near ground, because reltol sets the tolerance of the front-end nodes.
.option klu xtrtol=10 vntol=1e-4

.control
set num_threads=1
save vdda ready busy done ovf t7 t6 t5 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0 i(vvdda) xmacro.xafe.out_p xmacro.xafe.out_n xmacro.xafe.sum_e xmacro.xafe.sum_l
tran 0.1n 11.485u 0 2n

* active power from the accepted start to done
meas tran supply_avg avg i(vvdda) from=2.125u to=11.425u
let power = -supply_avg*v(vdda)[0]*1e6
echo "power_uw = $&power"
let half = v(vdda)[0]/2
meas tran ready_at when v(ready)=$&half rise=1
let ready_us = (ready_at - 200n)*1e6
echo "ready_us = $&ready_us"

set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vdda) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(ovf) v(done)
.endc
.end
