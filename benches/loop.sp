* tyrlux_integrator loop gain: differential integrating loop and common-mode loop

* supplies, and bias and references from the bias cell
vdda vdda 0 {vdd}
vssa vssa 0 0
vpd pwr_dn 0 0
xbias pwr_dn bias_ota bias_cmfb bias_hold vref vocm vdda vssa tyrlux_bias
vm_ota ibias_ota bias_ota 0
vm_cmfb ibias_cmfb bias_cmfb 0
vm_hold ibias_hold bias_hold 0
.nodeset v(xbias.vn)=0.55 v(xbias.vp)={vdd-0.8} v(xbias.ok)={vdd} v(xbias.st)=0
vaz az 0 0

* clk and cmfb_en held high freeze the CMFB in its refresh phase (Cs across out and cmfb)
vclk clk 0 {vdd}
ven cmfb_en 0 {vdd}

xota gin_p gin_n out_p out_n cmo ibias_ota pwr_dn vdda vssa tyrlux_ota
xcmfb out_p out_n vocm ibias_cmfb cmc clk cmfb_en pwr_dn vdda vssa tyrlux_cmfb
xfb sum_e sum_l gfb_p gfb_n out_p out_n vref vocm az pwr_dn vdda vssa tyrlux_feedback
xhold sum_e sum_l az ibias_hold pwr_dn vdda vssa tyrlux_cmhold

* photodiode on each summing node through its tap switch
dpe vssa pde sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
dpl vssa pdl sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
rtape pde sum_e 3k
rtapl pdl sum_l 3k

* comparator input pair stand-in
xcp vssa out_p vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
xcn vssa out_n vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1

* DC paths through large inductors (open at loop frequencies): az-like unity feedback,
* summing nodes at vref, and a bench common-mode loop for the held CMFB node
lgp out_n gin_p 1e9
lgn out_p gin_n 1e9
lfp gfb_p vocm 1e9
lfn gfb_n vocm 1e9
lse sum_e vref 1e9
lsl sum_l vref 1e9
* the hold amplifier at its own auto-zero bias
lhold xhold.y xhold.s 1e9
bcm cmdc 0 v = {0.65} + 30*((v(out_p)+v(out_n))/2 - v(vocm))
lco cmdc cmo 1e9
lcc cmdc cmc 1e9

* loop broken at the OTA inputs and at the OTA cmfb input; large capacitors carry the drive
cdp gin_p drvp 1
cdn gin_n drvn 1
cdc cmo drvc 1
vdrvp drvp 0 dc 0 ac 0.5
vdrvn drvn 0 dc 0 ac 0.5 180
vdrvc drvc 0 dc 0 ac 0

* the broken-off side still sees the input capacitance it drives in the closed loop
cgp gfb_p vocm 1f
cgn gfb_n vocm 1f
cgc cmc vssa 1f

.control
set num_threads=1
let pm_dm = 180
let fu_dm = 0
let k = 0
op
let ota_ua = i(vm_ota)*1e6
let cmfb_ua = i(vm_cmfb)*1e6
let hold_ua = i(vm_hold)*1e6
let vref_v = v(vref)
let vocm_v = v(vocm)
echo "ibias_ota_ua = $&ota_ua"
echo "ibias_cmfb_ua = $&cmfb_ua"
echo "ibias_hold_ua = $&hold_ua"
echo "vref_v = $&vref_v"
echo "vocm_v = $&vocm_v"
let cin = @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let csink = 2*@m.xota.xmsp.msky130_fd_pr__nfet_01v8[cgg]
alter cgp = $&cin
alter cgn = $&cin
alter cgc = $&csink

* differential loop, tap switch (3 kohm) and equalize switch (12 kohm) on the photodiode
while k < 2
  if k = 1
    alter rtape = 12k
    alter rtapl = 12k
  end
  ac dec 40 1k 10g
  let t = -(v(gfb_p) - v(gfb_n))/(v(gin_p) - v(gin_n))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph at=fu
  meas ac a0 find tdb at=1k
  let pm = 180 + ph
  if pm < pm_dm
    let pm_dm = pm
    let fu_dm = fu
  end
  let k = k + 1
end
echo "dm_phase_margin_deg = $&pm_dm"
let fu_mhz = fu_dm/1e6
echo "dm_unity_mhz = $&fu_mhz"

* common-mode loop, CMFB frozen in refresh
alter vdrvp ac = 0
alter vdrvn ac = 0
alter vdrvc ac = 1
ac dec 40 1k 10g
let tc = -v(cmc)/v(cmo)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fc when tcdb=0 fall=1
meas ac phc find tcph at=fc
let cm_phase_margin_deg = 180 + phc
let cm_unity_mhz = fc/1e6
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_unity_mhz = $&cm_unity_mhz"
.endc
.end
