v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=out_p}
C {devices/ipin.sym} -700 -360 0 0 {name=p2 lab=out_n}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=vocm}
C {devices/iopin.sym} -700 -280 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -700 -240 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -700 -200 0 0 {name=p6 lab=clk}
C {devices/ipin.sym} -700 -160 0 0 {name=p7 lab=cmfb_en}
C {devices/ipin.sym} -700 -120 0 0 {name=p8 lab=pwr_dn}
C {devices/iopin.sym} -700 -80 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -700 -40 0 0 {name=p10 lab=vssa}
T {gating} -500 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -500 -350 0 0 {name=MI0p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -320 0 1 {name=l1 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -480 -380 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -520 -350 0 0 {name=l3 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -480 -350 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=MI0n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l5 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -480 -220 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -520 -250 0 0 {name=l7 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MI1p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l9 sig_type=std_logic lab=pdn_t}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l11 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MI1n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l13 sig_type=std_logic lab=pdn_t}
C {devices/lab_pin.sym} -480 30 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -520 0 0 0 {name=l15 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -480 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -350 0 0 {name=MG1p0 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l17 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -280 -380 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -320 -350 0 0 {name=l19 sig_type=std_logic lab=cmfb_en}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -180 -350 0 0 {name=MG1p1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -160 -320 0 1 {name=l21 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -160 -380 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -200 -350 0 0 {name=l23 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -160 -350 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MG1n0 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l25 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l26 sig_type=std_logic lab=G1_s0}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l27 sig_type=std_logic lab=cmfb_en}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -180 -250 0 0 {name=MG1n1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -280 0 1 {name=l29 sig_type=std_logic lab=G1_s0}
C {devices/lab_pin.sym} -160 -220 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -200 -250 0 0 {name=l31 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -160 -250 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MI2p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l35 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MI2n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 30 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 0 0 0 {name=l39 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -280 0 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 150 0 0 {name=MG2p0 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 180 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -280 120 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -320 150 0 0 {name=l43 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 150 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -180 150 0 0 {name=MG2p1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -160 180 0 1 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -160 120 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -200 150 0 0 {name=l47 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -160 150 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -60 150 0 0 {name=MG2p2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -40 180 0 1 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -40 120 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -80 150 0 0 {name=l51 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -40 150 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MG2n0 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 220 0 1 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -280 280 0 1 {name=l54 sig_type=std_logic lab=G2_s0}
C {devices/lab_pin.sym} -320 250 0 0 {name=l55 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 250 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -180 250 0 0 {name=MG2n1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 220 0 1 {name=l57 sig_type=std_logic lab=G2_s0}
C {devices/lab_pin.sym} -160 280 0 1 {name=l58 sig_type=std_logic lab=G2_s1}
C {devices/lab_pin.sym} -200 250 0 0 {name=l59 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -160 250 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -60 250 0 0 {name=MG2n2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 220 0 1 {name=l61 sig_type=std_logic lab=G2_s1}
C {devices/lab_pin.sym} -40 280 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -80 250 0 0 {name=l63 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} -40 250 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MI3p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 430 0 1 {name=l65 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -280 370 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -320 400 0 0 {name=l67 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -280 400 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MI3n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l69 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -280 530 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 500 0 0 {name=l71 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -280 500 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {non-overlapping phases} 100 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MG3p0 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l73 sig_type=std_logic lab=G3_s0}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l75 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 220 -350 0 0 {name=MG3p1 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l77 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 240 -380 0 1 {name=l78 sig_type=std_logic lab=G3_s0}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l79 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MG3n0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l81 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l83 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 220 -250 0 0 {name=MG3n1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l85 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l87 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MG4p0 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l89 sig_type=std_logic lab=G4_s0}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l91 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 220 -100 0 0 {name=MG4p1 L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l93 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l94 sig_type=std_logic lab=G4_s0}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l95 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MG4n0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l97 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 120 30 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 80 0 0 0 {name=l99 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l100 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MG4n1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l101 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 240 30 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 200 0 0 0 {name=l103 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 240 0 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MI4p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l105 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l106 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l107 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MI4n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l109 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l111 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MI5p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l113 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l114 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l115 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI5n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l117 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 420 30 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l119 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 420 0 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 550 -350 0 0 {name=MI6p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -320 0 1 {name=l121 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 570 -380 0 1 {name=l122 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 530 -350 0 0 {name=l123 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 570 -350 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 550 -250 0 0 {name=MI6n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -280 0 1 {name=l125 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 570 -220 0 1 {name=l126 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 530 -250 0 0 {name=l127 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 570 -250 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 550 -100 0 0 {name=MI7p L=0.5 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -70 0 1 {name=l129 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 570 -130 0 1 {name=l130 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l131 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=MI7n L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l133 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 570 30 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 530 0 0 0 {name=l135 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 570 0 0 1 {name=l136 sig_type=std_logic lab=vssa}
T {reference level} 800 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -350 0 0 {name=MR1 L=2 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 -320 0 1 {name=l137 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 870 -380 0 1 {name=l138 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 830 -350 0 0 {name=l139 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 870 -350 0 1 {name=l140 sig_type=std_logic lab=vdda}
T {same density as the OTA reference} 910 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -150 0 0 {name=MR2 L=2 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 -120 0 1 {name=l141 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 870 -180 0 1 {name=l142 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 830 -150 0 0 {name=l143 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 870 -150 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=MR3 L=1 W=2.72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 70 0 1 {name=l145 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 870 130 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 830 100 0 0 {name=l147 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 870 100 0 1 {name=l148 sig_type=std_logic lab=vssa}
T {OTA sink replica at 45 uA, width trimmed for its lower Vds} 910 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -350 0 0 {name=MU1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l149 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l150 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l151 sig_type=std_logic lab=pdn_b}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l153 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l155 sig_type=std_logic lab=pdn_t}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l156 sig_type=std_logic lab=vssa}
T {switched capacitors} 1400 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -350 0 0 {name=CCp model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -380 0 1 {name=l157 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l158 sig_type=std_logic lab=cmfb}
T {holds CM control in a frame} 1440 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -350 0 0 {name=CSp model=cap_mim_m3_1 W=5.97 L=5.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -380 0 1 {name=l159 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1550 -320 0 1 {name=l160 sig_type=std_logic lab=b_p}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -350 0 0 {name=MS1pn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -380 0 1 {name=l161 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l162 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1680 -350 0 0 {name=l163 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -350 0 0 {name=MS1pp L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -320 0 1 {name=l165 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1880 -380 0 1 {name=l166 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1840 -350 0 0 {name=l167 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 1880 -350 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -230 0 0 {name=MS2pn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=l169 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l170 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 1680 -230 0 0 {name=l171 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -230 0 0 {name=MS2pp L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l173 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1880 -260 0 1 {name=l174 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 1840 -230 0 0 {name=l175 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 1880 -230 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -350 0 0 {name=MS3pn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -380 0 1 {name=l177 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 2070 -320 0 1 {name=l178 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2030 -350 0 0 {name=l179 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2070 -350 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 -350 0 0 {name=MS3pp L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2230 -320 0 1 {name=l181 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 2230 -380 0 1 {name=l182 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2190 -350 0 0 {name=l183 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 2230 -350 0 1 {name=l184 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -230 0 0 {name=MS4pn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -260 0 1 {name=l185 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 2070 -200 0 1 {name=l186 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2030 -230 0 0 {name=l187 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2070 -230 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 -230 0 0 {name=MS4pp L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2230 -200 0 1 {name=l189 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 2230 -260 0 1 {name=l190 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2190 -230 0 0 {name=l191 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 2230 -230 0 1 {name=l192 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=CCn model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l193 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l194 sig_type=std_logic lab=cmfb}
T {holds CM control in a frame} 1440 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 150 0 0 {name=CSn model=cap_mim_m3_1 W=5.97 L=5.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 120 0 1 {name=l195 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1550 180 0 1 {name=l196 sig_type=std_logic lab=b_n}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MS1nn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l197 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l198 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l199 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 150 0 0 {name=MS1np L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 180 0 1 {name=l201 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1880 120 0 1 {name=l202 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l203 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 1880 150 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1700 270 0 0 {name=MS2nn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l205 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l206 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l207 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l208 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 270 0 0 {name=MS2np L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l209 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1880 240 0 1 {name=l210 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l211 sig_type=std_logic lab=p1x}
C {devices/lab_pin.sym} 1880 270 0 1 {name=l212 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2050 150 0 0 {name=MS3nn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 120 0 1 {name=l213 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 2070 180 0 1 {name=l214 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2030 150 0 0 {name=l215 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2070 150 0 1 {name=l216 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 150 0 0 {name=MS3np L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2230 180 0 1 {name=l217 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 2230 120 0 1 {name=l218 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2190 150 0 0 {name=l219 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 2230 150 0 1 {name=l220 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2050 270 0 0 {name=MS4nn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 240 0 1 {name=l221 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2070 300 0 1 {name=l222 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2030 270 0 0 {name=l223 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2070 270 0 1 {name=l224 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 270 0 0 {name=MS4np L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2230 300 0 1 {name=l225 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2230 240 0 1 {name=l226 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2190 270 0 0 {name=l227 sig_type=std_logic lab=p2x}
C {devices/lab_pin.sym} 2230 270 0 1 {name=l228 sig_type=std_logic lab=vdda}
