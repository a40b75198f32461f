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
L 4 -80 130 80 130 {}
L 4 -80 -10 -80 130 {}
L 4 80 -10 80 130 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 140 0 0 0.3 0.3 {hcenter=true}
B 5 97.5 7.5 102.5 12.5 {name=iref dir=inout}
L 7 80 10 100 10 {}
T {iref} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=sum_e dir=inout}
L 7 80 30 100 30 {}
T {sum_e} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=sum_l dir=inout}
L 7 80 50 100 50 {}
T {sum_l} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vref dir=inout}
L 7 80 70 100 70 {}
T {vref} 75 64 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rd_en dir=in}
L 7 -100 10 -80 10 {}
T {rd_en} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rd_diff dir=in}
L 7 -100 30 -80 30 {}
T {rd_diff} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pwr_dn dir=in}
L 7 -100 50 -80 50 {}
T {pwr_dn} -75 44 0 0 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vdda dir=inout}
L 7 80 90 100 90 {}
T {vdda} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=vssa dir=inout}
L 7 80 110 100 110 {}
T {vssa} 75 104 0 1 0.2 0.2 {}
