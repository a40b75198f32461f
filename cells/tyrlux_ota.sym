v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 120 130 120 {}
L 4 -130 -20 -130 120 {}
L 4 130 -20 130 120 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=in_p dir=in}
L 7 -150 0 -130 0 {}
T {in_p} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=in_n dir=in}
L 7 -150 20 -130 20 {}
T {in_n} -125 14 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=out_p dir=out}
L 7 130 0 150 0 {}
T {out_p} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=out_n dir=out}
L 7 130 20 150 20 {}
T {out_n} 125 14 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=cmfb dir=in}
L 7 -150 40 -130 40 {}
T {cmfb} -125 34 0 0 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ibias dir=inout}
L 7 130 40 150 40 {}
T {ibias} 125 34 0 1 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=pwr_dn dir=in}
L 7 -150 60 -130 60 {}
T {pwr_dn} -125 54 0 0 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vdda dir=inout}
L 7 130 60 150 60 {}
T {vdda} 125 54 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vssa dir=inout}
L 7 130 80 150 80 {}
T {vssa} 125 74 0 1 0.2 0.2 {}
