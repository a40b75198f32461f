* tyrlux_ota DC differential gain over -0.1 to 0.7 V of differential output

* supplies, and the bias cell for the OTA current and vocm (its CMFB and hold outputs idle on vdda)
vdda vdda 0 {vdd}
vssa vssa 0 0
xbias pwr_dn ibias_sink vdda vdda vref vocm vdda vssa tyrlux_bias
vm_bias ibias ibias_sink 0
.nodeset v(xbias.vn)=0.55 v(xbias.vp)={vdd-0.8} v(xbias.ok)={vdd} v(xbias.st)=0

* bench common-mode loop, standing in for the CMFB
bcm cmfb 0 v = {0.75} + 30*((v(out_p)+v(out_n))/2 - v(vocm))

xota in_p in_n out_p out_n cmfb ibias pwr_dn vdda vssa tyrlux_ota
vpd pwr_dn 0 0

* comparator input pair stand-in
xcp vssa out_p vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
xcn vssa out_n vssa vssa sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1

* DC loop through large inductors sets the output; large capacitors carry the AC drive
vsetp setp out_n dc 0
vsetn setn out_p dc 0
lfp setp in_p 1e9
lfn setn in_n 1e9
cdp in_p drvp 1
cdn in_n drvn 1
vdrvp drvp 0 dc 0 ac 0.5
vdrvn drvn 0 dc 0 ac 0.5 180

.control
set num_threads=1

let worst = 1e9
let worst_out = 0
let worst_cm = 0
let cmlist = vector(3)
let cmlist[0] = -0.16
let cmlist[1] = 0
let cmlist[2] = 0.02
let k = 0
while k < 3
  let shift = cmlist[k]
  let vout = -0.1
  while vout < 0.7001
    let sp = vout/2 + shift
    let sn = -vout/2 + shift
    alter vsetp dc = $&sp
    alter vsetn dc = $&sn
    ac lin 1 1 1
    let g = abs(v(out_p) - v(out_n))
    let gdb = 20*log10(g)
    if gdb < worst
      let worst = gdb
      let worst_out = vout
      let worst_cm = shift
    end
    let vout = vout + 0.05
  end
  let k = k + 1
end
echo "gain_db = $&worst"
echo "worst_out_v = $&worst_out"
echo "worst_gate_cm_shift_v = $&worst_cm"

* bias from the cell at this corner, and the input offset with the loop closed at zero
alter vsetp dc = 0
alter vsetn dc = 0
op
let offset_mv = (v(in_p) - v(in_n))*1e3
echo "offset_mv = $&offset_mv"
let ibias_ua = i(vm_bias)*1e6
let vocm_v = v(vocm)
echo "ibias_ua = $&ibias_ua"
echo "vocm_v = $&vocm_v"
.endc
.end
