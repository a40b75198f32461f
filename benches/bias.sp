* tyrlux_bias wake-up, references, supply and power-down current
.csparam supply = {vdd}

Vdd vdda 0 {vdd}
Vss vssa 0 0

* held in power-down for 2 us, released at 2 us
Vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
Rpd pd_src pwr_dn 50

Xdut pwr_dn ota_pin cmfb_pin hold_pin vref vocm vdda vssa tyrlux_bias

* stand-ins for the diode-connected PMOS loads of the OTA, the CMFB and the common-mode hold
Vm_ota ota_pin ota_load 0
Xload_ota ota_load ota_load vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1
Vm_cmfb cmfb_pin cmfb_load 0
Xload_cmfb cmfb_load cmfb_load vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
Vm_hold hold_pin hold_load 0
Xload_hold hold_load hold_load vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* vref takes 25 fC packets every 50 ns from the drain tap (5 uA for 5 ns), vocm a 1 pF plate load
Ikick vref 0 pulse(0 5u 2.02u 100p 100p 4.8n 50n)
Cplate vocm 0 1p

* small-signal probe for the vocm buffer, used only by the ac analysis
Iprobe 0 vocm dc 0 ac 1
.nodeset v(xdut.vn)=0.55 v(xdut.vp)={vdd-0.8} v(xdut.ok)={vdd} v(xdut.st)=0

.control
set num_threads=1
save vdda pwr_dn vref vocm vm_ota#branch vm_cmfb#branch vm_hold#branch vdd#branch
let vcorner = supply
let target = 0
tran 1n 6u
let iota = i(vm_ota)
let icmfb = i(vm_cmfb)
let ihold = i(vm_hold)
let isupply = -i(vdd)

* power-down current, averaged over the last microsecond before release
meas tran pd_avg avg isupply from=1u to=1.99u
let pd_na = abs(pd_avg)*1e9
echo "pd_current_na = $&pd_na"

* running figures over the last microsecond
meas tran ota_end avg iota from=5u to=6u
meas tran cmfb_end avg icmfb from=5u to=6u
meas tran hold_end avg ihold from=5u to=6u
meas tran vref_end avg v(vref) from=5u to=6u
meas tran vocm_end avg v(vocm) from=5u to=6u
meas tran supply_end avg isupply from=5u to=6u
let ota_ua = abs(ota_end)*1e6
let cmfb_ua = abs(cmfb_end)*1e6
let hold_ua = abs(hold_end)*1e6
let total_ua = supply_end*1e6
echo "ibias_ota_ua = $&ota_ua"
echo "ibias_cmfb_ua = $&cmfb_ua"
echo "ibias_hold_ua = $&hold_ua"
echo "vref_v = $&vref_end"
echo "vocm_v = $&vocm_end"
echo "current_ua = $&total_ua"

* settling: last time after release that each output is 2 % away from its final value
let err_ota = abs(iota/ota_end - 1)
let err_vref = abs(v(vref)/vref_end - 1)
let err_vocm = abs(v(vocm)/vocm_end - 1)
meas tran t_ota when err_ota=0.02 cross=last
meas tran t_vref when err_vref=0.02 cross=last
meas tran t_vocm when err_vocm=0.02 cross=last
let settle = (max(max(t_ota, t_vref), t_vocm) - 2u)*1e6
echo "settle_us = $&settle"
let settle_ota = (t_ota - 2u)*1e6
let settle_vref = (t_vref - 2u)*1e6
let settle_vocm = (t_vocm - 2u)*1e6
echo "settle_ota_us = $&settle_ota"
echo "settle_vref_us = $&settle_vref"
echo "settle_vocm_us = $&settle_vocm"

* vocm buffer stability: peaking of its closed-loop output impedance over the low-frequency value,
* at the running point (released, started near the running bias)
destroy all
alter vpd pwl = [ 0 0 1u 0 ]
ac dec 20 1k 1g
let zmag = abs(v(vocm))
meas ac z_low find zmag at=1k
meas ac z_peak max zmag
let vocm_z_kohm = z_low/1e3
let vocm_peaking_db = 20*log10(z_peak/z_low)
echo "vocm_z_kohm = $&vocm_z_kohm"
echo "vocm_peaking_db = $&vocm_peaking_db"
.endc
.end
