** test input: an inverter as xschem writes it
.subckt inverter a y vdda vssa
XM1 y a vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 y a vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XM3 y mid vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
