* Tyrlux two-column array: release, ready, start, one conversion, column 0 at 2 ns and column 1 at 4 ns, 20 fC
.include $ROOT/netlist/tyrlux_integrator.spice
.include $ROOT/netlist/tyrlux_array16.spice
.include $ROOT/netlist/tyrlux_logic_sim2.spice
.include $ROOT/build/stimulus/array2_column0.spice
.include $ROOT/build/stimulus/array2_column1.spice

xarray iref boundary clk pwr_dn
+ pd_0 az_0 win_0 eq_0 diff_0 rd_en_0 rd_diff_0 cmfb_en_0 cmp_en_0 cmp_0
+ trim trim trim trim trim trim trim trim trim trim
+ pd_1 az_1 win_1 eq_1 diff_1 rd_en_1 rd_diff_1 cmfb_en_1 cmp_en_1 cmp_1
+ trim trim trim trim trim trim trim trim trim trim
+ vdda 0 tyrlux_array2

xlogic clk pwr_dn start cmp_0 cmp_1
+ az_0 win_0 eq_0 diff_0 rd_en_0 rd_diff_0 cmfb_en_0 cmp_en_0 excite_0
+ az_1 win_1 eq_1 diff_1 rd_en_1 rd_diff_1 cmfb_en_1 cmp_en_1 excite_1
+ ready busy done overflow_0 overflow_1
+ total0_7 total0_6 total0_5 total0_4 total0_3 total0_2 total0_1 total0_0
+ difference0_7 difference0_6 difference0_5 difference0_4 difference0_3 difference0_2 difference0_1 difference0_0
+ total1_7 total1_6 total1_5 total1_4 total1_3 total1_2 total1_1 total1_0
+ difference1_7 difference1_6 difference1_5 difference1_4 difference1_3 difference1_2 difference1_1 difference1_0
+ tyrlux_logic_sim2

* supply
vvdda vdda 0 {vdd}

* photodiodes, 50 um x 50 um n-well, and their light; both stimuli carry the same
* boundary edges, so column 1's copy drives nothing
dpd_0 0 pd_0 sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
dpd_1 0 pd_1 sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
xlight_0 pd_0 0 boundary_source stimulus0
xlight_1 pd_1 0 boundary_spare stimulus1
rboundary boundary_source boundary 50
rboundary_spare boundary_spare 0 1meg

* clock, power-down, start and reference current, each through 50 ohm; trims at zero
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
vstart start_source 0 pwl(0 0 2099.95n 0 2100.05n {vdd} 2119.95n {vdd} 2120.05n 0)
rstart start_source start 50
iiref 0 iref_source dc 1u
riref iref_source iref 50
vlow low_source 0 0
rtrim low_source trim 50

* next stage of the outputs
cready ready 0 5f
cdone done 0 5f

* as in the channel bench
.option klu xtrtol=10 vntol=1e-4

.control
set num_threads=1
save vdda ready done overflow_0 overflow_1 i(vvdda)
let column = 0
while column < 2
  let bit = 0
  while bit < 8
    set total = "total{$&column}_{$&bit}"
    set difference = "difference{$&column}_{$&bit}"
    save $total $difference
    let bit = bit + 1
  end
  let column = column + 1
end
tran 0.1n 11.485u 0 2n

let half = v(vdda)[0]/2
let end = 11.48u
meas tran done_level find v(done) at=$&end
let done_high = done_level gt half
echo "done = $&done_high"
let column = 0
while column < 2
  set c = "$&column"
  let total = 0
  let difference = 0
  let weight = 1
  let bit = 0
  while bit < 8
    set b = "$&bit"
    meas tran total_bit find v(total{$c}_{$b}) at=$&end
    meas tran difference_bit find v(difference{$c}_{$b}) at=$&end
    let total = total + weight*(total_bit gt half)
    let difference = difference + weight*(difference_bit gt half)
    let weight = weight*2
    let bit = bit + 1
  end
  meas tran overflow_level find v(overflow_{$c}) at=$&end
  let overflow = overflow_level gt half
  echo "code_total_{$c} = $&total"
  echo "code_diff_{$c} = $&difference"
  echo "overflow_{$c} = $&overflow"
  let column = column + 1
end

* active power from the accepted start to done
meas tran supply_avg avg i(vvdda) from=2.125u to=11.425u
let power_uw = -supply_avg*v(vdda)[0]*1e6
echo "power_uw = $&power_uw"
.endc
.end
