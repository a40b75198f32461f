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
L 4 80 -10 80 310 {}
L 4 80 310 -80 310 {}
L 4 -80 310 -80 -10 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=in_p dir=in}
T {in_p} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in_n dir=in}
T {in_n} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=clk dir=in}
T {clk} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=cmp_en dir=in}
T {cmp_en} -75 64 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=cmp dir=out}
T {cmp} 75 4 0 1 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=trim_p4 dir=in}
T {trim_p4} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=trim_p3 dir=in}
T {trim_p3} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=trim_p2 dir=in}
T {trim_p2} -75 124 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=trim_p1 dir=in}
T {trim_p1} -75 144 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=trim_p0 dir=in}
T {trim_p0} -75 164 0 0 0.2 0.2 {}
L 7 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=trim_n4 dir=in}
T {trim_n4} -75 184 0 0 0.2 0.2 {}
L 7 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=trim_n3 dir=in}
T {trim_n3} -75 204 0 0 0.2 0.2 {}
L 7 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=trim_n2 dir=in}
T {trim_n2} -75 224 0 0 0.2 0.2 {}
L 7 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=trim_n1 dir=in}
T {trim_n1} -75 244 0 0 0.2 0.2 {}
L 7 -100 270 -80 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=trim_n0 dir=in}
T {trim_n0} -75 264 0 0 0.2 0.2 {}
L 7 -100 290 -80 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=pwr_dn dir=in}
T {pwr_dn} -75 284 0 0 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vdda dir=inout}
T {vdda} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vssa dir=inout}
T {vssa} 75 44 0 1 0.2 0.2 {}
T {@symname} 0 315 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
