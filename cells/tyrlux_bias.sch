v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=pwr_dn}
C {opin.sym} -250 -170 0 0 {name=p2 lab=ibias_ota}
C {opin.sym} -250 -140 0 0 {name=p3 lab=ibias_cmfb}
C {opin.sym} -250 -125 0 0 {name=p8 lab=ibias_hold}
C {opin.sym} -250 -110 0 0 {name=p4 lab=vref}
C {opin.sym} -250 -80 0 0 {name=p5 lab=vocm}
C {iopin.sym} -250 -50 0 0 {name=p6 lab=vdda}
C {iopin.sym} -250 -20 0 0 {name=p7 lab=vssa}
T {power-down input buffer} -60 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 30 0 0 {name=Mpd1_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 30 0 0 {name=l3 sig_type=std_logic lab=pwr_dn}
C {lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 80 30 0 1 {name=l5 sig_type=std_logic lab=vdda}
T {hvt, first gate} 20 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 30 0 0 {name=Mpd1_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 300 30 0 0 {name=l9 sig_type=std_logic lab=pwr_dn}
C {lab_pin.sym} 340 60 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 30 0 0 {name=Mpd2_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 30 0 0 {name=l14 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 600 60 0 1 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 600 30 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 840 30 0 0 {name=Mpd2_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 0 0 1 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 860 60 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 30 0 1 {name=l21 sig_type=std_logic lab=vssa}
T {beta multiplier, K = 4} -60 150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 250 0 0 {name=Mn1 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 220 0 1 {name=l24 sig_type=std_logic lab=vn}
C {lab_pin.sym} 40 250 0 0 {name=l25 sig_type=std_logic lab=vn}
C {lab_pin.sym} 80 280 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 250 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {unit, large for matching} 20 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 250 0 0 {name=Mn2a L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 220 0 1 {name=l30 sig_type=std_logic lab=vp}
C {lab_pin.sym} 300 250 0 0 {name=l31 sig_type=std_logic lab=vn}
C {lab_pin.sym} 340 280 0 1 {name=l32 sig_type=std_logic lab=src}
C {lab_pin.sym} 340 250 0 1 {name=l33 sig_type=std_logic lab=vssa}
T {four units on the resistor} 280 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 250 0 0 {name=Mn2b L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l36 sig_type=std_logic lab=vp}
C {lab_pin.sym} 560 250 0 0 {name=l37 sig_type=std_logic lab=vn}
C {lab_pin.sym} 600 280 0 1 {name=l38 sig_type=std_logic lab=src}
C {lab_pin.sym} 600 250 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 840 250 0 0 {name=Mn2c L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 220 0 1 {name=l41 sig_type=std_logic lab=vp}
C {lab_pin.sym} 820 250 0 0 {name=l42 sig_type=std_logic lab=vn}
C {lab_pin.sym} 860 280 0 1 {name=l43 sig_type=std_logic lab=src}
C {lab_pin.sym} 860 250 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=Mn2d L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l46 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1080 250 0 0 {name=l47 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1120 280 0 1 {name=l48 sig_type=std_logic lab=src}
C {lab_pin.sym} 1120 250 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_generic_nd.sym} 1360 250 0 0 {name=Rcore W=1 L=323 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1360 220 0 1 {name=l51 sig_type=std_logic lab=src}
C {lab_pin.sym} 1360 280 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1340 250 0 0 {name=l53 sig_type=std_logic lab=vssa}
T {1.25 uA a unit, n+ diffusion} 1320 292 0 0 0.2 0.2 {}
T {Its TC offsets most of the PTAT rise of the core current,
and its process spread is about half that of poly.} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 250 0 0 {name=Mp1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 220 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 250 0 0 {name=l57 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1640 280 0 1 {name=l58 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1640 250 0 1 {name=l59 sig_type=std_logic lab=vdda}
T {L = 4, mismatch sets the core current} 1580 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 250 0 0 {name=Mp2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 220 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 250 0 0 {name=l62 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1900 280 0 1 {name=l63 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1900 250 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {start-up, off once the core runs} -60 370 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 470 0 0 {name=Mst L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 440 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 470 0 0 {name=l68 sig_type=std_logic lab=st}
C {lab_pin.sym} 80 500 0 1 {name=l69 sig_type=std_logic lab=vn}
C {lab_pin.sym} 80 470 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {kicks vn, the core settles from above} 20 512 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 470 0 0 {name=Mok L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {1/1: a wider detector leaked ok high at sf_cold before the core ran} 360 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 440 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 470 0 0 {name=l74 sig_type=std_logic lab=vp}
C {lab_pin.sym} 340 500 0 1 {name=l75 sig_type=std_logic lab=ok}
C {lab_pin.sym} 340 470 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {core current sets ok} 280 512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 470 0 0 {name=Mok_hold1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 440 0 1 {name=l79 sig_type=std_logic lab=ok}
C {lab_pin.sym} 560 470 0 0 {name=l80 sig_type=std_logic lab=st}
C {lab_pin.sym} 600 500 0 1 {name=l81 sig_type=std_logic lab=hold_m}
C {lab_pin.sym} 600 470 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {weak, beats leakage only} 540 512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 470 0 0 {name=Mok_hold2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 440 0 1 {name=l85 sig_type=std_logic lab=hold_m}
C {lab_pin.sym} 820 470 0 0 {name=l86 sig_type=std_logic lab=st}
C {lab_pin.sym} 860 500 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 470 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 470 0 0 {name=Mok_rst L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 440 0 1 {name=l90 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1080 470 0 0 {name=l91 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 500 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 470 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 470 0 0 {name=Mst_p1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 440 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 470 0 0 {name=l96 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1380 500 0 1 {name=l97 sig_type=std_logic lab=st_m}
C {lab_pin.sym} 1380 470 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 470 0 0 {name=Mst_p2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1640 440 0 1 {name=l100 sig_type=std_logic lab=st_m}
C {lab_pin.sym} 1600 470 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1640 500 0 1 {name=l102 sig_type=std_logic lab=st}
C {lab_pin.sym} 1640 470 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1880 470 0 0 {name=Mst_n1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 440 0 1 {name=l105 sig_type=std_logic lab=st}
C {lab_pin.sym} 1860 470 0 0 {name=l106 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1900 500 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1900 470 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 60 630 0 0 {name=Mst_n2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 600 0 1 {name=l110 sig_type=std_logic lab=st}
C {lab_pin.sym} 40 630 0 0 {name=l111 sig_type=std_logic lab=pd}
C {lab_pin.sym} 80 660 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 630 0 1 {name=l113 sig_type=std_logic lab=vssa}
T {power-down clamps} -60 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 850 0 0 {name=Mclamp_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 820 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 850 0 0 {name=l117 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 80 880 0 1 {name=l118 sig_type=std_logic lab=vp}
C {lab_pin.sym} 80 850 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 320 850 0 0 {name=Mclamp_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 820 0 1 {name=l121 sig_type=std_logic lab=vn}
C {lab_pin.sym} 300 850 0 0 {name=l122 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 880 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 850 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 580 850 0 0 {name=Mclamp_ref L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 820 0 1 {name=l126 sig_type=std_logic lab=vref}
C {lab_pin.sym} 560 850 0 0 {name=l127 sig_type=std_logic lab=pd}
C {lab_pin.sym} 600 880 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 850 0 1 {name=l129 sig_type=std_logic lab=vssa}
T {defined power-down state} 540 892 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 850 0 0 {name=Mclamp_cm L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l132 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 820 850 0 0 {name=l133 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 880 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 850 0 1 {name=l135 sig_type=std_logic lab=vssa}
T {current outputs} -60 970 0 0 0.4 0.4 {}
T {The outputs sit about 0.8 V above Mn1's drain, which adds some 13 % at L = 1,
so their widths are trimmed below whole units.} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1070 0 0 {name=Mota L=1 W=72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1040 0 1 {name=l138 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 40 1070 0 0 {name=l139 sig_type=std_logic lab=vn}
C {lab_pin.sym} 80 1100 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 1070 0 1 {name=l141 sig_type=std_logic lab=vssa}
T {7.2 units, 10 uA at the OTA's drain voltage} 20 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1070 0 0 {name=Mcmfb L=1 W=36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1040 0 1 {name=l144 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 300 1070 0 0 {name=l145 sig_type=std_logic lab=vn}
C {lab_pin.sym} 340 1100 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 1070 0 1 {name=l147 sig_type=std_logic lab=vssa}
T {3.6 units, 5 uA at the CMFB's drain voltage} 280 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1070 0 0 {name=Mhold L=1 W=39.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1040 0 1 {name=l900 sig_type=std_logic lab=ibias_hold}
C {lab_pin.sym} 560 1070 0 0 {name=l901 sig_type=std_logic lab=vn}
C {lab_pin.sym} 600 1100 0 1 {name=l902 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 1070 0 1 {name=l903 sig_type=std_logic lab=vssa}
T {4 units, 5 uA for the common-mode hold} 540 1112 0 0 0.2 0.2 {}
T {vref: replica and follower} -60 1190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1290 0 0 {name=Mrep L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1260 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 1290 0 0 {name=l152 sig_type=std_logic lab=vp}
C {lab_pin.sym} 80 1320 0 1 {name=l153 sig_type=std_logic lab=vg}
C {lab_pin.sym} 80 1290 0 1 {name=l154 sig_type=std_logic lab=vdda}
T {1 unit, 1.25 uA} 20 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1290 0 0 {name=Rref W=0.35 L=660 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1260 0 1 {name=l157 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 1320 0 1 {name=l158 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 300 1290 0 0 {name=l159 sig_type=std_logic lab=vssa}
T {sets vref} 280 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1290 0 0 {name=Mrd L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1260 0 1 {name=l162 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 560 1290 0 0 {name=l163 sig_type=std_logic lab=vrd}
C {lab_pin.sym} 600 1320 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 1290 0 1 {name=l165 sig_type=std_logic lab=vssa}
T {follower density} 540 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1290 0 0 {name=Mfol L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1260 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1290 0 0 {name=l169 sig_type=std_logic lab=vg}
C {lab_pin.sym} 860 1320 0 1 {name=l170 sig_type=std_logic lab=vref}
C {lab_pin.sym} 860 1290 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1290 0 0 {name=Mfol_sink L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1260 0 1 {name=l173 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1080 1290 0 0 {name=l174 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1120 1320 0 1 {name=l175 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1290 0 1 {name=l176 sig_type=std_logic lab=vssa}
T {2 units, 2.5 uA} 1060 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1290 0 0 {name=Cref model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 1260 0 1 {name=l179 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1360 1320 0 1 {name=l180 sig_type=std_logic lab=vssa}
T {5 pF decoupling} 1320 1332 0 0 0.2 0.2 {}
T {vocm divider and buffer} -60 1410 0 0 0.4 0.4 {}
T {A bare divider let the CMFB's refresh charge and the az switch charge move vocm by up to 2.8 mV across a frame,
so a unit-gain buffer with 2.5 uA of tail drives vocm and the divider only sets the tap.} -60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 1510 0 0 {name=Mcm_top L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 80 1480 0 1 {name=l184 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 40 1510 0 0 {name=l185 sig_type=std_logic lab=pd}
C {lab_pin.sym} 80 1540 0 1 {name=l186 sig_type=std_logic lab=cm_t}
C {lab_pin.sym} 80 1510 0 1 {name=l187 sig_type=std_logic lab=vdda}
T {hvt, leaks least} 20 1552 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1510 0 0 {name=Rcm_top W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1480 0 1 {name=l190 sig_type=std_logic lab=cm_t}
C {lab_pin.sym} 320 1540 0 1 {name=l191 sig_type=std_logic lab=cm_tap}
C {lab_pin.sym} 300 1510 0 0 {name=l192 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 580 1510 0 0 {name=Rcm_bot W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 1480 0 1 {name=l194 sig_type=std_logic lab=cm_tap}
C {lab_pin.sym} 580 1540 0 1 {name=l195 sig_type=std_logic lab=cm_b}
C {lab_pin.sym} 560 1510 0 0 {name=l196 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 840 1510 0 0 {name=Mcm_bot L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1480 0 1 {name=l198 sig_type=std_logic lab=cm_b}
C {lab_pin.sym} 820 1510 0 0 {name=l199 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 860 1540 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 1510 0 1 {name=l201 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1510 0 0 {name=Ccm model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1480 0 1 {name=l203 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1100 1540 0 1 {name=l204 sig_type=std_logic lab=vssa}
T {1 pF decoupling} 1060 1552 0 0 0.2 0.2 {}
T {1.4 uA, only the buffer's gate hangs on the tap} 280 1552 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1690 0 0 {name=Mbuf_in1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1660 0 1 {name=l601 sig_type=std_logic lab=cm_ld}
C {lab_pin.sym} 40 1690 0 0 {name=l602 sig_type=std_logic lab=cm_tap}
C {lab_pin.sym} 80 1720 0 1 {name=l603 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 80 1690 0 1 {name=l604 sig_type=std_logic lab=vssa}
T {matched pair, L = 2 for offset} 20 1732 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1690 0 0 {name=Mbuf_in2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1660 0 1 {name=l605 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 300 1690 0 0 {name=l606 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 340 1720 0 1 {name=l607 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 340 1690 0 1 {name=l608 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 580 1690 0 0 {name=Mbuf_ld1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1660 0 1 {name=l609 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 1690 0 0 {name=l610 sig_type=std_logic lab=cm_ld}
C {lab_pin.sym} 600 1720 0 1 {name=l611 sig_type=std_logic lab=cm_ld}
C {lab_pin.sym} 600 1690 0 1 {name=l612 sig_type=std_logic lab=vdda}
T {regular Vt, lvt leaks in power-down} 540 1732 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1690 0 0 {name=Mbuf_ld2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1660 0 1 {name=l613 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1690 0 0 {name=l614 sig_type=std_logic lab=cm_ld}
C {lab_pin.sym} 860 1720 0 1 {name=l615 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 860 1690 0 1 {name=l616 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1690 0 0 {name=Mbuf_tail L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1660 0 1 {name=l617 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 1080 1690 0 0 {name=l618 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1120 1720 0 1 {name=l619 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1690 0 1 {name=l620 sig_type=std_logic lab=vssa}
T {2 units, 2.5 uA} 1060 1732 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1690 0 0 {name=Mclamp_tap L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1660 0 1 {name=l621 sig_type=std_logic lab=cm_tap}
C {lab_pin.sym} 1340 1690 0 0 {name=l622 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1380 1720 0 1 {name=l623 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 1690 0 1 {name=l624 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1620 1690 0 0 {name=Mclamp_ld L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1660 0 1 {name=l625 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 1690 0 0 {name=l626 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1640 1720 0 1 {name=l627 sig_type=std_logic lab=cm_ld}
C {lab_pin.sym} 1640 1690 0 1 {name=l628 sig_type=std_logic lab=vdda}
T {power-down state} 1580 1732 0 0 0.2 0.2 {}
