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
L 4 -80 190 80 190 {}
L 4 -80 -10 -80 190 {}
L 4 80 -10 80 190 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 200 0 0 0.3 0.3 {hcenter=true}
B 5 97.5 7.5 102.5 12.5 {name=ibias dir=inout}
L 7 80 10 100 10 {}
T {ibias} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=copy_gate dir=in}
L 7 -100 10 -80 10 {}
T {copy_gate} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vg dir=in}
L 7 -100 30 -80 30 {}
T {vg} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vocm_in dir=in}
L 7 -100 50 -80 50 {}
T {vocm_in} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pwr_dn dir=in}
L 7 -100 70 -80 70 {}
T {pwr_dn} -75 64 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=iref dir=out}
L 7 80 30 100 30 {}
T {iref} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=ibias_ota dir=out}
L 7 80 50 100 50 {}
T {ibias_ota} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=ibias_cmfb dir=out}
L 7 80 70 100 70 {}
T {ibias_cmfb} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=ibias_hold dir=out}
L 7 80 90 100 90 {}
T {ibias_hold} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=vref dir=out}
L 7 80 110 100 110 {}
T {vref} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=vocm dir=out}
L 7 80 130 100 130 {}
T {vocm} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=vdda dir=inout}
L 7 80 150 100 150 {}
T {vdda} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=vssa dir=inout}
L 7 80 170 100 170 {}
T {vssa} 75 164 0 1 0.2 0.2 {}
