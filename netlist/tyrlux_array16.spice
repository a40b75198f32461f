* Tyrlux arrays: sixteen and two columns under one bias core and one run-down reference

.subckt tyrlux_column pd az win eq diff rd_en rd_diff cmfb_en cmp_en cmp trim_p4 trim_p3 trim_p2 trim_p1 trim_p0
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 boundary clk copy_gate ibias vg vocm_ref pwr_dn
+ vdda vssa
xreference ibias copy_gate vg vocm_ref pwr_dn iref ibias_ota ibias_cmfb ibias_hold vref vocm vdda vssa
+ tyrlux_column_reference
xtaps pd sum_e sum_l vref win eq diff boundary pwr_dn vdda vssa tyrlux_taps
xhold sum_e sum_l az ibias_hold pwr_dn vdda vssa tyrlux_cmhold
xintegrator sum_e sum_l out_p out_n vref vocm ibias_ota ibias_cmfb az clk cmfb_en pwr_dn
+ vdda vssa tyrlux_integrator
xrundown iref sum_e sum_l vref rd_en rd_diff pwr_dn vdda vssa tyrlux_rundown
xcomparator out_p out_n clk cmp_en cmp trim_p4 trim_p3 trim_p2 trim_p1 trim_p0
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pwr_dn vdda vssa tyrlux_comparator
.ends tyrlux_column

.subckt tyrlux_array16 iref boundary clk pwr_dn pd_0 az_0 win_0 eq_0 diff_0 rd_en_0
+ rd_diff_0 cmfb_en_0 cmp_en_0 cmp_0 trim_p4_0 trim_p3_0 trim_p2_0 trim_p1_0 trim_p0_0
+ trim_n4_0 trim_n3_0 trim_n2_0 trim_n1_0 trim_n0_0 pd_1 az_1 win_1 eq_1 diff_1 rd_en_1
+ rd_diff_1 cmfb_en_1 cmp_en_1 cmp_1 trim_p4_1 trim_p3_1 trim_p2_1 trim_p1_1 trim_p0_1
+ trim_n4_1 trim_n3_1 trim_n2_1 trim_n1_1 trim_n0_1 pd_2 az_2 win_2 eq_2 diff_2 rd_en_2
+ rd_diff_2 cmfb_en_2 cmp_en_2 cmp_2 trim_p4_2 trim_p3_2 trim_p2_2 trim_p1_2 trim_p0_2
+ trim_n4_2 trim_n3_2 trim_n2_2 trim_n1_2 trim_n0_2 pd_3 az_3 win_3 eq_3 diff_3 rd_en_3
+ rd_diff_3 cmfb_en_3 cmp_en_3 cmp_3 trim_p4_3 trim_p3_3 trim_p2_3 trim_p1_3 trim_p0_3
+ trim_n4_3 trim_n3_3 trim_n2_3 trim_n1_3 trim_n0_3 pd_4 az_4 win_4 eq_4 diff_4 rd_en_4
+ rd_diff_4 cmfb_en_4 cmp_en_4 cmp_4 trim_p4_4 trim_p3_4 trim_p2_4 trim_p1_4 trim_p0_4
+ trim_n4_4 trim_n3_4 trim_n2_4 trim_n1_4 trim_n0_4 pd_5 az_5 win_5 eq_5 diff_5 rd_en_5
+ rd_diff_5 cmfb_en_5 cmp_en_5 cmp_5 trim_p4_5 trim_p3_5 trim_p2_5 trim_p1_5 trim_p0_5
+ trim_n4_5 trim_n3_5 trim_n2_5 trim_n1_5 trim_n0_5 pd_6 az_6 win_6 eq_6 diff_6 rd_en_6
+ rd_diff_6 cmfb_en_6 cmp_en_6 cmp_6 trim_p4_6 trim_p3_6 trim_p2_6 trim_p1_6 trim_p0_6
+ trim_n4_6 trim_n3_6 trim_n2_6 trim_n1_6 trim_n0_6 pd_7 az_7 win_7 eq_7 diff_7 rd_en_7
+ rd_diff_7 cmfb_en_7 cmp_en_7 cmp_7 trim_p4_7 trim_p3_7 trim_p2_7 trim_p1_7 trim_p0_7
+ trim_n4_7 trim_n3_7 trim_n2_7 trim_n1_7 trim_n0_7 pd_8 az_8 win_8 eq_8 diff_8 rd_en_8
+ rd_diff_8 cmfb_en_8 cmp_en_8 cmp_8 trim_p4_8 trim_p3_8 trim_p2_8 trim_p1_8 trim_p0_8
+ trim_n4_8 trim_n3_8 trim_n2_8 trim_n1_8 trim_n0_8 pd_9 az_9 win_9 eq_9 diff_9 rd_en_9
+ rd_diff_9 cmfb_en_9 cmp_en_9 cmp_9 trim_p4_9 trim_p3_9 trim_p2_9 trim_p1_9 trim_p0_9
+ trim_n4_9 trim_n3_9 trim_n2_9 trim_n1_9 trim_n0_9 pd_10 az_10 win_10 eq_10 diff_10
+ rd_en_10 rd_diff_10 cmfb_en_10 cmp_en_10 cmp_10 trim_p4_10 trim_p3_10 trim_p2_10
+ trim_p1_10 trim_p0_10 trim_n4_10 trim_n3_10 trim_n2_10 trim_n1_10 trim_n0_10 pd_11 az_11
+ win_11 eq_11 diff_11 rd_en_11 rd_diff_11 cmfb_en_11 cmp_en_11 cmp_11 trim_p4_11 trim_p3_11
+ trim_p2_11 trim_p1_11 trim_p0_11 trim_n4_11 trim_n3_11 trim_n2_11 trim_n1_11 trim_n0_11
+ pd_12 az_12 win_12 eq_12 diff_12 rd_en_12 rd_diff_12 cmfb_en_12 cmp_en_12 cmp_12
+ trim_p4_12 trim_p3_12 trim_p2_12 trim_p1_12 trim_p0_12 trim_n4_12 trim_n3_12 trim_n2_12
+ trim_n1_12 trim_n0_12 pd_13 az_13 win_13 eq_13 diff_13 rd_en_13 rd_diff_13 cmfb_en_13
+ cmp_en_13 cmp_13 trim_p4_13 trim_p3_13 trim_p2_13 trim_p1_13 trim_p0_13 trim_n4_13
+ trim_n3_13 trim_n2_13 trim_n1_13 trim_n0_13 pd_14 az_14 win_14 eq_14 diff_14 rd_en_14
+ rd_diff_14 cmfb_en_14 cmp_en_14 cmp_14 trim_p4_14 trim_p3_14 trim_p2_14 trim_p1_14
+ trim_p0_14 trim_n4_14 trim_n3_14 trim_n2_14 trim_n1_14 trim_n0_14 pd_15 az_15 win_15 eq_15
+ diff_15 rd_en_15 rd_diff_15 cmfb_en_15 cmp_en_15 cmp_15 trim_p4_15 trim_p3_15 trim_p2_15
+ trim_p1_15 trim_p0_15 trim_n4_15 trim_n3_15 trim_n2_15 trim_n1_15 trim_n0_15 vdda vssa

