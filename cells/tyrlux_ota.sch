v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=cmfb}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=pwr_dn}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vssa}
T {power-down} -400 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 100 0 0 {name=MI1p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 130 0 1 {name=l1 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -280 70 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -320 100 0 0 {name=l3 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -280 100 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MI1n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 1 {name=l5 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -280 230 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 200 0 0 {name=l7 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -280 200 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -300 350 0 0 {name=MI2p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 380 0 1 {name=l9 sig_type=std_logic lab=pdn_t}
C {devices/lab_pin.sym} -280 320 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -320 350 0 0 {name=l11 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -280 350 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MI2n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 420 0 1 {name=l13 sig_type=std_logic lab=pdn_t}
C {devices/lab_pin.sym} -280 480 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 450 0 0 {name=l15 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -280 450 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 100 0 0 {name=MU1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -80 130 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -80 70 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -120 100 0 0 {name=l19 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -80 100 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 250 0 0 {name=MU2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -80 280 0 1 {name=l21 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -80 220 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -120 250 0 0 {name=l23 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -80 250 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 1 {name=l25 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -80 430 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -120 400 0 0 {name=l27 sig_type=std_logic lab=pdn_t}
C {devices/lab_pin.sym} -80 400 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {bias} 100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -300 0 0 {name=MPB L=2 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -270 0 1 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 170 -330 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 170 -300 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {10 uA reference, top density} 210 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -100 0 0 {name=MPM L=2 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -70 0 1 {name=l33 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 170 -130 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 170 -100 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MNCB L=2 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 70 0 1 {name=l37 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 170 130 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 130 100 0 0 {name=l39 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 170 100 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {weak diode, sets sink Vds} 210 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MNM L=2 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 1 {name=l41 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 170 330 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 130 300 0 0 {name=l43 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 170 300 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 500 0 0 {name=MPCB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 530 0 1 {name=l45 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 170 470 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 130 500 0 0 {name=l47 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 170 500 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {weak diode, sets top Vsd} 210 510 0 0 0.15 0.15 {}
T {input pair} 450 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MPT L=1.5 W=256 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {tail, wide for headroom, doubled for the loop bandwidth} 560 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -100 0 0 {name=M1 L=1 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l53 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l54 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l55 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l56 sig_type=std_logic lab=tail}
T {own well at tail, weak inversion for low gate CM} 510 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=M2 L=1 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l57 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l58 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l59 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l60 sig_type=std_logic lab=tail}
T {output branches} 950 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -300 0 0 {name=MTn L=2 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l61 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l63 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 970 -300 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {10 uA top} 1010 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -100 0 0 {name=MCn L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 -70 0 1 {name=l65 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 970 -130 0 1 {name=l66 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l67 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 970 -100 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 950 100 0 0 {name=MKn L=2 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 70 0 1 {name=l69 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 970 130 0 1 {name=l70 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 930 100 0 0 {name=l71 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 970 100 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 950 300 0 0 {name=MSn L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 270 0 1 {name=l73 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 970 330 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 930 300 0 0 {name=l75 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 970 300 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {CMFB sets the sink} 1010 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -300 0 0 {name=MTp L=2 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l77 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l79 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -100 0 0 {name=MCp L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l81 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l82 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l83 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=MKp L=2 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l85 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l86 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l87 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MSp L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l89 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l91 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l92 sig_type=std_logic lab=vssa}
