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
L 4 -130 180 130 180 {}
L 4 -130 -20 -130 180 {}
L 4 130 -20 130 180 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=sum_e dir=inout}
L 7 130 0 150 0 {}
T {sum_e} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=sum_l dir=inout}
L 7 130 20 150 20 {}
T {sum_l} 125 14 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=gate_p dir=out}
L 7 130 40 150 40 {}
T {gate_p} 125 34 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=gate_n dir=out}
L 7 130 60 150 60 {}
T {gate_n} 125 54 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=out_p dir=inout}
L 7 130 80 150 80 {}
T {out_p} 125 74 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=out_n dir=inout}
L 7 130 100 150 100 {}
T {out_n} 125 94 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vref dir=in}
L 7 -150 0 -130 0 {}
T {vref} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vocm dir=in}
L 7 -150 20 -130 20 {}
T {vocm} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=az dir=in}
L 7 -150 40 -130 40 {}
T {az} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=pwr_dn dir=in}
L 7 -150 60 -130 60 {}
T {pwr_dn} -125 54 0 0 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=vdda dir=inout}
L 7 130 120 150 120 {}
T {vdda} 125 114 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=vssa dir=inout}
L 7 130 140 150 140 {}
T {vssa} 125 134 0 1 0.2 0.2 {}