* shared references
xbias pwr_dn bias_in bias_in bias_in vref_core vocm_ref vdda vssa tyrlux_bias
xbias_copies bias_in vref_core vg bias_0 bias_1 bias_2 bias_3 bias_4 bias_5 bias_6 bias_7
+ bias_8 bias_9 bias_10 bias_11 bias_12 bias_13 bias_14 bias_15 pwr_dn vdda vssa
+ tyrlux_bias_distribution
xrundown_copies iref copy_gate pwr_dn vdda vssa tyrlux_rundown_distribution

* columns
xcolumn0 pd_0 az_0 win_0 eq_0 diff_0 rd_en_0 rd_diff_0 cmfb_en_0 cmp_en_0 cmp_0 trim_p4_0
+ trim_p3_0 trim_p2_0 trim_p1_0 trim_p0_0 trim_n4_0 trim_n3_0 trim_n2_0 trim_n1_0 trim_n0_0
+ boundary clk copy_gate bias_0 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn1 pd_1 az_1 win_1 eq_1 diff_1 rd_en_1 rd_diff_1 cmfb_en_1 cmp_en_1 cmp_1 trim_p4_1
+ trim_p3_1 trim_p2_1 trim_p1_1 trim_p0_1 trim_n4_1 trim_n3_1 trim_n2_1 trim_n1_1 trim_n0_1
+ boundary clk copy_gate bias_1 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn2 pd_2 az_2 win_2 eq_2 diff_2 rd_en_2 rd_diff_2 cmfb_en_2 cmp_en_2 cmp_2 trim_p4_2
+ trim_p3_2 trim_p2_2 trim_p1_2 trim_p0_2 trim_n4_2 trim_n3_2 trim_n2_2 trim_n1_2 trim_n0_2
+ boundary clk copy_gate bias_2 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn3 pd_3 az_3 win_3 eq_3 diff_3 rd_en_3 rd_diff_3 cmfb_en_3 cmp_en_3 cmp_3 trim_p4_3
+ trim_p3_3 trim_p2_3 trim_p1_3 trim_p0_3 trim_n4_3 trim_n3_3 trim_n2_3 trim_n1_3 trim_n0_3
+ boundary clk copy_gate bias_3 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn4 pd_4 az_4 win_4 eq_4 diff_4 rd_en_4 rd_diff_4 cmfb_en_4 cmp_en_4 cmp_4 trim_p4_4
+ trim_p3_4 trim_p2_4 trim_p1_4 trim_p0_4 trim_n4_4 trim_n3_4 trim_n2_4 trim_n1_4 trim_n0_4
+ boundary clk copy_gate bias_4 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn5 pd_5 az_5 win_5 eq_5 diff_5 rd_en_5 rd_diff_5 cmfb_en_5 cmp_en_5 cmp_5 trim_p4_5
+ trim_p3_5 trim_p2_5 trim_p1_5 trim_p0_5 trim_n4_5 trim_n3_5 trim_n2_5 trim_n1_5 trim_n0_5
+ boundary clk copy_gate bias_5 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn6 pd_6 az_6 win_6 eq_6 diff_6 rd_en_6 rd_diff_6 cmfb_en_6 cmp_en_6 cmp_6 trim_p4_6
+ trim_p3_6 trim_p2_6 trim_p1_6 trim_p0_6 trim_n4_6 trim_n3_6 trim_n2_6 trim_n1_6 trim_n0_6
+ boundary clk copy_gate bias_6 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn7 pd_7 az_7 win_7 eq_7 diff_7 rd_en_7 rd_diff_7 cmfb_en_7 cmp_en_7 cmp_7 trim_p4_7
+ trim_p3_7 trim_p2_7 trim_p1_7 trim_p0_7 trim_n4_7 trim_n3_7 trim_n2_7 trim_n1_7 trim_n0_7
+ boundary clk copy_gate bias_7 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn8 pd_8 az_8 win_8 eq_8 diff_8 rd_en_8 rd_diff_8 cmfb_en_8 cmp_en_8 cmp_8 trim_p4_8
+ trim_p3_8 trim_p2_8 trim_p1_8 trim_p0_8 trim_n4_8 trim_n3_8 trim_n2_8 trim_n1_8 trim_n0_8
+ boundary clk copy_gate bias_8 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn9 pd_9 az_9 win_9 eq_9 diff_9 rd_en_9 rd_diff_9 cmfb_en_9 cmp_en_9 cmp_9 trim_p4_9
+ trim_p3_9 trim_p2_9 trim_p1_9 trim_p0_9 trim_n4_9 trim_n3_9 trim_n2_9 trim_n1_9 trim_n0_9
+ boundary clk copy_gate bias_9 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn10 pd_10 az_10 win_10 eq_10 diff_10 rd_en_10 rd_diff_10 cmfb_en_10 cmp_en_10 cmp_10
+ trim_p4_10 trim_p3_10 trim_p2_10 trim_p1_10 trim_p0_10 trim_n4_10 trim_n3_10 trim_n2_10
+ trim_n1_10 trim_n0_10 boundary clk copy_gate bias_10 vg vocm_ref pwr_dn vdda vssa
+ tyrlux_column
xcolumn11 pd_11 az_11 win_11 eq_11 diff_11 rd_en_11 rd_diff_11 cmfb_en_11 cmp_en_11 cmp_11
+ trim_p4_11 trim_p3_11 trim_p2_11 trim_p1_11 trim_p0_11 trim_n4_11 trim_n3_11 trim_n2_11
+ trim_n1_11 trim_n0_11 boundary clk copy_gate bias_11 vg vocm_ref pwr_dn vdda vssa
+ tyrlux_column
xcolumn12 pd_12 az_12 win_12 eq_12 diff_12 rd_en_12 rd_diff_12 cmfb_en_12 cmp_en_12 cmp_12
+ trim_p4_12 trim_p3_12 trim_p2_12 trim_p1_12 trim_p0_12 trim_n4_12 trim_n3_12 trim_n2_12
+ trim_n1_12 trim_n0_12 boundary clk copy_gate bias_12 vg vocm_ref pwr_dn vdda vssa
+ tyrlux_column
xcolumn13 pd_13 az_13 win_13 eq_13 diff_13 rd_en_13 rd_diff_13 cmfb_en_13 cmp_en_13 cmp_13
+ trim_p4_13 trim_p3_13 trim_p2_13 trim_p1_13 trim_p0_13 trim_n4_13 trim_n3_13 trim_n2_13
+ trim_n1_13 trim_n0_13 boundary clk copy_gate bias_13 vg vocm_ref pwr_dn vdda vssa
+ tyrlux_column
xcolumn14 pd_14 az_14 win_14 eq_14 diff_14 rd_en_14 rd_diff_14 cmfb_en_14 cmp_en_14 cmp_14
+ trim_p4_14 trim_p3_14 trim_p2_14 trim_p1_14 trim_p0_14 trim_n4_14 trim_n3_14 trim_n2_14
+ trim_n1_14 trim_n0_14 boundary clk copy_gate bias_14 vg vocm_ref pwr_dn vdda vssa
+ tyrlux_column
xcolumn15 pd_15 az_15 win_15 eq_15 diff_15 rd_en_15 rd_diff_15 cmfb_en_15 cmp_en_15 cmp_15
+ trim_p4_15 trim_p3_15 trim_p2_15 trim_p1_15 trim_p0_15 trim_n4_15 trim_n3_15 trim_n2_15
+ trim_n1_15 trim_n0_15 boundary clk copy_gate bias_15 vg vocm_ref pwr_dn vdda vssa
+ tyrlux_column

