v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=sum_e}
C {devices/iopin.sym} -700 -360 0 0 {name=p2 lab=sum_l}
C {devices/opin.sym} -700 -320 0 0 {name=p3 lab=gate_p}
C {devices/opin.sym} -700 -280 0 0 {name=p4 lab=gate_n}
C {devices/iopin.sym} -700 -240 0 0 {name=p5 lab=out_p}
C {devices/iopin.sym} -700 -200 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -700 -160 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -700 -120 0 0 {name=p8 lab=vocm}
C {devices/ipin.sym} -700 -80 0 0 {name=p9 lab=az}
C {devices/ipin.sym} -700 -40 0 0 {name=p10 lab=pwr_dn}
C {devices/iopin.sym} -700 0 0 0 {name=p11 lab=vdda}
C {devices/iopin.sym} -700 40 0 0 {name=p12 lab=vssa}
T {az phases} -500 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -500 -350 0 0 {name=MG0p0 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -320 0 1 {name=l1 sig_type=std_logic lab=G0_s0}
C {devices/lab_pin.sym} -480 -380 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -520 -350 0 0 {name=l3 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -480 -350 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -380 -350 0 0 {name=MG0p1 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -360 -320 0 1 {name=l5 sig_type=std_logic lab=frame}
C {devices/lab_pin.sym} -360 -380 0 1 {name=l6 sig_type=std_logic lab=G0_s0}
C {devices/lab_pin.sym} -400 -350 0 0 {name=l7 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -360 -350 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=MG0n0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l9 sig_type=std_logic lab=frame}
C {devices/lab_pin.sym} -480 -220 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -520 -250 0 0 {name=l11 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -380 -250 0 0 {name=MG0n1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 -280 0 1 {name=l13 sig_type=std_logic lab=frame}
C {devices/lab_pin.sym} -360 -220 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -400 -250 0 0 {name=l15 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -360 -250 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MI1p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l17 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l19 sig_type=std_logic lab=frame}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MI1n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l21 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -480 30 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -520 0 0 0 {name=l23 sig_type=std_logic lab=frame}
C {devices/lab_pin.sym} -480 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -350 -100 0 0 {name=MI2p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 -70 0 1 {name=l25 sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} -330 -130 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -370 -100 0 0 {name=l27 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -330 -100 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -350 0 0 0 {name=MI2n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 -30 0 1 {name=l29 sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} -330 30 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -370 0 0 0 {name=l31 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -330 0 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MI3p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l33 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l35 sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MI3n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l37 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -180 30 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -220 0 0 0 {name=l39 sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} -180 0 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -50 -100 0 0 {name=MI4p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -30 -70 0 1 {name=l41 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -30 -130 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l43 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -30 -100 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -50 0 0 0 {name=MI4n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -30 -30 0 1 {name=l45 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -30 30 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -70 0 0 0 {name=l47 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -30 0 0 1 {name=l48 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MI5p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l49 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l51 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MI5n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l53 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 120 30 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 0 0 0 {name=l55 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 120 0 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=MI6p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l57 sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 270 -130 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l59 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MI6n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l61 sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 270 30 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 230 0 0 0 {name=l63 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 270 0 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=MG7p0 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 180 0 1 {name=l65 sig_type=std_logic lab=G7_s0}
C {devices/lab_pin.sym} -180 120 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -220 150 0 0 {name=l67 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -180 150 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -80 150 0 0 {name=MG7p1 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 180 0 1 {name=l69 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} -60 120 0 1 {name=l70 sig_type=std_logic lab=G7_s0}
C {devices/lab_pin.sym} -100 150 0 0 {name=l71 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -60 150 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=MG7n0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 1 {name=l73 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} -180 280 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -220 250 0 0 {name=l75 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -180 250 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -80 250 0 0 {name=MG7n1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 220 0 1 {name=l77 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} -60 280 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -100 250 0 0 {name=l79 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -60 250 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MI8p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 180 0 1 {name=l81 sig_type=std_logic lab=fr_n}
C {devices/lab_pin.sym} 120 120 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 150 0 0 {name=l83 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 120 150 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MI8n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l85 sig_type=std_logic lab=fr_n}
C {devices/lab_pin.sym} 120 280 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 250 0 0 {name=l87 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 120 250 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 150 0 0 {name=MI9p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 180 0 1 {name=l89 sig_type=std_logic lab=fr_t}
C {devices/lab_pin.sym} 270 120 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 230 150 0 0 {name=l91 sig_type=std_logic lab=fr_n}
C {devices/lab_pin.sym} 270 150 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MI9n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 1 {name=l93 sig_type=std_logic lab=fr_t}
C {devices/lab_pin.sym} 270 280 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 230 250 0 0 {name=l95 sig_type=std_logic lab=fr_n}
C {devices/lab_pin.sym} 270 250 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {The gate switches open first, then vref and vocm are released, and Cf joins the outputs last.} -500 420 0 0 0.2 0.2 {}
T {capacitors} 600 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -350 0 0 {name=CFE model=cap_mim_m3_1 W=24.35 L=24.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -380 0 1 {name=l97 sig_type=std_logic lab=cf_p}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l98 sig_type=std_logic lab=sum_e}
T {Cf 1.2 pF} 640 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CFL model=cap_mim_m3_1 W=24.35 L=24.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l99 sig_type=std_logic lab=cf_n}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l100 sig_type=std_logic lab=sum_l}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -350 0 0 {name=CZE model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l101 sig_type=std_logic lab=sum_e}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l102 sig_type=std_logic lab=gate_n}
T {auto-zero 3 pF, kT/C} 840 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=CZL model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l103 sig_type=std_logic lab=sum_l}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l104 sig_type=std_logic lab=gate_p}
T {az switches} 1100 -450 0 0 0.3 0.3 {}
T {gate switch PMOS 1/0.35, small: its charge mismatch set the residual difference} 1100 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=MSGPn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l105 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l106 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l107 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -350 0 0 {name=MSGPp L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -320 0 1 {name=l109 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1280 -380 0 1 {name=l110 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1240 -350 0 0 {name=l111 sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 1280 -350 0 1 {name=l112 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -230 0 0 {name=MSGNn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l113 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l114 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l115 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -230 0 0 {name=MSGNp L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l117 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l118 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1240 -230 0 0 {name=l119 sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -110 0 0 {name=MSREn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l121 sig_type=std_logic lab=sum_e}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l122 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1080 -110 0 0 {name=l123 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -110 0 0 {name=MSREp L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=l125 sig_type=std_logic lab=sum_e}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l126 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=l127 sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 1280 -110 0 1 {name=l128 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 10 0 0 {name=MSRLn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l129 sig_type=std_logic lab=sum_l}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l130 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l131 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 10 0 0 {name=MSRLp L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l133 sig_type=std_logic lab=sum_l}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l134 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1240 10 0 0 {name=l135 sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 1280 10 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 130 0 0 {name=MSVPn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l137 sig_type=std_logic lab=cf_p}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l138 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l139 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 130 0 0 {name=MSVPp L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l141 sig_type=std_logic lab=cf_p}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l142 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1240 130 0 0 {name=l143 sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MSVNn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l145 sig_type=std_logic lab=cf_n}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l146 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l147 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 250 0 0 {name=MSVNp L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 280 0 1 {name=l149 sig_type=std_logic lab=cf_n}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l150 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l151 sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l152 sig_type=std_logic lab=vdda}
T {frame switches} 1500 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MSOPn L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l153 sig_type=std_logic lab=cf_p}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l154 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l155 sig_type=std_logic lab=fr_t}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -350 0 0 {name=MSOPp L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -320 0 1 {name=l157 sig_type=std_logic lab=cf_p}
C {devices/lab_pin.sym} 1680 -380 0 1 {name=l158 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1640 -350 0 0 {name=l159 sig_type=std_logic lab=fr_n}
C {devices/lab_pin.sym} 1680 -350 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -230 0 0 {name=MSONn L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l161 sig_type=std_logic lab=cf_n}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l162 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1480 -230 0 0 {name=l163 sig_type=std_logic lab=fr_t}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -230 0 0 {name=MSONp L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l165 sig_type=std_logic lab=cf_n}
C {devices/lab_pin.sym} 1680 -260 0 1 {name=l166 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1640 -230 0 0 {name=l167 sig_type=std_logic lab=fr_n}
C {devices/lab_pin.sym} 1680 -230 0 1 {name=l168 sig_type=std_logic lab=vdda}
