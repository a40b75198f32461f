v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l1 lab=iref}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=sum_e}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l2 lab=sum_e}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=sum_l}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l3 lab=sum_l}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vref}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l4 lab=vref}
C {devices/ipin.sym} -380 -240 0 0 {name=p5 lab=rd_en}
C {devices/lab_pin.sym} -380 -240 0 0 {name=l5 lab=rd_en}
C {devices/ipin.sym} -380 -200 0 0 {name=p6 lab=rd_diff}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l6 lab=rd_diff}
C {devices/ipin.sym} -380 -160 0 0 {name=p7 lab=pwr_dn}
C {devices/lab_pin.sym} -380 -160 0 0 {name=l7 lab=pwr_dn}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vdda}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l8 lab=vdda}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vssa}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l9 lab=vssa}
T {input gates, gated by pwr_dn} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_M1_D lab=run}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_M1_G lab=pwr_dn}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l_M1_S lab=vdda}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l_M1_B lab=vdda}
T {hvt PMOS in every gate, low leakage} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 2 0 {name=l_M2_D lab=run}
C {devices/lab_pin.sym} -20 40 0 0 {name=l_M2_G lab=pwr_dn}
C {devices/lab_pin.sym} 20 70 2 0 {name=l_M2_S lab=vssa}
C {devices/lab_pin.sym} 20 40 2 0 {name=l_M2_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 180 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 2 0 {name=l_M3_D lab=en_n}
C {devices/lab_pin.sym} -20 180 0 0 {name=l_M3_G lab=rd_en}
C {devices/lab_pin.sym} 20 150 2 0 {name=l_M3_S lab=vdda}
C {devices/lab_pin.sym} 20 180 2 0 {name=l_M3_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 320 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 2 0 {name=l_M4_D lab=en_n}
C {devices/lab_pin.sym} -20 320 0 0 {name=l_M4_G lab=run}
C {devices/lab_pin.sym} 20 290 2 0 {name=l_M4_S lab=vdda}
C {devices/lab_pin.sym} 20 320 2 0 {name=l_M4_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 2 0 {name=l_M5_D lab=en_n}
C {devices/lab_pin.sym} -20 460 0 0 {name=l_M5_G lab=rd_en}
C {devices/lab_pin.sym} 20 490 2 0 {name=l_M5_S lab=en_n_s0}
C {devices/lab_pin.sym} 20 460 2 0 {name=l_M5_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l_M6_D lab=en_n_s0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M6_G lab=run}
C {devices/lab_pin.sym} 20 630 2 0 {name=l_M6_S lab=vssa}
C {devices/lab_pin.sym} 20 600 2 0 {name=l_M6_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 740 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l_M7_D lab=diff_n}
C {devices/lab_pin.sym} -20 740 0 0 {name=l_M7_G lab=rd_diff}
C {devices/lab_pin.sym} 20 710 2 0 {name=l_M7_S lab=vdda}
C {devices/lab_pin.sym} 20 740 2 0 {name=l_M7_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 880 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 910 2 0 {name=l_M8_D lab=diff_n}
C {devices/lab_pin.sym} -20 880 0 0 {name=l_M8_G lab=run}
C {devices/lab_pin.sym} 20 850 2 0 {name=l_M8_S lab=vdda}
C {devices/lab_pin.sym} 20 880 2 0 {name=l_M8_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -130 2 0 {name=l_M9_D lab=diff_n}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l_M9_G lab=rd_diff}
C {devices/lab_pin.sym} 280 -70 2 0 {name=l_M9_S lab=diff_n_s0}
C {devices/lab_pin.sym} 280 -100 2 0 {name=l_M9_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 2 0 {name=l_M10_D lab=diff_n_s0}
C {devices/lab_pin.sym} 240 40 0 0 {name=l_M10_G lab=run}
C {devices/lab_pin.sym} 280 70 2 0 {name=l_M10_S lab=vssa}
C {devices/lab_pin.sym} 280 40 2 0 {name=l_M10_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 180 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 210 2 0 {name=l_M11_D lab=sleep}
C {devices/lab_pin.sym} 240 180 0 0 {name=l_M11_G lab=run}
C {devices/lab_pin.sym} 280 150 2 0 {name=l_M11_S lab=vdda}
C {devices/lab_pin.sym} 280 180 2 0 {name=l_M11_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 2 0 {name=l_M12_D lab=sleep}
C {devices/lab_pin.sym} 240 320 0 0 {name=l_M12_G lab=run}
C {devices/lab_pin.sym} 280 350 2 0 {name=l_M12_S lab=vssa}
C {devices/lab_pin.sym} 280 320 2 0 {name=l_M12_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 460 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 490 2 0 {name=l_M13_D lab=diff_q}
C {devices/lab_pin.sym} 240 460 0 0 {name=l_M13_G lab=diff_n}
C {devices/lab_pin.sym} 280 430 2 0 {name=l_M13_S lab=vdda}
C {devices/lab_pin.sym} 280 460 2 0 {name=l_M13_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 2 0 {name=l_M14_D lab=diff_q}
C {devices/lab_pin.sym} 240 600 0 0 {name=l_M14_G lab=diff_n}
C {devices/lab_pin.sym} 280 630 2 0 {name=l_M14_S lab=vssa}
C {devices/lab_pin.sym} 280 600 2 0 {name=l_M14_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 740 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 770 2 0 {name=l_M15_D lab=on_a}
C {devices/lab_pin.sym} 240 740 0 0 {name=l_M15_G lab=en_n}
C {devices/lab_pin.sym} 280 710 2 0 {name=l_M15_S lab=vdda}
C {devices/lab_pin.sym} 280 740 2 0 {name=l_M15_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 850 2 0 {name=l_M16_D lab=on_a}
C {devices/lab_pin.sym} 240 880 0 0 {name=l_M16_G lab=en_n}
C {devices/lab_pin.sym} 280 910 2 0 {name=l_M16_S lab=vssa}
C {devices/lab_pin.sym} 280 880 2 0 {name=l_M16_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -100 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -70 2 0 {name=l_M17_D lab=off_a}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l_M17_G lab=on_a}
C {devices/lab_pin.sym} 540 -130 2 0 {name=l_M17_S lab=vdda}
C {devices/lab_pin.sym} 540 -100 2 0 {name=l_M17_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 40 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 10 2 0 {name=l_M18_D lab=off_a}
C {devices/lab_pin.sym} 500 40 0 0 {name=l_M18_G lab=on_a}
C {devices/lab_pin.sym} 540 70 2 0 {name=l_M18_S lab=vssa}
C {devices/lab_pin.sym} 540 40 2 0 {name=l_M18_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 180 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 210 2 0 {name=l_M19_D lab=on_b_s0}
C {devices/lab_pin.sym} 500 180 0 0 {name=l_M19_G lab=en_n}
C {devices/lab_pin.sym} 540 150 2 0 {name=l_M19_S lab=vdda}
C {devices/lab_pin.sym} 540 180 2 0 {name=l_M19_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 320 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 350 2 0 {name=l_M20_D lab=on_b}
C {devices/lab_pin.sym} 500 320 0 0 {name=l_M20_G lab=diff_q}
C {devices/lab_pin.sym} 540 290 2 0 {name=l_M20_S lab=on_b_s0}
C {devices/lab_pin.sym} 540 320 2 0 {name=l_M20_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 430 2 0 {name=l_M21_D lab=on_b}
C {devices/lab_pin.sym} 500 460 0 0 {name=l_M21_G lab=en_n}
C {devices/lab_pin.sym} 540 490 2 0 {name=l_M21_S lab=vssa}
C {devices/lab_pin.sym} 540 460 2 0 {name=l_M21_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 2 0 {name=l_M22_D lab=on_b}
C {devices/lab_pin.sym} 500 600 0 0 {name=l_M22_G lab=diff_q}
C {devices/lab_pin.sym} 540 630 2 0 {name=l_M22_S lab=vssa}
C {devices/lab_pin.sym} 540 600 2 0 {name=l_M22_B lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 740 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 770 2 0 {name=l_M23_D lab=off_b}
C {devices/lab_pin.sym} 500 740 0 0 {name=l_M23_G lab=on_b}
C {devices/lab_pin.sym} 540 710 2 0 {name=l_M23_S lab=vdda}
C {devices/lab_pin.sym} 540 740 2 0 {name=l_M23_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 850 2 0 {name=l_M24_D lab=off_b}
C {devices/lab_pin.sym} 500 880 0 0 {name=l_M24_G lab=on_b}
C {devices/lab_pin.sym} 540 910 2 0 {name=l_M24_S lab=vssa}
C {devices/lab_pin.sym} 540 880 2 0 {name=l_M24_B lab=vssa}
T {NMOS reference, 1 uA} 740 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 780 -100 0 0 {name=R1 W=0.35 L=160.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -130 2 0 {name=l_R1_P lab=iref}
C {devices/lab_pin.sym} 780 -70 2 0 {name=l_R1_M lab=vbn}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l_R1_B lab=vssa}
T {sets cascode headroom, about 0.15 V} 820 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=M25 L=2.0 W=25.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 10 2 0 {name=l_M25_D lab=vbn}
C {devices/lab_pin.sym} 760 40 0 0 {name=l_M25_G lab=iref}
C {devices/lab_pin.sym} 800 70 2 0 {name=l_M25_S lab=nref}
C {devices/lab_pin.sym} 800 40 2 0 {name=l_M25_B lab=vssa}
T {one cascode for the 25 units} 820 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 180 0 0 {name=M26 L=20.0 W=1.0 nf=1 mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 150 2 0 {name=l_M26_D lab=nref}
C {devices/lab_pin.sym} 760 180 0 0 {name=l_M26_G lab=vbn}
C {devices/lab_pin.sym} 800 210 2 0 {name=l_M26_S lab=vssa}
C {devices/lab_pin.sym} 800 180 2 0 {name=l_M26_B lab=vssa}
T {25 copies of the unit, so the corner bins match} 820 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 2 0 {name=l_M27_D lab=iref}
C {devices/lab_pin.sym} 760 320 0 0 {name=l_M27_G lab=sleep}
C {devices/lab_pin.sym} 800 350 2 0 {name=l_M27_S lab=vssa}
C {devices/lab_pin.sym} 800 320 2 0 {name=l_M27_B lab=vssa}
T {iref shunt in power-down} 820 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 460 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 430 2 0 {name=l_M28_D lab=vbn}
C {devices/lab_pin.sym} 760 460 0 0 {name=l_M28_G lab=sleep}
C {devices/lab_pin.sym} 800 490 2 0 {name=l_M28_S lab=vssa}
C {devices/lab_pin.sym} 800 460 2 0 {name=l_M28_B lab=vssa}
T {PMOS reference, 1 uA copy} 1000 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=M29 L=2.0 W=25.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 2 0 {name=l_M29_D lab=vbpc}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l_M29_G lab=iref}
C {devices/lab_pin.sym} 1060 -70 2 0 {name=l_M29_S lab=ncopy}
C {devices/lab_pin.sym} 1060 -100 2 0 {name=l_M29_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=M30 L=20.0 W=1.0 nf=1 mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 10 2 0 {name=l_M30_D lab=ncopy}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l_M30_G lab=vbn}
C {devices/lab_pin.sym} 1060 70 2 0 {name=l_M30_S lab=vssa}
C {devices/lab_pin.sym} 1060 40 2 0 {name=l_M30_B lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1040 180 0 0 {name=R2 W=0.35 L=160.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 150 2 0 {name=l_R2_P lab=vbp}
C {devices/lab_pin.sym} 1040 210 2 0 {name=l_R2_M lab=vbpc}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l_R2_B lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=M31 L=2.0 W=25.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 2 0 {name=l_M31_D lab=vbp}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l_M31_G lab=vbpc}
C {devices/lab_pin.sym} 1060 290 2 0 {name=l_M31_S lab=pref}
C {devices/lab_pin.sym} 1060 320 2 0 {name=l_M31_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1040 460 0 0 {name=M32 L=20.0 W=1.0 nf=1 mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 2 0 {name=l_M32_D lab=pref}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l_M32_G lab=vbp}
C {devices/lab_pin.sym} 1060 430 2 0 {name=l_M32_S lab=vdda}
C {devices/lab_pin.sym} 1060 460 2 0 {name=l_M32_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 600 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 2 0 {name=l_M33_D lab=vbp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l_M33_G lab=run}
C {devices/lab_pin.sym} 1060 570 2 0 {name=l_M33_S lab=vdda}
C {devices/lab_pin.sym} 1060 600 2 0 {name=l_M33_B lab=vdda}
T {pull-ups for power-down} 1080 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 740 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 2 0 {name=l_M34_D lab=vbpc}
C {devices/lab_pin.sym} 1020 740 0 0 {name=l_M34_G lab=run}
C {devices/lab_pin.sym} 1060 710 2 0 {name=l_M34_S lab=vdda}
C {devices/lab_pin.sym} 1060 740 2 0 {name=l_M34_B lab=vdda}
T {unit 1} 1260 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M35 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -70 2 0 {name=l_M35_D lab=ps1}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l_M35_G lab=vbp}
C {devices/lab_pin.sym} 1320 -130 2 0 {name=l_M35_S lab=vdda}
C {devices/lab_pin.sym} 1320 -100 2 0 {name=l_M35_B lab=vdda}
T {matched unit} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 40 0 0 {name=M36 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 2 0 {name=l_M36_D lab=po1}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l_M36_G lab=vbpc}
C {devices/lab_pin.sym} 1320 10 2 0 {name=l_M36_S lab=ps1}
C {devices/lab_pin.sym} 1320 40 2 0 {name=l_M36_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 180 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 150 2 0 {name=l_M37_D lab=po1}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l_M37_G lab=on_a}
C {devices/lab_pin.sym} 1320 210 2 0 {name=l_M37_S lab=sum_e}
C {devices/lab_pin.sym} 1320 180 2 0 {name=l_M37_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 320 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 2 0 {name=l_M38_D lab=po1}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l_M38_G lab=off_a}
C {devices/lab_pin.sym} 1320 350 2 0 {name=l_M38_S lab=vref}
C {devices/lab_pin.sym} 1320 320 2 0 {name=l_M38_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 460 0 0 {name=M39 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 2 0 {name=l_M39_D lab=ns1}
C {devices/lab_pin.sym} 1280 460 0 0 {name=l_M39_G lab=vbn}
C {devices/lab_pin.sym} 1320 490 2 0 {name=l_M39_S lab=vssa}
C {devices/lab_pin.sym} 1320 460 2 0 {name=l_M39_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M40 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 2 0 {name=l_M40_D lab=no1}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l_M40_G lab=iref}
C {devices/lab_pin.sym} 1320 630 2 0 {name=l_M40_S lab=ns1}
C {devices/lab_pin.sym} 1320 600 2 0 {name=l_M40_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 740 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 710 2 0 {name=l_M41_D lab=sum_l}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l_M41_G lab=on_a}
C {devices/lab_pin.sym} 1320 770 2 0 {name=l_M41_S lab=no1}
C {devices/lab_pin.sym} 1320 740 2 0 {name=l_M41_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 880 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 850 2 0 {name=l_M42_D lab=vref}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l_M42_G lab=off_a}
C {devices/lab_pin.sym} 1320 910 2 0 {name=l_M42_S lab=no1}
C {devices/lab_pin.sym} 1320 880 2 0 {name=l_M42_B lab=vssa}
T {unit 2} 1520 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=M43 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -70 2 0 {name=l_M43_D lab=ps2}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l_M43_G lab=vbp}
C {devices/lab_pin.sym} 1580 -130 2 0 {name=l_M43_S lab=vdda}
C {devices/lab_pin.sym} 1580 -100 2 0 {name=l_M43_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 40 0 0 {name=M44 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 70 2 0 {name=l_M44_D lab=po2}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l_M44_G lab=vbpc}
C {devices/lab_pin.sym} 1580 10 2 0 {name=l_M44_S lab=ps2}
C {devices/lab_pin.sym} 1580 40 2 0 {name=l_M44_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 180 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 2 0 {name=l_M45_D lab=po2}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l_M45_G lab=on_a}
C {devices/lab_pin.sym} 1580 210 2 0 {name=l_M45_S lab=sum_e}
C {devices/lab_pin.sym} 1580 180 2 0 {name=l_M45_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 320 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 2 0 {name=l_M46_D lab=po2}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l_M46_G lab=off_a}
C {devices/lab_pin.sym} 1580 350 2 0 {name=l_M46_S lab=vref}
C {devices/lab_pin.sym} 1580 320 2 0 {name=l_M46_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1560 460 0 0 {name=M47 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 2 0 {name=l_M47_D lab=ns2}
C {devices/lab_pin.sym} 1540 460 0 0 {name=l_M47_G lab=vbn}
C {devices/lab_pin.sym} 1580 490 2 0 {name=l_M47_S lab=vssa}
C {devices/lab_pin.sym} 1580 460 2 0 {name=l_M47_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M48 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 2 0 {name=l_M48_D lab=no2}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l_M48_G lab=iref}
C {devices/lab_pin.sym} 1580 630 2 0 {name=l_M48_S lab=ns2}
C {devices/lab_pin.sym} 1580 600 2 0 {name=l_M48_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 740 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 710 2 0 {name=l_M49_D lab=sum_l}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l_M49_G lab=on_a}
C {devices/lab_pin.sym} 1580 770 2 0 {name=l_M49_S lab=no2}
C {devices/lab_pin.sym} 1580 740 2 0 {name=l_M49_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 880 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 850 2 0 {name=l_M50_D lab=vref}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l_M50_G lab=off_a}
C {devices/lab_pin.sym} 1580 910 2 0 {name=l_M50_S lab=no2}
C {devices/lab_pin.sym} 1580 880 2 0 {name=l_M50_B lab=vssa}
T {unit 3} 1780 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -100 0 0 {name=M51 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -70 2 0 {name=l_M51_D lab=ps3}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l_M51_G lab=vbp}
C {devices/lab_pin.sym} 1840 -130 2 0 {name=l_M51_S lab=vdda}
C {devices/lab_pin.sym} 1840 -100 2 0 {name=l_M51_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1820 40 0 0 {name=M52 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 70 2 0 {name=l_M52_D lab=po3}
C {devices/lab_pin.sym} 1800 40 0 0 {name=l_M52_G lab=vbpc}
C {devices/lab_pin.sym} 1840 10 2 0 {name=l_M52_S lab=ps3}
C {devices/lab_pin.sym} 1840 40 2 0 {name=l_M52_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 180 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 150 2 0 {name=l_M53_D lab=po3}
C {devices/lab_pin.sym} 1800 180 0 0 {name=l_M53_G lab=on_a}
C {devices/lab_pin.sym} 1840 210 2 0 {name=l_M53_S lab=sum_e}
C {devices/lab_pin.sym} 1840 180 2 0 {name=l_M53_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 320 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 290 2 0 {name=l_M54_D lab=po3}
C {devices/lab_pin.sym} 1800 320 0 0 {name=l_M54_G lab=off_a}
C {devices/lab_pin.sym} 1840 350 2 0 {name=l_M54_S lab=vref}
C {devices/lab_pin.sym} 1840 320 2 0 {name=l_M54_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1820 460 0 0 {name=M55 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 430 2 0 {name=l_M55_D lab=ns3}
C {devices/lab_pin.sym} 1800 460 0 0 {name=l_M55_G lab=vbn}
C {devices/lab_pin.sym} 1840 490 2 0 {name=l_M55_S lab=vssa}
C {devices/lab_pin.sym} 1840 460 2 0 {name=l_M55_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=M56 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 2 0 {name=l_M56_D lab=no3}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l_M56_G lab=iref}
C {devices/lab_pin.sym} 1840 630 2 0 {name=l_M56_S lab=ns3}
C {devices/lab_pin.sym} 1840 600 2 0 {name=l_M56_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 740 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 710 2 0 {name=l_M57_D lab=sum_l}
C {devices/lab_pin.sym} 1800 740 0 0 {name=l_M57_G lab=on_a}
C {devices/lab_pin.sym} 1840 770 2 0 {name=l_M57_S lab=no3}
C {devices/lab_pin.sym} 1840 740 2 0 {name=l_M57_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 880 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 850 2 0 {name=l_M58_D lab=vref}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l_M58_G lab=off_a}
C {devices/lab_pin.sym} 1840 910 2 0 {name=l_M58_S lab=no3}
C {devices/lab_pin.sym} 1840 880 2 0 {name=l_M58_B lab=vssa}
T {unit 4} 2040 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -100 0 0 {name=M59 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -70 2 0 {name=l_M59_D lab=ps4}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l_M59_G lab=vbp}
C {devices/lab_pin.sym} 2100 -130 2 0 {name=l_M59_S lab=vdda}
C {devices/lab_pin.sym} 2100 -100 2 0 {name=l_M59_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2080 40 0 0 {name=M60 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 2 0 {name=l_M60_D lab=po4}
C {devices/lab_pin.sym} 2060 40 0 0 {name=l_M60_G lab=vbpc}
C {devices/lab_pin.sym} 2100 10 2 0 {name=l_M60_S lab=ps4}
C {devices/lab_pin.sym} 2100 40 2 0 {name=l_M60_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 180 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 150 2 0 {name=l_M61_D lab=po4}
C {devices/lab_pin.sym} 2060 180 0 0 {name=l_M61_G lab=on_b}
C {devices/lab_pin.sym} 2100 210 2 0 {name=l_M61_S lab=sum_e}
C {devices/lab_pin.sym} 2100 180 2 0 {name=l_M61_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 320 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 290 2 0 {name=l_M62_D lab=po4}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l_M62_G lab=off_b}
C {devices/lab_pin.sym} 2100 350 2 0 {name=l_M62_S lab=vref}
C {devices/lab_pin.sym} 2100 320 2 0 {name=l_M62_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2080 460 0 0 {name=M63 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 430 2 0 {name=l_M63_D lab=ns4}
C {devices/lab_pin.sym} 2060 460 0 0 {name=l_M63_G lab=vbn}
C {devices/lab_pin.sym} 2100 490 2 0 {name=l_M63_S lab=vssa}
C {devices/lab_pin.sym} 2100 460 2 0 {name=l_M63_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=M64 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 2 0 {name=l_M64_D lab=no4}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l_M64_G lab=iref}
C {devices/lab_pin.sym} 2100 630 2 0 {name=l_M64_S lab=ns4}
C {devices/lab_pin.sym} 2100 600 2 0 {name=l_M64_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 740 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 710 2 0 {name=l_M65_D lab=sum_l}
C {devices/lab_pin.sym} 2060 740 0 0 {name=l_M65_G lab=on_b}
C {devices/lab_pin.sym} 2100 770 2 0 {name=l_M65_S lab=no4}
C {devices/lab_pin.sym} 2100 740 2 0 {name=l_M65_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 880 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 850 2 0 {name=l_M66_D lab=vref}
C {devices/lab_pin.sym} 2060 880 0 0 {name=l_M66_G lab=off_b}
C {devices/lab_pin.sym} 2100 910 2 0 {name=l_M66_S lab=no4}
C {devices/lab_pin.sym} 2100 880 2 0 {name=l_M66_B lab=vssa}
T {unit 5} 2300 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -100 0 0 {name=M67 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -70 2 0 {name=l_M67_D lab=ps5}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l_M67_G lab=vbp}
C {devices/lab_pin.sym} 2360 -130 2 0 {name=l_M67_S lab=vdda}
C {devices/lab_pin.sym} 2360 -100 2 0 {name=l_M67_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2340 40 0 0 {name=M68 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 70 2 0 {name=l_M68_D lab=po5}
C {devices/lab_pin.sym} 2320 40 0 0 {name=l_M68_G lab=vbpc}
C {devices/lab_pin.sym} 2360 10 2 0 {name=l_M68_S lab=ps5}
C {devices/lab_pin.sym} 2360 40 2 0 {name=l_M68_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 180 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 150 2 0 {name=l_M69_D lab=po5}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l_M69_G lab=on_b}
C {devices/lab_pin.sym} 2360 210 2 0 {name=l_M69_S lab=sum_e}
C {devices/lab_pin.sym} 2360 180 2 0 {name=l_M69_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 320 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 290 2 0 {name=l_M70_D lab=po5}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l_M70_G lab=off_b}
C {devices/lab_pin.sym} 2360 350 2 0 {name=l_M70_S lab=vref}
C {devices/lab_pin.sym} 2360 320 2 0 {name=l_M70_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2340 460 0 0 {name=M71 L=20.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 430 2 0 {name=l_M71_D lab=ns5}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l_M71_G lab=vbn}
C {devices/lab_pin.sym} 2360 490 2 0 {name=l_M71_S lab=vssa}
C {devices/lab_pin.sym} 2360 460 2 0 {name=l_M71_B lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=M72 L=2.0 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 2 0 {name=l_M72_D lab=no5}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l_M72_G lab=iref}
C {devices/lab_pin.sym} 2360 630 2 0 {name=l_M72_S lab=ns5}
C {devices/lab_pin.sym} 2360 600 2 0 {name=l_M72_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 740 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 710 2 0 {name=l_M73_D lab=sum_l}
C {devices/lab_pin.sym} 2320 740 0 0 {name=l_M73_G lab=on_b}
C {devices/lab_pin.sym} 2360 770 2 0 {name=l_M73_S lab=no5}
C {devices/lab_pin.sym} 2360 740 2 0 {name=l_M73_B lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 880 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 850 2 0 {name=l_M74_D lab=vref}
C {devices/lab_pin.sym} 2320 880 0 0 {name=l_M74_G lab=off_b}
C {devices/lab_pin.sym} 2360 910 2 0 {name=l_M74_S lab=no5}
C {devices/lab_pin.sym} 2360 880 2 0 {name=l_M74_B lab=vssa}