* estimated wire loads across the array, 0.1 fF/um
Cw_copy_gate copy_gate vssa 160f
Cw_vg vg vssa 160f
Cw_vocm_ref vocm_ref vssa 160f
Cw_boundary boundary vssa 160f
Cw_clk clk vssa 160f
Cw_pwr_dn pwr_dn vssa 160f
Cw_bias_0 bias_0 vssa 80f
Cw_bias_1 bias_1 vssa 70f
Cw_bias_2 bias_2 vssa 60f
Cw_bias_3 bias_3 vssa 50f
Cw_bias_4 bias_4 vssa 40f
Cw_bias_5 bias_5 vssa 30f
Cw_bias_6 bias_6 vssa 20f
Cw_bias_7 bias_7 vssa 10f
Cw_bias_8 bias_8 vssa 10f
Cw_bias_9 bias_9 vssa 20f
Cw_bias_10 bias_10 vssa 30f
Cw_bias_11 bias_11 vssa 40f
Cw_bias_12 bias_12 vssa 50f
Cw_bias_13 bias_13 vssa 60f
Cw_bias_14 bias_14 vssa 70f
Cw_bias_15 bias_15 vssa 80f
.ends tyrlux_array16

* the shared parts of the sixteen-column array with two columns, for the conversion bench
.subckt tyrlux_array2 iref boundary clk pwr_dn pd_0 az_0 win_0 eq_0 diff_0 rd_en_0 rd_diff_0
+ cmfb_en_0 cmp_en_0 cmp_0 trim_p4_0 trim_p3_0 trim_p2_0 trim_p1_0 trim_p0_0 trim_n4_0
+ trim_n3_0 trim_n2_0 trim_n1_0 trim_n0_0 pd_1 az_1 win_1 eq_1 diff_1 rd_en_1 rd_diff_1
+ cmfb_en_1 cmp_en_1 cmp_1 trim_p4_1 trim_p3_1 trim_p2_1 trim_p1_1 trim_p0_1 trim_n4_1
+ trim_n3_1 trim_n2_1 trim_n1_1 trim_n0_1 vdda vssa

