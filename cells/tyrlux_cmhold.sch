v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=sum_e}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=sum_l}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=az}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=pwr_dn}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vssa}
T {power-down and auto-zero} -300 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -350 0 0 {name=MR1p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -380 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l2 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -320 -350 0 0 {name=l3 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {long, low leakage} -260 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MR1n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l5 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l7 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -50 0 0 {name=MA1p L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l10 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l11 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {az meets pwr_dn first} -260 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 100 0 0 {name=MA2p L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -280 130 0 1 {name=l14 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -320 100 0 0 {name=l15 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -280 100 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MA1n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 220 0 1 {name=l17 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -280 280 0 1 {name=l18 sig_type=std_logic lab=az_s}
C {devices/lab_pin.sym} -320 250 0 0 {name=l19 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -280 250 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=MA2n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 1 {name=l21 sig_type=std_logic lab=az_s}
C {devices/lab_pin.sym} -280 430 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 400 0 0 {name=l23 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -280 400 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 550 0 0 {name=MA3p L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 520 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -280 580 0 1 {name=l26 sig_type=std_logic lab=az_t}
C {devices/lab_pin.sym} -320 550 0 0 {name=l27 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -280 550 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {two gates only, so s-y opens before the summing-node switches} -260 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=MA3n L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l29 sig_type=std_logic lab=az_t}
C {devices/lab_pin.sym} -280 730 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -320 700 0 0 {name=l31 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} -280 700 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {sense and push} 100 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -350 0 0 {name=CSE model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l33 sig_type=std_logic lab=sum_e}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l34 sig_type=std_logic lab=s}
T {Cs 0.2 pF, difference cancels at s} 140 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CSL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l35 sig_type=std_logic lab=sum_l}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l36 sig_type=std_logic lab=s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -50 0 0 {name=CPE model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l37 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l38 sig_type=std_logic lab=sum_e}
T {Cp 1 pF, 0.5 V of y at the overflow charge} 140 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CPL model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 1 {name=l39 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 100 130 0 1 {name=l40 sig_type=std_logic lab=sum_l}
T {amplifier} 500 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=MS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l41 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l42 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l43 sig_type=std_logic lab=az_t}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {auto-zero, strong enough to damp the stage in 80 ns} 540 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MSD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l45 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l46 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l47 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {half-size dummy takes back the switch charge on s} 540 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M1 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l51 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {common source, near 1 mS at 60 uA} 540 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MC L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l53 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 520 130 0 1 {name=l54 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 100 0 0 {name=l55 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 100 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {cascode, holds x near 0.3 V for gain} 540 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=MLD L=2 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 280 0 1 {name=l58 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 480 250 0 0 {name=l59 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 250 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {load, 12 x the 5 uA reference, long for gain} 540 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MCB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 430 0 1 {name=l62 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 480 400 0 0 {name=l63 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 400 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {cascode bias branch, 5 uA} 540 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MNB L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 1 {name=l65 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 580 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 550 0 0 {name=l67 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 550 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {weak diode, one overdrive above the cascode} 540 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MPC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l69 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 730 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 700 0 0 {name=l71 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} 520 700 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 850 0 0 {name=MDI L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 880 0 1 {name=l74 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 480 850 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 850 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {reference diode} 540 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1000 0 0 {name=MOFF L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l78 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l79 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {load off in power-down} 540 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1150 0 0 {name=MPS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l81 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 520 1180 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l83 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l84 sig_type=std_logic lab=vssa}
T {s and y to vssa in power-down} 540 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MPY L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l85 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l87 sig_type=std_logic lab=pwr_dn}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l88 sig_type=std_logic lab=vssa}
