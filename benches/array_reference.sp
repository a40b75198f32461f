* Tyrlux array: shared bias and run-down reference under sixteen columns' loads

* shared parts, on their own supply source so that their power-down current shows
xbias pwr_dn bias_in bias_in bias_in vref_core vocm_ref vdda_shared 0 tyrlux_bias
xbias_copies bias_in vref_core vg bias_0 bias_1 bias_2 bias_3 bias_4 bias_5 bias_6 bias_7 bias_8
+ bias_9 bias_10 bias_11 bias_12 bias_13 bias_14 bias_15 pwr_dn vdda_shared 0 tyrlux_bias_distribution
xrundown_copies iref copy_gate pwr_dn vdda_shared 0 tyrlux_rundown_distribution

* One column on the shared parts: its reference cell with PMOS diode stand-ins of the
* OTA, CMFB and hold inputs, and its run-down cell with the summing nodes held at 0.65 V.
* vocm carries the CMFB's sampling capacitors, and vref and vocm the feedback network as
* auto-zero leaves it: the two Cf between vocm and vref and the two Caz between vref and
* the OTA outputs, held at vdda/2. Against the real network this reads vref and vocm
* about 1 mV further off at ready, and it saves a third of the bench's time.
.subckt reference_column copy_gate ibias vg vocm_ref rd_en pwr_dn vdda vssa
xreference ibias copy_gate vg vocm_ref pwr_dn iref ota_pin cmfb_pin hold_pin vref vocm vdda vssa
+ tyrlux_column_reference
vota ota_pin ota_load 0
xload_ota ota_load ota_load vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1
xload_cmfb cmfb_pin cmfb_pin vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
xload_hold hold_pin hold_pin vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ccmfb vocm vssa 150f

xrundown iref sum_e sum_l vref rd_en rd_diff pwr_dn vdda vssa tyrlux_rundown
vsense_e sum_e sum_hold 0
vsense_l sum_l sum_hold 0
vsum sum_hold vssa 0.65
rrd_diff rd_diff vssa 50

xcf_e vocm vref sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 MF=1 m=1
xcf_l vocm vref sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 MF=1 m=1
xcaz_e vref out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6 MF=1 m=1
xcaz_l vref out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6 MF=1 m=1
vout out_source vssa {vdd/2}
rout out_source out 50
.ends reference_column

xcolumn0 copy_gate bias_0 vg vocm_ref rd_en_0 pwr_dn vdda 0 reference_column
xcolumn1 copy_gate bias_1 vg vocm_ref rd_en_1 pwr_dn vdda 0 reference_column
xcolumn2 copy_gate bias_2 vg vocm_ref rd_en_2 pwr_dn vdda 0 reference_column
xcolumn3 copy_gate bias_3 vg vocm_ref rd_en_3 pwr_dn vdda 0 reference_column
xcolumn4 copy_gate bias_4 vg vocm_ref rd_en_4 pwr_dn vdda 0 reference_column
xcolumn5 copy_gate bias_5 vg vocm_ref rd_en_5 pwr_dn vdda 0 reference_column
xcolumn6 copy_gate bias_6 vg vocm_ref rd_en_6 pwr_dn vdda 0 reference_column
xcolumn7 copy_gate bias_7 vg vocm_ref rd_en_7 pwr_dn vdda 0 reference_column
xcolumn8 copy_gate bias_8 vg vocm_ref rd_en_8 pwr_dn vdda 0 reference_column
xcolumn9 copy_gate bias_9 vg vocm_ref rd_en_9 pwr_dn vdda 0 reference_column
xcolumn10 copy_gate bias_10 vg vocm_ref rd_en_10 pwr_dn vdda 0 reference_column
xcolumn11 copy_gate bias_11 vg vocm_ref rd_en_11 pwr_dn vdda 0 reference_column
xcolumn12 copy_gate bias_12 vg vocm_ref rd_en_12 pwr_dn vdda 0 reference_column
xcolumn13 copy_gate bias_13 vg vocm_ref rd_en_13 pwr_dn vdda 0 reference_column
xcolumn14 copy_gate bias_14 vg vocm_ref rd_en_14 pwr_dn vdda 0 reference_column
xcolumn15 copy_gate bias_15 vg vocm_ref rd_en_15 pwr_dn vdda 0 reference_column

* wire loads across the array, as in the array netlist
cw_copy_gate copy_gate 0 160f
cw_vg vg 0 160f
cw_vocm_ref vocm_ref 0 160f
cw_pwr_dn pwr_dn 0 160f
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

