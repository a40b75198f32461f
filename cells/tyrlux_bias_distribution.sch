v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l1 lab=ibias}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vref_core}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l2 lab=vref_core}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=vg}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l3 lab=vg}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=bias0}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l4 lab=bias0}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=bias1}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l5 lab=bias1}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=bias2}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l6 lab=bias2}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=bias3}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l7 lab=bias3}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=bias4}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l8 lab=bias4}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=bias5}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l9 lab=bias5}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=bias6}
C {devices/lab_pin.sym} -400 -40 0 0 {name=l10 lab=bias6}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=bias7}
C {devices/lab_pin.sym} -400 0 0 0 {name=l11 lab=bias7}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=bias8}
C {devices/lab_pin.sym} -400 40 0 0 {name=l12 lab=bias8}
C {devices/opin.sym} -400 80 0 0 {name=p13 lab=bias9}
C {devices/lab_pin.sym} -400 80 0 0 {name=l13 lab=bias9}
C {devices/opin.sym} -400 120 0 0 {name=p14 lab=bias10}
C {devices/lab_pin.sym} -400 120 0 0 {name=l14 lab=bias10}
C {devices/opin.sym} -400 160 0 0 {name=p15 lab=bias11}
C {devices/lab_pin.sym} -400 160 0 0 {name=l15 lab=bias11}
C {devices/opin.sym} -400 200 0 0 {name=p16 lab=bias12}
C {devices/lab_pin.sym} -400 200 0 0 {name=l16 lab=bias12}
C {devices/opin.sym} -400 240 0 0 {name=p17 lab=bias13}
C {devices/lab_pin.sym} -400 240 0 0 {name=l17 lab=bias13}
C {devices/opin.sym} -400 280 0 0 {name=p18 lab=bias14}
C {devices/lab_pin.sym} -400 280 0 0 {name=l18 lab=bias14}
C {devices/opin.sym} -400 320 0 0 {name=p19 lab=bias15}
C {devices/lab_pin.sym} -400 320 0 0 {name=l19 lab=bias15}
C {devices/ipin.sym} -400 360 0 0 {name=p20 lab=pwr_dn}
C {devices/lab_pin.sym} -400 360 0 0 {name=l20 lab=pwr_dn}
C {devices/iopin.sym} -400 400 0 0 {name=p21 lab=vdda}
C {devices/lab_pin.sym} -400 400 0 0 {name=l21 lab=vdda}
C {devices/iopin.sym} -400 440 0 0 {name=p22 lab=vssa}
C {devices/lab_pin.sym} -400 440 0 0 {name=l22 lab=vssa}
T {power-down} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=Mrun_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l23 lab=run}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l24 lab=vdda}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l25 lab=pwr_dn}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l26 lab=vdda}
T {hvt PMOS, low leakage} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=Mrun_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 2 0 {name=l27 lab=run}
C {devices/lab_pin.sym} 20 70 2 0 {name=l28 lab=vssa}
C {devices/lab_pin.sym} -20 40 0 0 {name=l29 lab=pwr_dn}
C {devices/lab_pin.sym} 20 40 2 0 {name=l30 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 180 0 0 {name=Msleep_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 2 0 {name=l31 lab=sleep}
C {devices/lab_pin.sym} 20 150 2 0 {name=l32 lab=vdda}
C {devices/lab_pin.sym} -20 180 0 0 {name=l33 lab=run}
C {devices/lab_pin.sym} 20 180 2 0 {name=l34 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Msleep_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 2 0 {name=l35 lab=sleep}
C {devices/lab_pin.sym} 20 350 2 0 {name=l36 lab=vssa}
C {devices/lab_pin.sym} -20 320 0 0 {name=l37 lab=run}
C {devices/lab_pin.sym} 20 320 2 0 {name=l38 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=Mclamp_line L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 2 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 20 490 2 0 {name=l40 lab=vssa}
C {devices/lab_pin.sym} -20 460 0 0 {name=l41 lab=sleep}
C {devices/lab_pin.sym} 20 460 2 0 {name=l42 lab=vssa}
T {held low, not high, so the core's outputs see no drain voltage in power-down} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=Mheader L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 2 0 {name=l43 lab=vdda_copies}
C {devices/lab_pin.sym} 20 570 2 0 {name=l44 lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=sleep}
C {devices/lab_pin.sym} 20 600 2 0 {name=l46 lab=vdda}
T {The lvt copies leak 0.8 nA each at ff_hot with their gates at vdda, so their sources are cut in power-down.} 40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=Mclamp_vg L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 710 2 0 {name=l47 lab=vg}
C {devices/lab_pin.sym} 20 770 2 0 {name=l48 lab=vssa}
C {devices/lab_pin.sym} -20 740 0 0 {name=l49 lab=sleep}
C {devices/lab_pin.sym} 20 740 2 0 {name=l50 lab=vssa}
T {column followers off} 40 770 0 0 0.2 0.2 {}
T {PMOS diode and copies} 260 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=Mdiode L=4 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 2 0 {name=l51 lab=ibias}
C {devices/lab_pin.sym} 320 -130 2 0 {name=l52 lab=vdda_copies}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 320 -100 2 0 {name=l54 lab=vdda}
T {16 units take the core's 20 uA} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 40 0 0 {name=Mbias0 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 2 0 {name=l55 lab=bias0}
C {devices/lab_pin.sym} 320 10 2 0 {name=l56 lab=vdda_copies}
C {devices/lab_pin.sym} 280 40 0 0 {name=l57 lab=ibias}
C {devices/lab_pin.sym} 320 40 2 0 {name=l58 lab=vdda}
T {2 units, 2.5 uA} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 180 0 0 {name=Mbias1 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 210 2 0 {name=l59 lab=bias1}
C {devices/lab_pin.sym} 320 150 2 0 {name=l60 lab=vdda_copies}
C {devices/lab_pin.sym} 280 180 0 0 {name=l61 lab=ibias}
C {devices/lab_pin.sym} 320 180 2 0 {name=l62 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 320 0 0 {name=Mbias2 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 350 2 0 {name=l63 lab=bias2}
C {devices/lab_pin.sym} 320 290 2 0 {name=l64 lab=vdda_copies}
C {devices/lab_pin.sym} 280 320 0 0 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 320 320 2 0 {name=l66 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 460 0 0 {name=Mbias3 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 490 2 0 {name=l67 lab=bias3}
C {devices/lab_pin.sym} 320 430 2 0 {name=l68 lab=vdda_copies}
C {devices/lab_pin.sym} 280 460 0 0 {name=l69 lab=ibias}
C {devices/lab_pin.sym} 320 460 2 0 {name=l70 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=Mbias4 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 2 0 {name=l71 lab=bias4}
C {devices/lab_pin.sym} 320 570 2 0 {name=l72 lab=vdda_copies}
C {devices/lab_pin.sym} 280 600 0 0 {name=l73 lab=ibias}
C {devices/lab_pin.sym} 320 600 2 0 {name=l74 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 740 0 0 {name=Mbias5 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 770 2 0 {name=l75 lab=bias5}
C {devices/lab_pin.sym} 320 710 2 0 {name=l76 lab=vdda_copies}
C {devices/lab_pin.sym} 280 740 0 0 {name=l77 lab=ibias}
C {devices/lab_pin.sym} 320 740 2 0 {name=l78 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=Mbias6 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l79 lab=bias6}
C {devices/lab_pin.sym} 620 -130 2 0 {name=l80 lab=vdda_copies}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l81 lab=ibias}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l82 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 40 0 0 {name=Mbias7 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 2 0 {name=l83 lab=bias7}
C {devices/lab_pin.sym} 620 10 2 0 {name=l84 lab=vdda_copies}
C {devices/lab_pin.sym} 580 40 0 0 {name=l85 lab=ibias}
C {devices/lab_pin.sym} 620 40 2 0 {name=l86 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 180 0 0 {name=Mbias8 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 210 2 0 {name=l87 lab=bias8}
C {devices/lab_pin.sym} 620 150 2 0 {name=l88 lab=vdda_copies}
C {devices/lab_pin.sym} 580 180 0 0 {name=l89 lab=ibias}
C {devices/lab_pin.sym} 620 180 2 0 {name=l90 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 320 0 0 {name=Mbias9 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 350 2 0 {name=l91 lab=bias9}
C {devices/lab_pin.sym} 620 290 2 0 {name=l92 lab=vdda_copies}
C {devices/lab_pin.sym} 580 320 0 0 {name=l93 lab=ibias}
C {devices/lab_pin.sym} 620 320 2 0 {name=l94 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 460 0 0 {name=Mbias10 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 490 2 0 {name=l95 lab=bias10}
C {devices/lab_pin.sym} 620 430 2 0 {name=l96 lab=vdda_copies}
C {devices/lab_pin.sym} 580 460 0 0 {name=l97 lab=ibias}
C {devices/lab_pin.sym} 620 460 2 0 {name=l98 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=Mbias11 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 2 0 {name=l99 lab=bias11}
C {devices/lab_pin.sym} 620 570 2 0 {name=l100 lab=vdda_copies}
C {devices/lab_pin.sym} 580 600 0 0 {name=l101 lab=ibias}
C {devices/lab_pin.sym} 620 600 2 0 {name=l102 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 740 0 0 {name=Mbias12 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 2 0 {name=l103 lab=bias12}
C {devices/lab_pin.sym} 620 710 2 0 {name=l104 lab=vdda_copies}
C {devices/lab_pin.sym} 580 740 0 0 {name=l105 lab=ibias}
C {devices/lab_pin.sym} 620 740 2 0 {name=l106 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=Mbias13 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 2 0 {name=l107 lab=bias13}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l108 lab=vdda_copies}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l109 lab=ibias}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l110 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 40 0 0 {name=Mbias14 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 2 0 {name=l111 lab=bias14}
C {devices/lab_pin.sym} 920 10 2 0 {name=l112 lab=vdda_copies}
C {devices/lab_pin.sym} 880 40 0 0 {name=l113 lab=ibias}
C {devices/lab_pin.sym} 920 40 2 0 {name=l114 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 180 0 0 {name=Mbias15 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 210 2 0 {name=l115 lab=bias15}
C {devices/lab_pin.sym} 920 150 2 0 {name=l116 lab=vdda_copies}
C {devices/lab_pin.sym} 880 180 0 0 {name=l117 lab=ibias}
C {devices/lab_pin.sym} 920 180 2 0 {name=l118 lab=vdda}
T {follower gate line, vref_core plus one follower Vgs} 1160 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mshift_source L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l119 lab=vg}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l120 lab=vdda_copies}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l121 lab=ibias}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l122 lab=vdda}
T {2.5 uA} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 40 0 0 {name=Mshift L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 2 0 {name=l123 lab=vg}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l124 lab=vref_core}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l125 lab=vg}
C {devices/lab_pin.sym} 1220 40 2 0 {name=l126 lab=vssa}
T {the column follower's size and current, so each column's vref lands on vref_core} 1240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 180 0 0 {name=Mreturn_source L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 2 0 {name=l127 lab=return_n}
C {devices/lab_pin.sym} 1220 150 2 0 {name=l128 lab=vdda_copies}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l129 lab=ibias}
C {devices/lab_pin.sym} 1220 180 2 0 {name=l130 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=Mreturn_diode L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 2 0 {name=l131 lab=return_n}
C {devices/lab_pin.sym} 1220 350 2 0 {name=l132 lab=vssa}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l133 lab=return_n}
C {devices/lab_pin.sym} 1220 320 2 0 {name=l134 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=Mreturn L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l135 lab=vref_core}
C {devices/lab_pin.sym} 1220 490 2 0 {name=l136 lab=vssa}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l137 lab=return_n}
C {devices/lab_pin.sym} 1220 460 2 0 {name=l138 lab=vssa}
T {takes the shift current back out of vref_core, whose follower keeps its own 2.5 uA} 1240 490 0 0 0.2 0.2 {}
