* tyrlux_integrator auto-zero, one frame of known charge and common-mode hold

.include $ROOT/netlist/tyrlux_integrator.spice

* supplies, bias and references from bench sources
vdda vdda 0 {vdd}
vssa vssa 0 0
vocm vocm 0 {vdd/2}
vref vref 0 0.65
iota ibias_ota 0 pwl(0 0 200n 0 250n 10u)
icm ibias_cmfb 0 pwl(0 0 200n 0 250n 5u)
ihold ibias_hold 0 pwl(0 0 200n 0 250n 5u)

* control: release at 200 ns, az and refresh to 1.2 us, frame of 2 us, refresh again from 3.25 us
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
vpd pd_s 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pd_s pwr_dn 50
vaz az_s 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
raz az_s az 50
ven en_s 0 pwl(0 {vdd} 1.19u {vdd} 1.1901u 0 3.25u 0 3.2501u {vdd})
ren en_s cmfb_en 50

xint sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn vdda vssa tyrlux_integrator
xhold sum_e sum_l az ibias_hold pwr_dn vdda vssa tyrlux_cmhold

* photodiode with bench switches standing in for the taps: early window 0-40 ns,
* equalize to both summing nodes 40-50 ns, drain to vref outside the frame
.model swtap sw vt=0.5 vh=0.05 ron=3k roff=1e12
.model sweq sw vt=0.5 vh=0.05 ron=25k roff=1e12
dpd vssa pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
vea1 ea1 0 pulse(0 1 1.25u 10p 10p 40n 50n)
vea2 early ea1 pulse(0 -1 3.25u 10p 10p 40n 50n)
veq1 eq1 0 pulse(0 1 1.24u 10p 10p 9.98n 50n)
veq2 equal eq1 pulse(0 -1 3.29u 10p 10p 9.98n 50n)
bdrain drain 0 v = 1 - v(early) - v(equal)
searly pd sum_e early 0 swtap
sdrain pd vref drain 0 swtap
seqe pd sum_e equal 0 sweq
seql pd sum_l equal 0 sweq

* 40 light pulses of 20 fC, 5 ns into each early window
ion pd vssa pulse(0 4u 1.255u 100p 100p 4.9n 50n)
ioff vssa pd pulse(0 4u 3.255u 100p 100p 4.9n 50n)

* comparator input pair stand-in
xcp vssa out_p vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
xcn vssa out_n vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1

.control
set num_threads=1
save out_p out_n sum_e sum_l vocm vref i(vdda) xint.gate_p xint.gate_n
tran 0.1n 3.5u 0 0.1n
let cm = (v(out_p) + v(out_n))/2 - v(vocm)
let dif = v(out_p) - v(out_n)
let sdif = v(sum_e) - v(sum_l)
let cmerr = abs(cm)

* common-mode settling after release, in clock cycles
meas tran t_cm_last when cmerr=0.01 fall=last from=200n to=1.19u
let cm_settle_cycles = (t_cm_last - 200n)/10n
echo "cm_settle_cycles = $&cm_settle_cycles"
meas tran cm_end_az find cm at=1.19u
let cm_az_mv = abs(cm_end_az)*1000
echo "cm_error_mv = $&cm_az_mv"

* after az
meas tran s0 find sdif at=1.24u
meas tran d0 find dif at=1.24u
meas tran c0 find cm at=1.24u
let az_sum_diff_uv = abs(s0)*1e6
let az_out_diff_mv = abs(d0)*1e3
echo "az_sum_diff_uv = $&az_sum_diff_uv"
echo "az_out_diff_mv = $&az_out_diff_mv"

* frame result
meas tran d1 find dif at=3.244u
meas tran c1 find cm at=3.244u
let step_v = d1 - d0
let gain_error_pct = abs(step_v/(40*20f/1.2p) - 1)*100
let cm_drift_mv = abs(c1 - c0)*1e3
echo "step_v = $&step_v"
echo "gain_error_pct = $&gain_error_pct"
echo "cm_drift_mv = $&cm_drift_mv"

* input common mode during the frame
let scm = (v(sum_e) + v(sum_l))/2 - v(vref)
let gcm = (v(xint.gate_p) + v(xint.gate_n))/2 - v(vocm)
meas tran sum_cm_low min scm from=1.24u to=3.244u
meas tran gate_cm_low min gcm from=1.24u to=3.244u
meas tran gate_cm_high max gcm from=1.24u to=3.244u
let sum_cm_droop_mv = abs(sum_cm_low)*1e3
echo "sum_cm_droop_mv = $&sum_cm_droop_mv"

* supply current
meas tran ipdn avg i(vdda) from=100n to=200n
meas tran iact avg i(vdda) from=1.3u to=3.2u
let pdn_current_na = abs(ipdn)*1e9
let supply_current_ua = abs(iact)*1e6
echo "pdn_current_na = $&pdn_current_na"
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
