Tyrlux taps, dark charge per period and break-before-make
* One run-in period and a frame of 40 periods. The summing nodes are held by bench
* sources, and the charge into them is the integral of the holding currents.
* gmin is lowered because its 1 pA across every junction on pd would pass for
* 0.03 fC a period of injection.
.option gmin=1e-15 reltol=1e-4 abstol=1e-13 chgtol=1e-17

* supplies and references
vvdda vdda 0 {vdd}
vvref vref 0 0.65

* controls through 50 ohm, 100 ps edges
vwin win_s 0 pulse(0 {vdd} 49.95n 100p 100p 39.9n 50n 40)
rwin win_s win 50
veq eq_s 0 pulse(0 {vdd} 39.95n 100p 100p 9.9n 50n 41)
req eq_s eq 50
* boundary, high from 40 ns of the previous period until k + 0.5 ns
vboundary boundary_s 0 pwl(
+ 0n 0 39.95n 0 40.05n {vdd} 50.45n {vdd} 50.55n 0 89.95n 0 90.05n {vdd} 101.45n {vdd}
+ 101.55n 0 139.95n 0 140.05n {vdd} 152.45n {vdd} 152.55n 0 189.95n 0 190.05n {vdd} 203.45n {vdd}
+ 203.55n 0 239.95n 0 240.05n {vdd} 254.45n {vdd} 254.55n 0 289.95n 0 290.05n {vdd} 305.45n {vdd}
+ 305.55n 0 339.95n 0 340.05n {vdd} 356.45n {vdd} 356.55n 0 389.95n 0 390.05n {vdd} 407.45n {vdd}
+ 407.55n 0 439.95n 0 440.05n {vdd} 458.45n {vdd} 458.55n 0 489.95n 0 490.05n {vdd} 509.45n {vdd}
+ 509.55n 0 539.95n 0 540.05n {vdd} 560.45n {vdd} 560.55n 0 589.95n 0 590.05n {vdd} 611.45n {vdd}
+ 611.55n 0 639.95n 0 640.05n {vdd} 662.45n {vdd} 662.55n 0 689.95n 0 690.05n {vdd} 713.45n {vdd}
+ 713.55n 0 739.95n 0 740.05n {vdd} 764.45n {vdd} 764.55n 0 789.95n 0 790.05n {vdd} 815.45n {vdd}
+ 815.55n 0 839.95n 0 840.05n {vdd} 866.45n {vdd} 866.55n 0 889.95n 0 890.05n {vdd} 917.45n {vdd}
+ 917.55n 0 939.95n 0 940.05n {vdd} 968.45n {vdd} 968.55n 0 989.95n 0 990.05n {vdd} 1019.45n {vdd}
+ 1019.55n 0 1039.95n 0 1040.05n {vdd} 1070.45n {vdd} 1070.55n 0 1089.95n 0 1090.05n {vdd} 1121.45n {vdd}
+ 1121.55n 0 1139.95n 0 1140.05n {vdd} 1172.45n {vdd} 1172.55n 0 1189.95n 0 1190.05n {vdd} 1223.45n {vdd}
+ 1223.55n 0 1239.95n 0 1240.05n {vdd} 1274.45n {vdd} 1274.55n 0 1289.95n 0 1290.05n {vdd} 1325.45n {vdd}
+ 1325.55n 0 1339.95n 0 1340.05n {vdd} 1376.45n {vdd} 1376.55n 0 1389.95n 0 1390.05n {vdd} 1427.45n {vdd}
+ 1427.55n 0 1439.95n 0 1440.05n {vdd} 1478.45n {vdd} 1478.55n 0 1489.95n 0 1490.05n {vdd} 1529.45n {vdd}
+ 1529.55n 0 1539.95n 0 1540.05n {vdd} 1580.45n {vdd} 1580.55n 0 1589.95n 0 1590.05n {vdd} 1631.45n {vdd}
+ 1631.55n 0 1639.95n 0 1640.05n {vdd} 1682.45n {vdd} 1682.55n 0 1689.95n 0 1690.05n {vdd} 1733.45n {vdd}
+ 1733.55n 0 1739.95n 0 1740.05n {vdd} 1784.45n {vdd} 1784.55n 0 1789.95n 0 1790.05n {vdd} 1835.45n {vdd}
+ 1835.55n 0 1839.95n 0 1840.05n {vdd} 1886.45n {vdd} 1886.55n 0 1889.95n 0 1890.05n {vdd} 1937.45n {vdd}
+ 1937.55n 0 1939.95n 0 1940.05n {vdd} 1988.45n {vdd} 1988.55n 0 1989.95n 0 1990.05n {vdd} 2039.45n {vdd}
+ 2039.55n 0
+ )
rboundary boundary_s boundary 50
vdiff1 diff1_s 0 {vdd}
rdiff1 diff1_s diff1 50
rdiff0 0 diff0 50
rpwr 0 pwr_dn 50

