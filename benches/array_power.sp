* Tyrlux array: active power of sixteen columns and the shared parts
.include $ROOT/netlist/tyrlux_integrator.spice
.include $ROOT/netlist/tyrlux_array16.spice

* Sixteen whole columns would cost about sixteen times one column, some 15 CPU-minutes
* a corner. So one column runs whole, and the others appear at the shared parts as
* their reference cells on a supply that is not counted. The array's power is the
* shared parts' plus sixteen times the whole column's.

* shared parts
xbias pwr_dn bias_in bias_in bias_in vref_core vocm_ref vdda_shared 0 tyrlux_bias
xbias_copies bias_in vref_core vg bias_0 bias_1 bias_2 bias_3 bias_4 bias_5 bias_6 bias_7 bias_8
+ bias_9 bias_10 bias_11 bias_12 bias_13 bias_14 bias_15 pwr_dn vdda_shared 0 tyrlux_bias_distribution
xrundown_copies iref copy_gate pwr_dn vdda_shared 0 tyrlux_rundown_distribution

* column 0, whole, with its photodiode in the dark
xcolumn0 pd az win eq diff rd_en rd_diff cmfb_en cmp_en cmp
+ trim trim trim trim trim trim trim trim trim trim
+ boundary clk copy_gate bias_0 vg vocm_ref pwr_dn vdda_column 0 tyrlux_column
dpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2nw area=2500 pj=200
ccmp cmp 0 5f

* columns 1 to 15: reference cells only, outputs into their own supply
.subckt reference_only ibias copy_gate vg vocm_ref pwr_dn vdda vssa
xreference ibias copy_gate vg vocm_ref pwr_dn vssa vdda vdda vdda vref vocm vdda vssa
+ tyrlux_column_reference
.ends reference_only
xrest1 bias_1 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest2 bias_2 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest3 bias_3 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest4 bias_4 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest5 bias_5 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest6 bias_6 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest7 bias_7 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest8 bias_8 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest9 bias_9 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest10 bias_10 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest11 bias_11 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest12 bias_12 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest13 bias_13 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest14 bias_14 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only
xrest15 bias_15 copy_gate vg vocm_ref pwr_dn vdda_rest 0 reference_only

* wire loads across the array, as in the array netlist
cw_copy_gate copy_gate 0 160f
cw_vg vg 0 160f
cw_vocm_ref vocm_ref 0 160f
cw_pwr_dn pwr_dn 0 160f
cw_clk clk 0 160f
cw_boundary boundary 0 160f
cw_bias_0 bias_0 0 80f
cw_bias_1 bias_1 0 70f
cw_bias_2 bias_2 0 60f
cw_bias_3 bias_3 0 50f
cw_bias_4 bias_4 0 40f
cw_bias_5 bias_5 0 30f
cw_bias_6 bias_6 0 20f
cw_bias_7 bias_7 0 10f
cw_bias_8 bias_8 0 10f
cw_bias_9 bias_9 0 20f
cw_bias_10 bias_10 0 30f
cw_bias_11 bias_11 0 40f
cw_bias_12 bias_12 0 50f
cw_bias_13 bias_13 0 60f
cw_bias_14 bias_14 0 70f
cw_bias_15 bias_15 0 80f

* supplies
vvdda_shared vdda_shared 0 {vdd}
vvdda_column vdda_column 0 {vdd}
vvdda_rest vdda_rest 0 {vdd}

* Bench inputs through 50 ohm. Release at 0.2 us and wake-up with the logic's levels
* (auto-zero and CMFB refresh) until 1.6 us, then a run-down state until 1.8 us (count
* running, comparator and CMFB clocked) and a total frame until 2.0 us. The clock starts
* at 1.3 us. The references settle without it, which saves most of the wake-up's cost,
* and the CMFB then has 30 cycles to bring the outputs to vocm. Starting it 0.1 us later
* or measuring right from the state changes reads the power up to 6 % low.
vclk clk_source 0 pulse(0 {vdd} 1305n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
iiref 0 iref_source dc 1u
riref iref_source iref 50
vlow low_source 0 0
rtrim low_source trim 50
rdiff low_source diff 50
rrd_diff low_source rd_diff 50
vaz az_source 0 pwl(0 {vdd} 1599.95n {vdd} 1600.05n 0)
raz az_source az 50
vrun rundown_source 0 pwl(0 0 1599.95n 0 1600.05n {vdd} 1799.95n {vdd} 1800.05n 0)
rrd_en rundown_source rd_en 50
rcmp_en rundown_source cmp_en 50
vcmfb_en cmfb_en_source 0 pwl(0 {vdd} 1799.95n {vdd} 1800.05n 0)
rcmfb_en cmfb_en_source cmfb_en 50

* frame periods of 50 ns: window for 40 ns, drain, then 5 ns of equalize; boundary
* falls 20.5 ns into the window and rises in the drain phase
vwin win_source 0 pulse(0 {vdd} 1800n 100p 100p 39.9n 50n)
rwin win_source win 50
veq eq_source 0 pulse(0 {vdd} 1845n 100p 100p 4.9n 50n)
req eq_source eq 50
vboundary boundary_source 0 pulse({vdd} 0 1820.5n 100p 100p 22n 50n)
rboundary boundary_source boundary 50

* KLU and the analog truncation tolerance, as in the channel bench
.option klu xtrtol=7

.control
set num_threads=1
save vdda_shared i(vvdda_shared) i(vvdda_column)
tran 0.1n 2u 0 2n

let supply = v(vdda_shared)[0]
meas tran shared_rundown avg i(vvdda_shared) from=1.65u to=1.8u
meas tran column_rundown avg i(vvdda_column) from=1.65u to=1.8u
meas tran shared_frame avg i(vvdda_shared) from=1.85u to=2u
meas tran column_frame avg i(vvdda_column) from=1.85u to=2u
let shared_uw = -shared_rundown*supply*1e6
let column_rundown_uw = -column_rundown*supply*1e6
let column_frame_uw = -column_frame*supply*1e6
let rundown_uw = shared_uw + 16*column_rundown_uw
let frame_uw = -shared_frame*supply*1e6 + 16*column_frame_uw
echo "shared_uw = $&shared_uw"
echo "column_rundown_uw = $&column_rundown_uw"
echo "column_frame_uw = $&column_frame_uw"
echo "rundown_uw = $&rundown_uw"
echo "frame_uw = $&frame_uw"

* a conversion spends 400 of its 930 cycles in frames, the rest in run-down and auto-zero
let power_uw = (400*frame_uw + 530*rundown_uw)/930
echo "power_uw = $&power_uw"
.endc
.end