* shared references
xbias pwr_dn bias_in bias_in bias_in vref_core vocm_ref vdda vssa tyrlux_bias
xbias_copies bias_in vref_core vg bias_0 bias_1 bias_spare_2 bias_spare_3 bias_spare_4
+ bias_spare_5 bias_spare_6 bias_spare_7 bias_spare_8 bias_spare_9 bias_spare_10
+ bias_spare_11 bias_spare_12 bias_spare_13 bias_spare_14 bias_spare_15 pwr_dn vdda vssa
+ tyrlux_bias_distribution
xrundown_copies iref copy_gate pwr_dn vdda vssa tyrlux_rundown_distribution

* columns
xcolumn0 pd_0 az_0 win_0 eq_0 diff_0 rd_en_0 rd_diff_0 cmfb_en_0 cmp_en_0 cmp_0 trim_p4_0
+ trim_p3_0 trim_p2_0 trim_p1_0 trim_p0_0 trim_n4_0 trim_n3_0 trim_n2_0 trim_n1_0 trim_n0_0
+ boundary clk copy_gate bias_0 vg vocm_ref pwr_dn vdda vssa tyrlux_column
xcolumn1 pd_1 az_1 win_1 eq_1 diff_1 rd_en_1 rd_diff_1 cmfb_en_1 cmp_en_1 cmp_1 trim_p4_1
+ trim_p3_1 trim_p2_1 trim_p1_1 trim_p0_1 trim_n4_1 trim_n3_1 trim_n2_1 trim_n1_1 trim_n0_1
+ boundary clk copy_gate bias_1 vg vocm_ref pwr_dn vdda vssa tyrlux_column

* estimated wire loads across the array, 0.1 fF/um
Cw_copy_gate copy_gate vssa 160f
Cw_vg vg vssa 160f
Cw_vocm_ref vocm_ref vssa 160f
Cw_boundary boundary vssa 160f
Cw_clk clk vssa 160f
Cw_pwr_dn pwr_dn vssa 160f
Cw_bias_0 bias_0 vssa 80f
Cw_bias_1 bias_1 vssa 70f
.ends tyrlux_array2
