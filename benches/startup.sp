* tyrlux_bias start-up from an all-zero state on a slow supply ramp
.csparam supply = {vdd}

* unit ramp over 100 us, scaled to the corner supply
Vramp ramp 0 pwl(0 0 100u 1)
Bsupply vdda 0 V = v(ramp)*{vdd}
Vss vssa 0 0
Vpd pwr_dn 0 0

Xdut pwr_dn ota_pin cmfb_pin hold_pin vref vocm vdda vssa tyrlux_bias

* diode-connected PMOS stand-ins for the OTA, CMFB and common-mode hold loads
Vm_ota ota_pin ota_load 0
Xload_ota ota_load ota_load vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1
Vm_cmfb cmfb_pin cmfb_load 0
Xload_cmfb cmfb_load cmfb_load vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
Vm_hold hold_pin hold_load 0
Xload_hold hold_load hold_load vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* running-state guess for the reference operating point only
.nodeset v(xdut.vn)=0.5 v(xdut.vp)={vdd-0.8} v(xdut.ok)={vdd} v(xdut.st)=0

.control
set num_threads=1
save vdda vm_ota#branch xdut.st
let iramp = 0
let iref = 0
let stv = 0

* slow ramp; every node starts at 0 V because the supply does
tran 50n 110u
meas tran iend avg i(vm_ota) from=105u to=110u
meas tran st_end find v(xdut.st) at=110u
let iramp = abs(iend)
let stv = st_end
destroy all

* running state: the DC point at the full supply, started near the running bias
alter vramp pwl = [ 0 1 1u 1 ]
op
let iref = abs(i(vm_ota))
destroy all

let error = 100*abs(iramp - iref)/iref
let ua = iramp*1e6
let refua = iref*1e6
echo "ibias_ota_ua = $&ua"
echo "reference_ua = $&refua"
echo "startup_gate_v = $&stv"
echo "bias_error_pct = $&error"
.endc
.end