* supplies and the bench inputs through 50 ohm
vvdda vdda 0 {vdd}
vvdda_shared vdda_shared 0 {vdd}
vpwr_dn pwr_dn_source 0 pwl(0 {vdd} 999.95n {vdd} 1000.05n 0)
rpwr_dn pwr_dn_source pwr_dn 50
iiref 0 iref_source dc 1u
riref iref_source iref 50

* Run-down on in every column from the start. The columns stop one after another over
* a 2.56 us slot from 7 us, and the last column's vref shows what the others' stops do.
.param stop_first=7u stop_step=160n
vrd_en0 rd_en_source0 0 pwl(0 {vdd} {stop_first+0*stop_step-50p} {vdd} {stop_first+0*stop_step+50p} 0)
vrd_en1 rd_en_source1 0 pwl(0 {vdd} {stop_first+1*stop_step-50p} {vdd} {stop_first+1*stop_step+50p} 0)
vrd_en2 rd_en_source2 0 pwl(0 {vdd} {stop_first+2*stop_step-50p} {vdd} {stop_first+2*stop_step+50p} 0)
vrd_en3 rd_en_source3 0 pwl(0 {vdd} {stop_first+3*stop_step-50p} {vdd} {stop_first+3*stop_step+50p} 0)
vrd_en4 rd_en_source4 0 pwl(0 {vdd} {stop_first+4*stop_step-50p} {vdd} {stop_first+4*stop_step+50p} 0)
vrd_en5 rd_en_source5 0 pwl(0 {vdd} {stop_first+5*stop_step-50p} {vdd} {stop_first+5*stop_step+50p} 0)
vrd_en6 rd_en_source6 0 pwl(0 {vdd} {stop_first+6*stop_step-50p} {vdd} {stop_first+6*stop_step+50p} 0)
vrd_en7 rd_en_source7 0 pwl(0 {vdd} {stop_first+7*stop_step-50p} {vdd} {stop_first+7*stop_step+50p} 0)
vrd_en8 rd_en_source8 0 pwl(0 {vdd} {stop_first+8*stop_step-50p} {vdd} {stop_first+8*stop_step+50p} 0)
vrd_en9 rd_en_source9 0 pwl(0 {vdd} {stop_first+9*stop_step-50p} {vdd} {stop_first+9*stop_step+50p} 0)
vrd_en10 rd_en_source10 0 pwl(0 {vdd} {stop_first+10*stop_step-50p} {vdd} {stop_first+10*stop_step+50p} 0)
vrd_en11 rd_en_source11 0 pwl(0 {vdd} {stop_first+11*stop_step-50p} {vdd} {stop_first+11*stop_step+50p} 0)
vrd_en12 rd_en_source12 0 pwl(0 {vdd} {stop_first+12*stop_step-50p} {vdd} {stop_first+12*stop_step+50p} 0)
vrd_en13 rd_en_source13 0 pwl(0 {vdd} {stop_first+13*stop_step-50p} {vdd} {stop_first+13*stop_step+50p} 0)
vrd_en14 rd_en_source14 0 pwl(0 {vdd} {stop_first+14*stop_step-50p} {vdd} {stop_first+14*stop_step+50p} 0)
vrd_en15 rd_en_source15 0 pwl(0 {vdd} {stop_first+15*stop_step-50p} {vdd} {stop_first+15*stop_step+50p} 0)
rrd_en0 rd_en_source0 rd_en_0 50
rrd_en1 rd_en_source1 rd_en_1 50
rrd_en2 rd_en_source2 rd_en_2 50
rrd_en3 rd_en_source3 rd_en_3 50
rrd_en4 rd_en_source4 rd_en_4 50
rrd_en5 rd_en_source5 rd_en_5 50
rrd_en6 rd_en_source6 rd_en_6 50
rrd_en7 rd_en_source7 rd_en_7 50
rrd_en8 rd_en_source8 rd_en_8 50
rrd_en9 rd_en_source9 rd_en_9 50
rrd_en10 rd_en_source10 rd_en_10 50
rrd_en11 rd_en_source11 rd_en_11 50
rrd_en12 rd_en_source12 rd_en_12 50
rrd_en13 rd_en_source13 rd_en_13 50
rrd_en14 rd_en_source14 rd_en_14 50
rrd_en15 rd_en_source15 rd_en_15 50

* Gear: the trapezoidal rule rings on the ammeters that hold the summing nodes
.option klu method=gear