* total frame
vse1 se1 0 0.65
vsl1 sl1 0 0.65
x1 pd1 se1 sl1 vref win eq diff0 boundary pwr_dn vdda 0 tyrlux_taps
dpd1 0 pd1 sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200

* difference frame
vse2 se2 0 0.65
vsl2 sl2 0 0.65
x2 pd2 se2 sl2 vref win eq diff1 boundary pwr_dn vdda 0 tyrlux_taps
dpd2 0 pd2 sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200

.control
set num_threads=1
save i(vse1) i(vsl1) i(vse2) i(vsl2)
+ v(x1.early_g) v(x1.eq_g) v(x2.early_g) v(x2.late_g) v(x2.drain_g) v(x2.eq_g) v(boundary) v(vdda)
tran 0.5n 2060n

* charge per period, from the middle of the run-in equalize phase
meas tran qe1 integ i(vse1) from=45n to=2045n
meas tran ql1 integ i(vsl1) from=45n to=2045n
meas tran qe2 integ i(vse2) from=45n to=2045n
meas tran ql2 integ i(vsl2) from=45n to=2045n
let total = abs(qe1 - ql1) / 40 * 1e15
let difference = abs(qe2 - ql2) / 40 * 1e15
let worst = max(total, difference)
let common = abs(qe1 + ql1 + qe2 + ql2) / 160 * 1e15
echo "injection_fc = $&worst"
echo "injection_total_fc = $&total"
echo "injection_diff_fc = $&difference"
echo "common_fc = $&common"

* gaps between switches in period 20, on-threshold 0.3 V above vref
let vth = 0.95
meas tran t_e1_off when v(x1.early_g)=vth fall=1 td=1085n
meas tran t_q1_on when v(x1.eq_g)=vth rise=1 td=1085n
meas tran t_l2_off when v(x2.late_g)=vth fall=1 td=1085n
meas tran t_q2_on when v(x2.eq_g)=vth rise=1 td=1085n
meas tran t_q2_off when v(x2.eq_g)=vth fall=1 td=1095n
meas tran t_e2_on when v(x2.early_g)=vth rise=1 td=1095n
meas tran t_e2_off when v(x2.early_g)=vth fall=1 td=1065n
meas tran t_l2_on when v(x2.late_g)=vth rise=1 td=1065n
meas tran t_d_off when v(x2.drain_g)=vth fall=1 td=30n
meas tran t_q_first when v(x2.eq_g)=vth rise=1 td=30n
meas tran t_q_last when v(x2.eq_g)=vth fall=1 td=2045n
meas tran t_d_on when v(x2.drain_g)=vth rise=1 td=2045n
let gap_total = (t_q1_on - t_e1_off) * 1e12
let gap_late = (t_q2_on - t_l2_off) * 1e12
let gap_entry = (t_e2_on - t_q2_off) * 1e12
let gap_boundary = (t_l2_on - t_e2_off) * 1e12
let gap_drain = min((t_q_first - t_d_off) * 1e12, (t_d_on - t_q_last) * 1e12)
let gap_least = min(min(gap_total, gap_late), min(gap_entry, min(gap_boundary, gap_drain)))
echo "bbm_gap_ps = $&gap_least"
echo "bbm_drain_ps = $&gap_drain"
echo "bbm_entry_ps = $&gap_entry"
echo "bbm_boundary_ps = $&gap_boundary"

* boundary delay in period 21, from the pin at half supply to each tap switch
let vhalf = v(vdda)[0]/2
meas tran t_boundary when v(boundary)=vhalf fall=1 td=1065n
let boundary_open = (t_e2_off - t_boundary) * 1e12
let boundary_close = (t_l2_on - t_boundary) * 1e12
echo "boundary_open_ps = $&boundary_open"
echo "boundary_close_ps = $&boundary_close"
.endc
.end
