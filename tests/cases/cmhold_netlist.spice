* hold cell netlist in the form xschem writes it, for the loop-break tests
.subckt tyrlux_cmhold sum_e sum_l az ibias pwr_dn vdda vssa
XCSE sum_e s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCSL sum_l s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XMS y az_t s vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XM1 x s vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
+ ad=2.9 as=2.9 pd=24 ps=24 mult=1 m=1
XMPS s pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
.ends