.control
set num_threads=1
save vdda vocm_ref i(vvdda) i(vvdda_shared)
let column = 0
while column < 16
  set c = "$&column"
  save v.xcolumn{$c}.vsense_e#branch v.xcolumn{$c}.vsense_l#branch v.xcolumn{$c}.vota#branch
  save xcolumn{$c}.vocm xcolumn{$c}.vref
  let column = column + 1
end
* 10 ns steps at most: the run-down figure at ready moves by 0.03 % from 20 to 10 ns and
* by 0.006 % below
tran 2n 9.7u 0 10n

* power-down current, shared parts and columns, over the last half microsecond before release
meas tran pd_shared avg i(vvdda_shared) from=0.5u to=0.99u
meas tran pd_columns avg i(vvdda) from=0.5u to=0.99u
let pd_shared_na = abs(pd_shared)*1e9
let pd_columns_na = abs(pd_columns)*1e9
echo "pd_shared_na = $&pd_shared_na"
echo "pd_columns_na = $&pd_columns_na"

* Ready comes 180 cycles after release. Final values are taken just before the first
* column stops.
let ready = 2.8u
let final_from = 6.4u
let final_to = 6.95u
let source = vector(16)
let sink = vector(16)
let rundown_error = vector(16)
let bias_error = vector(16)
let vocm_error = vector(16)
let vref_error = vector(16)
let vref_step = vector(16)
let column = 0
while column < 16
  set c = "$&column"
  meas tran e_ready find v.xcolumn{$c}.vsense_e#branch at=$&ready
  meas tran l_ready find v.xcolumn{$c}.vsense_l#branch at=$&ready
  meas tran e_final avg v.xcolumn{$c}.vsense_e#branch from=$&final_from to=$&final_to
  meas tran l_final avg v.xcolumn{$c}.vsense_l#branch from=$&final_from to=$&final_to
  meas tran ota_ready find v.xcolumn{$c}.vota#branch at=$&ready
  meas tran ota_final avg v.xcolumn{$c}.vota#branch from=$&final_from to=$&final_to
  meas tran vocm_ready find v(xcolumn{$c}.vocm) at=$&ready
  meas tran vocm_final avg v(xcolumn{$c}.vocm) from=$&final_from to=$&final_to
  meas tran vref_ready find v(xcolumn{$c}.vref) at=$&ready
  meas tran vref_final avg v(xcolumn{$c}.vref) from=$&final_from to=$&final_to
  meas tran vref_high max v(xcolumn{$c}.vref) from=$&final_to to=9.7u
  let source[column] = abs(e_final)*1e9
  let sink[column] = abs(l_final)*1e9
  let rundown_error[column] = max(abs(e_ready/e_final - 1), abs(l_ready/l_final - 1))*100
  let bias_error[column] = abs(ota_ready/ota_final - 1)*100
  let vocm_error[column] = abs(vocm_ready - vocm_final)*1000
  let vref_error[column] = abs(vref_ready - vref_final)*1000
  let vref_step[column] = abs(vref_high - vref_final)*1000
  let column = column + 1
end

* spread of the total-frame current over the columns, worse of the two sides
let source_mean = mean(source)
let sink_mean = mean(sink)
let source_spread = (vecmax(source) - vecmin(source))/source_mean*100
let sink_spread = (vecmax(sink) - vecmin(sink))/sink_mean*100
let spread_pct = max(source_spread, sink_spread)
echo "source_mean_na = $&source_mean"
echo "sink_mean_na = $&sink_mean"
echo "source_spread_pct = $&source_spread"
echo "sink_spread_pct = $&sink_spread"
echo "spread_pct = $&spread_pct"

let rundown_error_pct = vecmax(rundown_error)
let bias_error_pct = vecmax(bias_error)
let vocm_error_mv = vecmax(vocm_error)
let vref_error_mv = vecmax(vref_error)
echo "rundown_error_pct = $&rundown_error_pct"
echo "bias_error_pct = $&bias_error_pct"
echo "vocm_error_mv = $&vocm_error_mv"
echo "vref_error_mv = $&vref_error_mv"

* vref of the last column while the fifteen others stop, and the step that a column's
* own stop leaves on its vref
meas tran last_final avg v(xcolumn15.vref) from=$&final_from to=$&final_to
meas tran last_high max v(xcolumn15.vref) from=$&final_to to=9.39u
meas tran last_low min v(xcolumn15.vref) from=$&final_to to=9.39u
let vref_droop_mv = max(abs(last_high - last_final), abs(last_final - last_low))*1000
let vref_step_mv = vecmax(vref_step)
echo "vref_droop_mv = $&vref_droop_mv"
echo "vref_step_mv = $&vref_step_mv"
.endc
.end
