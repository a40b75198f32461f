* tyrlux_comparator input-referred noise, an estimate from .noise at a frozen evaluation point
.csparam supply = {vdd}

Vdd vdda 0 {vdd}
Vss vssa 0 0

* The clock is parked where the tail and the reset devices both conduct, so the input pair is
* saturated with its drains near vdda as at the start of evaluation. The control block finds
* that level by a sweep, because a full-swing clock leaves the latch regenerated.
Vclk clk 0 0
Ven cmp_en 0 {vdd}
Vpd pwr_dn 0 0
Vtrim trim 0 0

* differential drive through 50 ohm, common mode at vdda/2 where the integrator outputs cross
Vcm cm 0 {vdd/2}
Vd vd 0 dc 0 ac 1
Ep ip_src cm vd 0 0.5
En in_src cm vd 0 -0.5
Rip ip_src in_p 50
Rin in_src in_n 50

Xdut in_p in_n clk cmp_en cmp trim trim trim trim trim trim trim trim trim trim pwr_dn vdda vssa tyrlux_comparator
Cload cmp vssa 5f

.control
set num_threads=1
* KLU gives wrong .noise results here, so the sparse solver is forced
option sparse
let vhalf = supply*0.75
let vdrain = 0
let vpark = 0
let vstart = 0
let vstop = 0
dc vclk 0.3 1.5 0.005
meas dc park when v(xdut.di_p)=vhalf fall=1
let vstart = park - 0.005
let vstop = park + 0.005
destroy all
* the drains move by volts over a few mV of clock, so a fine sweep follows
dc vclk $&vstart $&vstop 20u
meas dc park when v(xdut.di_p)=vhalf fall=1
let vpark = park
destroy all
alter vclk dc = $&vpark
op
let vdrain = v(xdut.di_p)
echo "park_drain_v = $&vdrain"
destroy all
* ngspice has no periodic noise analysis. We integrate the input-referred density
* from 10 MHz to 1 GHz, about the bandwidth of a 0.5 ns integration window.
noise v(xdut.di_n, xdut.di_p) vd dec 20 10meg 1g
setplot noise2
let uv = inoise_total*1e6
echo "park_clk_v = $&vpark"
echo "input_noise_uv = $&uv"
.endc
.end
