v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l1 lab=ibias}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=copy_gate}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l2 lab=copy_gate}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vg}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l3 lab=vg}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=vocm_in}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l4 lab=vocm_in}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=pwr_dn}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l5 lab=pwr_dn}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=iref}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l6 lab=iref}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=ibias_ota}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l7 lab=ibias_ota}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=ibias_cmfb}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l8 lab=ibias_cmfb}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=ibias_hold}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l9 lab=ibias_hold}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=vref}
C {devices/lab_pin.sym} -400 -40 0 0 {name=l10 lab=vref}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=vocm}
C {devices/lab_pin.sym} -400 0 0 0 {name=l11 lab=vocm}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=vdda}
C {devices/lab_pin.sym} -400 40 0 0 {name=l12 lab=vdda}
C {devices/iopin.sym} -400 80 0 0 {name=p13 lab=vssa}
C {devices/lab_pin.sym} -400 80 0 0 {name=l13 lab=vssa}
T {power-down} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=Mpd1_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l14 lab=pd_b}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l16 lab=pwr_dn}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l17 lab=vdda}
T {hvt, first gate} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=Mpd1_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 2 0 {name=l18 lab=pd_b}
C {devices/lab_pin.sym} 20 70 2 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} -20 40 0 0 {name=l20 lab=pwr_dn}
C {devices/lab_pin.sym} 20 40 2 0 {name=l21 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 180 0 0 {name=Mpd2_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 2 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 20 150 2 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} -20 180 0 0 {name=l24 lab=pd_b}
C {devices/lab_pin.sym} 20 180 2 0 {name=l25 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mpd2_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 2 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 20 350 2 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} -20 320 0 0 {name=l28 lab=pd_b}
C {devices/lab_pin.sym} 20 320 2 0 {name=l29 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=Mclamp_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 2 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 20 490 2 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} -20 460 0 0 {name=l32 lab=pd}
C {devices/lab_pin.sym} 20 460 2 0 {name=l33 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mclamp_ref L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l34 lab=vref}
C {devices/lab_pin.sym} 20 630 2 0 {name=l35 lab=vssa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l36 lab=pd}
C {devices/lab_pin.sym} 20 600 2 0 {name=l37 lab=vssa}
T {defined power-down state} 40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=Mclamp_cm L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 710 2 0 {name=l38 lab=vocm}
C {devices/lab_pin.sym} 20 770 2 0 {name=l39 lab=vssa}
C {devices/lab_pin.sym} -20 740 0 0 {name=l40 lab=pd}
C {devices/lab_pin.sym} 20 740 2 0 {name=l41 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=Mclamp_ld L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 2 0 {name=l42 lab=cm_ld}
C {devices/lab_pin.sym} 20 850 2 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} -20 880 0 0 {name=l44 lab=pd_b}
C {devices/lab_pin.sym} 20 880 2 0 {name=l45 lab=vdda}
T {local diode and current outputs} 260 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=Mdiode L=1 W=10 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 2 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 320 -70 2 0 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l48 lab=ibias}
C {devices/lab_pin.sym} 320 -100 2 0 {name=l49 lab=vssa}
T {2 of the core's 10/1 diode, same density} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=Mota L=1 W=72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 10 2 0 {name=l50 lab=ibias_ota}
C {devices/lab_pin.sym} 320 70 2 0 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 280 40 0 0 {name=l52 lab=ibias}
C {devices/lab_pin.sym} 320 40 2 0 {name=l53 lab=vssa}
T {as in tyrlux_bias, 10 uA} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=Mcmfb L=1 W=36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 2 0 {name=l54 lab=ibias_cmfb}
C {devices/lab_pin.sym} 320 210 2 0 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 280 180 0 0 {name=l56 lab=ibias}
C {devices/lab_pin.sym} 320 180 2 0 {name=l57 lab=vssa}
T {5 uA} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=Mhold L=1 W=39.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 2 0 {name=l58 lab=ibias_hold}
C {devices/lab_pin.sym} 320 350 2 0 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 280 320 0 0 {name=l60 lab=ibias}
C {devices/lab_pin.sym} 320 320 2 0 {name=l61 lab=vssa}
T {5 uA} 340 350 0 0 0.2 0.2 {}
T {vref follower} 560 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=Mfol L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 2 0 {name=l62 lab=vdda}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l63 lab=vref}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l64 lab=vg}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l65 lab=vssa}
T {the core's follower size, lvt so that vg leaves the shift source headroom at ss_cold} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=Mfol_sink L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 10 2 0 {name=l66 lab=vref}
C {devices/lab_pin.sym} 620 70 2 0 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 580 40 0 0 {name=l68 lab=ibias}
C {devices/lab_pin.sym} 620 40 2 0 {name=l69 lab=vssa}
T {2.5 uA} 640 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 180 0 0 {name=Cref model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 150 2 0 {name=l70 lab=vref}
C {devices/lab_pin.sym} 600 210 2 0 {name=l71 lab=vssa}
T {5 pF decoupling} 640 210 0 0 0.2 0.2 {}
T {run-down copy} 860 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=Mcopy L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 2 0 {name=l72 lab=iref}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l74 lab=copy_gate}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l75 lab=vdda}
T {1 uA into the column's run-down cell, L = 4 for matching} 940 -70 0 0 0.2 0.2 {}
T {vocm buffer} 1160 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=Mbuf_in1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l76 lab=cm_ld}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l77 lab=cm_tail}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l78 lab=vocm_in}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l79 lab=vssa}
T {matched pair, L = 2 for offset} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=Mbuf_in2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 2 0 {name=l80 lab=vocm}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l81 lab=cm_tail}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l82 lab=vocm}
C {devices/lab_pin.sym} 1220 40 2 0 {name=l83 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 180 0 0 {name=Mbuf_ld1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 2 0 {name=l84 lab=cm_ld}
C {devices/lab_pin.sym} 1220 150 2 0 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l86 lab=cm_ld}
C {devices/lab_pin.sym} 1220 180 2 0 {name=l87 lab=vdda}
T {regular Vt, lvt leaks in power-down} 1240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=Mbuf_ld2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 2 0 {name=l88 lab=vocm}
C {devices/lab_pin.sym} 1220 290 2 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l90 lab=cm_ld}
C {devices/lab_pin.sym} 1220 320 2 0 {name=l91 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=Mbuf_tail L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l92 lab=cm_tail}
C {devices/lab_pin.sym} 1220 490 2 0 {name=l93 lab=vssa}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 1220 460 2 0 {name=l95 lab=vssa}
T {2.5 uA} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Ccm model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 2 0 {name=l96 lab=vocm}
C {devices/lab_pin.sym} 1200 630 2 0 {name=l97 lab=vssa}
T {1 pF decoupling} 1240 630 0 0 0.2 0.2 {}
