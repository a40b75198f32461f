v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l1 lab=iref}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=copy_gate}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l2 lab=copy_gate}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=pwr_dn}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l3 lab=pwr_dn}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdda}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l4 lab=vdda}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vssa}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l5 lab=vssa}
T {power-down} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=Mrun_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l6 lab=run}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=pwr_dn}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l9 lab=vdda}
T {hvt PMOS, low leakage} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=Mrun_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 2 0 {name=l10 lab=run}
C {devices/lab_pin.sym} 20 70 2 0 {name=l11 lab=vssa}
C {devices/lab_pin.sym} -20 40 0 0 {name=l12 lab=pwr_dn}
C {devices/lab_pin.sym} 20 40 2 0 {name=l13 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=Mswitch L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 2 0 {name=l14 lab=copy_gate}
C {devices/lab_pin.sym} 20 210 2 0 {name=l15 lab=mirror_d}
C {devices/lab_pin.sym} -20 180 0 0 {name=l16 lab=run}
C {devices/lab_pin.sym} 20 180 2 0 {name=l17 lab=vssa}
T {opens the mirror in power-down, L = 0.5 for low leakage} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 320 0 0 {name=Mpull_up L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 2 0 {name=l18 lab=copy_gate}
C {devices/lab_pin.sym} 20 290 2 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} -20 320 0 0 {name=l20 lab=run}
C {devices/lab_pin.sym} 20 320 2 0 {name=l21 lab=vdda}
T {copies off in power-down} 40 350 0 0 0.2 0.2 {}
T {The input side stays biased in power-down: the pin current flows to vssa through Mref either way,} -40 500 0 0 0.2 0.2 {}
T {so after release only the PMOS gate line has to move.} -40 520 0 0 0.2 0.2 {}
T {NMOS input, cascoded} 260 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=Rshift W=0.35 L=320.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 2 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 300 -70 2 0 {name=l23 lab=gate_n}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l24 lab=vssa}
T {about 300 mV of cascode headroom} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=Mcasc_ref L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 10 2 0 {name=l25 lab=gate_n}
C {devices/lab_pin.sym} 320 70 2 0 {name=l26 lab=ref_n}
C {devices/lab_pin.sym} 280 40 0 0 {name=l27 lab=iref}
C {devices/lab_pin.sym} 320 40 2 0 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=Mref L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 2 0 {name=l29 lab=ref_n}
C {devices/lab_pin.sym} 320 210 2 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 280 180 0 0 {name=l31 lab=gate_n}
C {devices/lab_pin.sym} 320 180 2 0 {name=l32 lab=vssa}
T {long unit in strong inversion for matching, its gate load costs no wake-up time} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=Mcasc_mirror L=0.5 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 2 0 {name=l33 lab=mirror_d}
C {devices/lab_pin.sym} 320 350 2 0 {name=l34 lab=mirror_n}
C {devices/lab_pin.sym} 280 320 0 0 {name=l35 lab=iref}
C {devices/lab_pin.sym} 320 320 2 0 {name=l36 lab=vssa}
T {mirror, one unit each} 560 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Mmirror0 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 2 0 {name=l37 lab=mirror_n}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l39 lab=gate_n}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l40 lab=vssa}
T {separate units, so their mismatch averages} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=Mmirror1 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 10 2 0 {name=l41 lab=mirror_n}
C {devices/lab_pin.sym} 620 70 2 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 580 40 0 0 {name=l43 lab=gate_n}
C {devices/lab_pin.sym} 620 40 2 0 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=Mmirror2 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 150 2 0 {name=l45 lab=mirror_n}
C {devices/lab_pin.sym} 620 210 2 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 580 180 0 0 {name=l47 lab=gate_n}
C {devices/lab_pin.sym} 620 180 2 0 {name=l48 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=Mmirror3 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 2 0 {name=l49 lab=mirror_n}
C {devices/lab_pin.sym} 620 350 2 0 {name=l50 lab=vssa}
C {devices/lab_pin.sym} 580 320 0 0 {name=l51 lab=gate_n}
C {devices/lab_pin.sym} 620 320 2 0 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=Mmirror4 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 2 0 {name=l53 lab=mirror_n}
C {devices/lab_pin.sym} 620 490 2 0 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 580 460 0 0 {name=l55 lab=gate_n}
C {devices/lab_pin.sym} 620 460 2 0 {name=l56 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mmirror5 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 2 0 {name=l57 lab=mirror_n}
C {devices/lab_pin.sym} 620 630 2 0 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 580 600 0 0 {name=l59 lab=gate_n}
C {devices/lab_pin.sym} 620 600 2 0 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 740 0 0 {name=Mmirror6 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 710 2 0 {name=l61 lab=mirror_n}
C {devices/lab_pin.sym} 620 770 2 0 {name=l62 lab=vssa}
C {devices/lab_pin.sym} 580 740 0 0 {name=l63 lab=gate_n}
C {devices/lab_pin.sym} 620 740 2 0 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=Mmirror7 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 850 2 0 {name=l65 lab=mirror_n}
C {devices/lab_pin.sym} 620 910 2 0 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 580 880 0 0 {name=l67 lab=gate_n}
C {devices/lab_pin.sym} 620 880 2 0 {name=l68 lab=vssa}
T {PMOS diode, one unit each} 860 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=Mdiode0 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 2 0 {name=l69 lab=copy_gate}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l71 lab=copy_gate}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l72 lab=vdda}
T {the column copy's unit, 8 of them slew the gate line across the array} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 40 0 0 {name=Mdiode1 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 2 0 {name=l73 lab=copy_gate}
C {devices/lab_pin.sym} 920 10 2 0 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 880 40 0 0 {name=l75 lab=copy_gate}
C {devices/lab_pin.sym} 920 40 2 0 {name=l76 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 180 0 0 {name=Mdiode2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 210 2 0 {name=l77 lab=copy_gate}
C {devices/lab_pin.sym} 920 150 2 0 {name=l78 lab=vdda}
C {devices/lab_pin.sym} 880 180 0 0 {name=l79 lab=copy_gate}
C {devices/lab_pin.sym} 920 180 2 0 {name=l80 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 320 0 0 {name=Mdiode3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 350 2 0 {name=l81 lab=copy_gate}
C {devices/lab_pin.sym} 920 290 2 0 {name=l82 lab=vdda}
C {devices/lab_pin.sym} 880 320 0 0 {name=l83 lab=copy_gate}
C {devices/lab_pin.sym} 920 320 2 0 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 460 0 0 {name=Mdiode4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 490 2 0 {name=l85 lab=copy_gate}
C {devices/lab_pin.sym} 920 430 2 0 {name=l86 lab=vdda}
C {devices/lab_pin.sym} 880 460 0 0 {name=l87 lab=copy_gate}
C {devices/lab_pin.sym} 920 460 2 0 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=Mdiode5 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 2 0 {name=l89 lab=copy_gate}
C {devices/lab_pin.sym} 920 570 2 0 {name=l90 lab=vdda}
C {devices/lab_pin.sym} 880 600 0 0 {name=l91 lab=copy_gate}
C {devices/lab_pin.sym} 920 600 2 0 {name=l92 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 740 0 0 {name=Mdiode6 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 770 2 0 {name=l93 lab=copy_gate}
C {devices/lab_pin.sym} 920 710 2 0 {name=l94 lab=vdda}
C {devices/lab_pin.sym} 880 740 0 0 {name=l95 lab=copy_gate}
C {devices/lab_pin.sym} 920 740 2 0 {name=l96 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 880 0 0 {name=Mdiode7 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 910 2 0 {name=l97 lab=copy_gate}
C {devices/lab_pin.sym} 920 850 2 0 {name=l98 lab=vdda}
C {devices/lab_pin.sym} 880 880 0 0 {name=l99 lab=copy_gate}
C {devices/lab_pin.sym} 920 880 2 0 {name=l100 lab=vdda}
T {Each column holds its own 1 uA copy on copy_gate (tyrlux_column_reference),} 860 1300 0 0 0.2 0.2 {}
T {so the column's iref input keeps a short wire.} 860 1320 0 0 0.2 0.2 {}
