Tyrlux run-down source, currents, ratio, compliance, switching charge and power-down
* Summing nodes and the dump node are held by bench sources. The charge of an on/off
* pair is the charge beyond the DC current times the time between the rd_en edges.
.option gmin=1e-15 reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear

* supplies and references
vvdda vdda 0 {vdd}
vvdd3 vdda3 0 {vdd}
vvref vref 0 0.65

* iref through 50 ohm
iiref1 0 iref1_s 1u
riref1 iref1_s iref1 50
iiref2 0 iref2_s 1u
riref2 iref2_s iref2 50
iiref3 0 iref3_s 1u
riref3 iref3_s iref3 50

* controls through 50 ohm, 100 ps edges
ven en_s 0 dc {vdd} pulse(0 {vdd} 200n 100p 100p 1u 2u)
ren en_s rd_en 50
vdiff1 diff1_s 0 {vdd}
rdiff1 diff1_s diff1 50
vdiff0 diff0_s 0 0
rdiff0 diff0_s diff0 50
rpwr 0 pwr_dn 50
vpwr3 pwr3_s 0 {vdd}
rpwr3 pwr3_s pwr3 50

* total frame and difference frame
vsum_src sum 0 0.65
vse1 se1 sum 0
vsl1 sl1 sum 0
x1 iref1 se1 sl1 vref rd_en diff0 pwr_dn vdda 0 tyrlux_rundown
vse2 se2 sum 0
vsl2 sl2 sum 0
x2 iref2 se2 sl2 vref rd_en diff1 pwr_dn vdda 0 tyrlux_rundown

* powered down, iref applied
vse3 se3 0 0.65
vsl3 sl3 0 0.65
x3 iref3 se3 sl3 vref rd_en diff1 pwr3 vdda3 0 tyrlux_rundown

.control
set num_threads=1
save i(vse1) i(vsl1) i(vse2) i(vsl2) i(vvdd3) v(iref3) v(rd_en) v(vdda)
tran 1n 2200n

* currents at 0.65 V, sourced into sum_e and sunk from sum_l
meas tran ie1 avg i(vse1) from=900n to=1100n
meas tran il1 avg i(vsl1) from=900n to=1100n
meas tran ie2 avg i(vse2) from=900n to=1100n
meas tran il2 avg i(vsl2) from=900n to=1100n
let total_p = abs(ie1) * 1e9
let total_n = abs(il1) * 1e9
let diff_p = abs(ie2) * 1e9
let diff_n = abs(il2) * 1e9
echo "total_na = $&total_p"
echo "total_n_na = $&total_n"
echo "diff_na = $&diff_p"
echo "diff_n_na = $&diff_n"

* charge of one on/off pair beyond the DC current
meas tran t_on when v(rd_en)=0.9 rise=1
meas tran t_off when v(rd_en)=0.9 fall=1
meas tran qe1 integ i(vse1) from=150n to=1400n
meas tran ql1 integ i(vsl1) from=150n to=1400n
meas tran qe2 integ i(vse2) from=150n to=1400n
meas tran ql2 integ i(vsl2) from=150n to=1400n
let width = t_off - t_on
let pe1 = abs(qe1 - ie1 * width) * 1e15
let pl1 = abs(ql1 - il1 * width) * 1e15
let pe2 = abs(qe2 - ie2 * width) * 1e15
let pl2 = abs(ql2 - il2 * width) * 1e15
let pair = max(max(pe1, pl1), max(pe2, pl2))
echo "switch_charge_fc = $&pair"
echo "switch_charge_total_p_fc = $&pe1"
echo "switch_charge_total_n_fc = $&pl1"
echo "switch_charge_diff_p_fc = $&pe2"
echo "switch_charge_diff_n_fc = $&pl2"
let shift_total = pe1 / total_p * 1e3
let shift_diff = pe2 / diff_p * 1e3
echo "switch_shift_total_ns = $&shift_total"
echo "switch_shift_diff_ns = $&shift_diff"

* power-down supply current and iref pin
meas tran ipd avg i(vvdd3) from=1300n to=2150n
meas tran vpin_max max v(iref3) from=100n to=2200n
meas tran vpin_min min v(iref3) from=100n to=2200n
let ipd_na = abs(ipd) * 1e9
echo "powerdown_na = $&ipd_na"
let vpin_high = vpin_max * 1000
let vpin_low = vpin_min * 1000
echo "powerdown_iref_max_mv = $&vpin_high"
echo "powerdown_iref_min_mv = $&vpin_low"

* Ratio and compliance from sweeps of the summing nodes with rd_en held high.
* Both frames are taken from the same cell x1, with rd_diff switched between the
* sweeps, because a second cell would add its own reference mismatch to the ratio.
* Mismatch draws stay fixed across the alter.
let vdda_level = v(vdda)[0]
set vhigh = $&vdda_level
dc vsum_src 0.45 0.85 0.05
let total_e = i(vse1)
let total_l = i(vsl1)
alter vdiff0 dc = $vhigh
dc vsum_src 0.45 0.85 0.05
let diff_e = i(vse1)
let diff_l = i(vsl1)
let pe = abs(diff_e / dc1.total_e / 0.6 - 1) * 100
let ne = abs(diff_l / dc1.total_l / 0.6 - 1) * 100
let ratio = max(vecmax(pe[1,7]), vecmax(ne[1,7]))
echo "ratio_error_pct = $&ratio"
let ce1 = abs(dc1.total_e[8] - dc1.total_e[0]) / abs(dc1.total_e[4]) * 100
let cl1 = abs(dc1.total_l[8] - dc1.total_l[0]) / abs(dc1.total_l[4]) * 100
let ce2 = abs(diff_e[8] - diff_e[0]) / abs(diff_e[4]) * 100
let cl2 = abs(diff_l[8] - diff_l[0]) / abs(diff_l[4]) * 100
let span = max(max(ce1, cl1), max(ce2, cl2))
echo "compliance_pct = $&span"
let range_e1 = abs(dc1.total_e[6] - dc1.total_e[1]) / abs(dc1.total_e[4]) * 100
let range_l1 = abs(dc1.total_l[6] - dc1.total_l[1]) / abs(dc1.total_l[4]) * 100
let range_inner = max(range_e1, range_l1)
echo "compliance_inner_pct = $&range_inner"
.endc
.end
