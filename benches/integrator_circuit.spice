* Integrator bench circuit: bias cell, hold, photodiode on bench switches, comparator load

* supplies, and bias and references from the bias cell
vdda vdda 0 {vdd}
vssa vssa 0 0
xbias pwr_dn ibias_ota ibias_cmfb ibias_hold vref vocm vdda vssa tyrlux_bias

* control: release at 200 ns, az and refresh to 2.05 us, frame of 2 us, refresh again from 4.1 us.
* az ends 1.85 us after release, near ready plus the conversion's az in the channel, so the
* bias cell's vocm has settled before the frame.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
vpd pd_s 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pd_s pwr_dn 50
vaz az_s 0 pwl(0 {vdd} 2.05u {vdd} 2.0501u 0)
raz az_s az 50
ven en_s 0 pwl(0 {vdd} 2.04u {vdd} 2.0401u 0 4.1u 0 4.1001u {vdd})
ren en_s cmfb_en 50

xint sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn vdda vssa tyrlux_integrator
xhold sum_e sum_l az ibias_hold pwr_dn vdda vssa tyrlux_cmhold

* photodiode with bench switches standing in for the taps: early window 0-40 ns,
* equalize to both summing nodes 40-50 ns, drain to vref outside the frame
.model swtap sw vt=0.5 vh=0.05 ron=3k roff=1e12
.model sweq sw vt=0.5 vh=0.05 ron=25k roff=1e12
dpd vssa pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
vea1 ea1 0 pulse(0 1 2.1u 10p 10p 40n 50n)
vea2 early ea1 pulse(0 -1 4.1u 10p 10p 40n 50n)
veq1 eq1 0 pulse(0 1 2.09u 10p 10p 9.98n 50n)
veq2 equal eq1 pulse(0 -1 4.14u 10p 10p 9.98n 50n)
bdrain drain 0 v = 1 - v(early) - v(equal)
searly pd sum_e early 0 swtap
sdrain pd vref drain 0 swtap
seqe pd sum_e equal 0 sweq
seql pd sum_l equal 0 sweq

* 40 light pulses of 20 fC, 5 ns into each early window
ion pd vssa pulse(0 4u 2.105u 100p 100p 4.9n 50n)
ioff vssa pd pulse(0 4u 4.105u 100p 100p 4.9n 50n)

* comparator input pair stand-in
xcp vssa out_p vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
xcn vssa out_n vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1

