v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 430 80 430 {}
L 4 -80 -10 -80 430 {}
L 4 80 -10 80 430 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 440 0 0 0.3 0.3 {hcenter=true}
B 5 97.5 7.5 102.5 12.5 {name=ibias dir=inout}
L 7 80 10 100 10 {}
T {ibias} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vref_core dir=inout}
L 7 80 30 100 30 {}
T {vref_core} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vg dir=out}
L 7 80 50 100 50 {}
T {vg} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=bias0 dir=out}
L 7 80 70 100 70 {}
T {bias0} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=bias1 dir=out}
L 7 80 90 100 90 {}
T {bias1} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=bias2 dir=out}
L 7 80 110 100 110 {}
T {bias2} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=bias3 dir=out}
L 7 80 130 100 130 {}
T {bias3} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=bias4 dir=out}
L 7 80 150 100 150 {}
T {bias4} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=bias5 dir=out}
L 7 80 170 100 170 {}
T {bias5} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=bias6 dir=out}
L 7 80 190 100 190 {}
T {bias6} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=bias7 dir=out}
L 7 80 210 100 210 {}
T {bias7} 75 204 0 1 0.2 0.2 {}
B 5 97.5 227.5 102.5 232.5 {name=bias8 dir=out}
L 7 80 230 100 230 {}
T {bias8} 75 224 0 1 0.2 0.2 {}
B 5 97.5 247.5 102.5 252.5 {name=bias9 dir=out}
L 7 80 250 100 250 {}
T {bias9} 75 244 0 1 0.2 0.2 {}
B 5 97.5 267.5 102.5 272.5 {name=bias10 dir=out}
L 7 80 270 100 270 {}
T {bias10} 75 264 0 1 0.2 0.2 {}
B 5 97.5 287.5 102.5 292.5 {name=bias11 dir=out}
L 7 80 290 100 290 {}
T {bias11} 75 284 0 1 0.2 0.2 {}
B 5 97.5 307.5 102.5 312.5 {name=bias12 dir=out}
L 7 80 310 100 310 {}
T {bias12} 75 304 0 1 0.2 0.2 {}
B 5 97.5 327.5 102.5 332.5 {name=bias13 dir=out}
L 7 80 330 100 330 {}
T {bias13} 75 324 0 1 0.2 0.2 {}
B 5 97.5 347.5 102.5 352.5 {name=bias14 dir=out}
L 7 80 350 100 350 {}
T {bias14} 75 344 0 1 0.2 0.2 {}
B 5 97.5 367.5 102.5 372.5 {name=bias15 dir=out}
L 7 80 370 100 370 {}
T {bias15} 75 364 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pwr_dn dir=in}
L 7 -100 10 -80 10 {}
T {pwr_dn} -75 4 0 0 0.2 0.2 {}
B 5 97.5 387.5 102.5 392.5 {name=vdda dir=inout}
L 7 80 390 100 390 {}
T {vdda} 75 384 0 1 0.2 0.2 {}
B 5 97.5 407.5 102.5 412.5 {name=vssa dir=inout}
L 7 80 410 100 410 {}
T {vssa} 75 404 0 1 0.2 0.2 {}
