* Smiora retention: the level that the latches' ground of the asleep array settles to

.include ../build/xschem/sm_bitcell.spice
.include ../build/xschem/sm_precharge.spice
.include ../build/xschem/sm_rowassist.spice
.include ../build/xschem/sm_wdrv.spice
.include ../build/xschem/sm_retention.spice
.include ../spice/sm_array.spice

* asleep: VDDP collapsed, HDR_OFF and ISO high, every wordline and assist select low. Each cell is
* pinned through the operating point by its high node alone, so its low node settles with VSSL.
vddp vddp 0 0
vhdr hdr_off 0 {vdd}
viso iso 0 {vdd}

* array storing all 0, with its row assists, write drivers and latch ground; the array is simulated as its flat extraction, where a cell's Q is the net xcell_R_C_q
xarray0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddcell0_0 vddcell0_1 vddcell0_2 vddcell0_3 vddcell0_4 vddcell0_5 vddcell0_6 vddcell0_7 vddcell0_8 vddcell0_9 vddcell0_10 vddcell0_11 vddcell0_12 vddcell0_13 vddcell0_14 vddcell0_15 wbl0_0 wbl0_1 wbl0_2 wbl0_3 wbl0_4 wbl0_5 wbl0_6 wbl0_7 wbl0_8 wbl0_9 wbl0_10 wbl0_11 wbl0_12 wbl0_13 wbl0_14 wbl0_15 rbl0_0 rbl0_1 rbl0_2 rbl0_3 rbl0_4 rbl0_5 rbl0_6 rbl0_7 rbl0_8 rbl0_9 rbl0_10 rbl0_11 rbl0_12 rbl0_13 rbl0_14 rbl0_15 vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 iso vddp vssl0 0 sm_array
xassist0_0 0 vddcell0_0 vdd0 vssl0 0 sm_rowassist
xassist0_1 0 vddcell0_1 vdd0 vssl0 0 sm_rowassist
xassist0_2 0 vddcell0_2 vdd0 vssl0 0 sm_rowassist
xassist0_3 0 vddcell0_3 vdd0 vssl0 0 sm_rowassist
xassist0_4 0 vddcell0_4 vdd0 vssl0 0 sm_rowassist
xassist0_5 0 vddcell0_5 vdd0 vssl0 0 sm_rowassist
xassist0_6 0 vddcell0_6 vdd0 vssl0 0 sm_rowassist
xassist0_7 0 vddcell0_7 vdd0 vssl0 0 sm_rowassist
xassist0_8 0 vddcell0_8 vdd0 vssl0 0 sm_rowassist
xassist0_9 0 vddcell0_9 vdd0 vssl0 0 sm_rowassist
xassist0_10 0 vddcell0_10 vdd0 vssl0 0 sm_rowassist
xassist0_11 0 vddcell0_11 vdd0 vssl0 0 sm_rowassist
xassist0_12 0 vddcell0_12 vdd0 vssl0 0 sm_rowassist
xassist0_13 0 vddcell0_13 vdd0 vssl0 0 sm_rowassist
xassist0_14 0 vddcell0_14 vdd0 vssl0 0 sm_rowassist
xassist0_15 0 vddcell0_15 vdd0 vssl0 0 sm_rowassist
xwdrv0_0 0 hdr_off wbl0_0 vddp vssl0 0 sm_wdrv
xwdrv0_1 0 hdr_off wbl0_1 vddp vssl0 0 sm_wdrv
xwdrv0_2 0 hdr_off wbl0_2 vddp vssl0 0 sm_wdrv
xwdrv0_3 0 hdr_off wbl0_3 vddp vssl0 0 sm_wdrv
xwdrv0_4 0 hdr_off wbl0_4 vddp vssl0 0 sm_wdrv
xwdrv0_5 0 hdr_off wbl0_5 vddp vssl0 0 sm_wdrv
xwdrv0_6 0 hdr_off wbl0_6 vddp vssl0 0 sm_wdrv
xwdrv0_7 0 hdr_off wbl0_7 vddp vssl0 0 sm_wdrv
xwdrv0_8 0 hdr_off wbl0_8 vddp vssl0 0 sm_wdrv
xwdrv0_9 0 hdr_off wbl0_9 vddp vssl0 0 sm_wdrv
xwdrv0_10 0 hdr_off wbl0_10 vddp vssl0 0 sm_wdrv
xwdrv0_11 0 hdr_off wbl0_11 vddp vssl0 0 sm_wdrv
xwdrv0_12 0 hdr_off wbl0_12 vddp vssl0 0 sm_wdrv
xwdrv0_13 0 hdr_off wbl0_13 vddp vssl0 0 sm_wdrv
xwdrv0_14 0 hdr_off wbl0_14 vddp vssl0 0 sm_wdrv
xwdrv0_15 0 hdr_off wbl0_15 vddp vssl0 0 sm_wdrv
xretention0 hdr_off vssl0 vdd0 0 sm_retention
vdd0 vdd0 0 {vdd}
.ic v(xarray0.xcell_0_0_qb)={vdd}
.ic v(xarray0.xcell_0_1_qb)={vdd}
.ic v(xarray0.xcell_0_2_qb)={vdd}
.ic v(xarray0.xcell_0_3_qb)={vdd}
.ic v(xarray0.xcell_0_4_qb)={vdd}
.ic v(xarray0.xcell_0_5_qb)={vdd}
.ic v(xarray0.xcell_0_6_qb)={vdd}
.ic v(xarray0.xcell_0_7_qb)={vdd}
.ic v(xarray0.xcell_0_8_qb)={vdd}
.ic v(xarray0.xcell_0_9_qb)={vdd}
.ic v(xarray0.xcell_0_10_qb)={vdd}
.ic v(xarray0.xcell_0_11_qb)={vdd}
.ic v(xarray0.xcell_0_12_qb)={vdd}
.ic v(xarray0.xcell_0_13_qb)={vdd}
.ic v(xarray0.xcell_0_14_qb)={vdd}
.ic v(xarray0.xcell_0_15_qb)={vdd}
.ic v(xarray0.xcell_1_0_qb)={vdd}
.ic v(xarray0.xcell_1_1_qb)={vdd}
.ic v(xarray0.xcell_1_2_qb)={vdd}
.ic v(xarray0.xcell_1_3_qb)={vdd}
.ic v(xarray0.xcell_1_4_qb)={vdd}
.ic v(xarray0.xcell_1_5_qb)={vdd}
.ic v(xarray0.xcell_1_6_qb)={vdd}
.ic v(xarray0.xcell_1_7_qb)={vdd}
.ic v(xarray0.xcell_1_8_qb)={vdd}
.ic v(xarray0.xcell_1_9_qb)={vdd}
.ic v(xarray0.xcell_1_10_qb)={vdd}
.ic v(xarray0.xcell_1_11_qb)={vdd}
.ic v(xarray0.xcell_1_12_qb)={vdd}
.ic v(xarray0.xcell_1_13_qb)={vdd}
.ic v(xarray0.xcell_1_14_qb)={vdd}
.ic v(xarray0.xcell_1_15_qb)={vdd}
.ic v(xarray0.xcell_2_0_qb)={vdd}
.ic v(xarray0.xcell_2_1_qb)={vdd}
.ic v(xarray0.xcell_2_2_qb)={vdd}
.ic v(xarray0.xcell_2_3_qb)={vdd}
.ic v(xarray0.xcell_2_4_qb)={vdd}
.ic v(xarray0.xcell_2_5_qb)={vdd}
.ic v(xarray0.xcell_2_6_qb)={vdd}
.ic v(xarray0.xcell_2_7_qb)={vdd}
.ic v(xarray0.xcell_2_8_qb)={vdd}
.ic v(xarray0.xcell_2_9_qb)={vdd}
.ic v(xarray0.xcell_2_10_qb)={vdd}
.ic v(xarray0.xcell_2_11_qb)={vdd}
.ic v(xarray0.xcell_2_12_qb)={vdd}
.ic v(xarray0.xcell_2_13_qb)={vdd}
.ic v(xarray0.xcell_2_14_qb)={vdd}
.ic v(xarray0.xcell_2_15_qb)={vdd}
.ic v(xarray0.xcell_3_0_qb)={vdd}
.ic v(xarray0.xcell_3_1_qb)={vdd}
.ic v(xarray0.xcell_3_2_qb)={vdd}
.ic v(xarray0.xcell_3_3_qb)={vdd}
.ic v(xarray0.xcell_3_4_qb)={vdd}
.ic v(xarray0.xcell_3_5_qb)={vdd}
.ic v(xarray0.xcell_3_6_qb)={vdd}
.ic v(xarray0.xcell_3_7_qb)={vdd}
.ic v(xarray0.xcell_3_8_qb)={vdd}
.ic v(xarray0.xcell_3_9_qb)={vdd}
.ic v(xarray0.xcell_3_10_qb)={vdd}
.ic v(xarray0.xcell_3_11_qb)={vdd}
.ic v(xarray0.xcell_3_12_qb)={vdd}
.ic v(xarray0.xcell_3_13_qb)={vdd}
.ic v(xarray0.xcell_3_14_qb)={vdd}
.ic v(xarray0.xcell_3_15_qb)={vdd}
.ic v(xarray0.xcell_4_0_qb)={vdd}
.ic v(xarray0.xcell_4_1_qb)={vdd}
.ic v(xarray0.xcell_4_2_qb)={vdd}
.ic v(xarray0.xcell_4_3_qb)={vdd}
.ic v(xarray0.xcell_4_4_qb)={vdd}
.ic v(xarray0.xcell_4_5_qb)={vdd}
.ic v(xarray0.xcell_4_6_qb)={vdd}
.ic v(xarray0.xcell_4_7_qb)={vdd}
.ic v(xarray0.xcell_4_8_qb)={vdd}
.ic v(xarray0.xcell_4_9_qb)={vdd}
.ic v(xarray0.xcell_4_10_qb)={vdd}
.ic v(xarray0.xcell_4_11_qb)={vdd}
.ic v(xarray0.xcell_4_12_qb)={vdd}
.ic v(xarray0.xcell_4_13_qb)={vdd}
.ic v(xarray0.xcell_4_14_qb)={vdd}
.ic v(xarray0.xcell_4_15_qb)={vdd}
.ic v(xarray0.xcell_5_0_qb)={vdd}
.ic v(xarray0.xcell_5_1_qb)={vdd}
.ic v(xarray0.xcell_5_2_qb)={vdd}
.ic v(xarray0.xcell_5_3_qb)={vdd}
.ic v(xarray0.xcell_5_4_qb)={vdd}
.ic v(xarray0.xcell_5_5_qb)={vdd}
.ic v(xarray0.xcell_5_6_qb)={vdd}
.ic v(xarray0.xcell_5_7_qb)={vdd}
.ic v(xarray0.xcell_5_8_qb)={vdd}
.ic v(xarray0.xcell_5_9_qb)={vdd}
.ic v(xarray0.xcell_5_10_qb)={vdd}
.ic v(xarray0.xcell_5_11_qb)={vdd}
.ic v(xarray0.xcell_5_12_qb)={vdd}
.ic v(xarray0.xcell_5_13_qb)={vdd}
.ic v(xarray0.xcell_5_14_qb)={vdd}
.ic v(xarray0.xcell_5_15_qb)={vdd}
.ic v(xarray0.xcell_6_0_qb)={vdd}
.ic v(xarray0.xcell_6_1_qb)={vdd}
.ic v(xarray0.xcell_6_2_qb)={vdd}
.ic v(xarray0.xcell_6_3_qb)={vdd}
.ic v(xarray0.xcell_6_4_qb)={vdd}
.ic v(xarray0.xcell_6_5_qb)={vdd}
.ic v(xarray0.xcell_6_6_qb)={vdd}
.ic v(xarray0.xcell_6_7_qb)={vdd}
.ic v(xarray0.xcell_6_8_qb)={vdd}
.ic v(xarray0.xcell_6_9_qb)={vdd}
.ic v(xarray0.xcell_6_10_qb)={vdd}
.ic v(xarray0.xcell_6_11_qb)={vdd}
.ic v(xarray0.xcell_6_12_qb)={vdd}
.ic v(xarray0.xcell_6_13_qb)={vdd}
.ic v(xarray0.xcell_6_14_qb)={vdd}
.ic v(xarray0.xcell_6_15_qb)={vdd}
.ic v(xarray0.xcell_7_0_qb)={vdd}
.ic v(xarray0.xcell_7_1_qb)={vdd}
.ic v(xarray0.xcell_7_2_qb)={vdd}
.ic v(xarray0.xcell_7_3_qb)={vdd}
.ic v(xarray0.xcell_7_4_qb)={vdd}
.ic v(xarray0.xcell_7_5_qb)={vdd}
.ic v(xarray0.xcell_7_6_qb)={vdd}
.ic v(xarray0.xcell_7_7_qb)={vdd}
.ic v(xarray0.xcell_7_8_qb)={vdd}
.ic v(xarray0.xcell_7_9_qb)={vdd}
.ic v(xarray0.xcell_7_10_qb)={vdd}
.ic v(xarray0.xcell_7_11_qb)={vdd}
.ic v(xarray0.xcell_7_12_qb)={vdd}
.ic v(xarray0.xcell_7_13_qb)={vdd}
.ic v(xarray0.xcell_7_14_qb)={vdd}
.ic v(xarray0.xcell_7_15_qb)={vdd}
.ic v(xarray0.xcell_8_0_qb)={vdd}
.ic v(xarray0.xcell_8_1_qb)={vdd}
.ic v(xarray0.xcell_8_2_qb)={vdd}
.ic v(xarray0.xcell_8_3_qb)={vdd}
.ic v(xarray0.xcell_8_4_qb)={vdd}
.ic v(xarray0.xcell_8_5_qb)={vdd}
.ic v(xarray0.xcell_8_6_qb)={vdd}
.ic v(xarray0.xcell_8_7_qb)={vdd}
.ic v(xarray0.xcell_8_8_qb)={vdd}
.ic v(xarray0.xcell_8_9_qb)={vdd}
.ic v(xarray0.xcell_8_10_qb)={vdd}
.ic v(xarray0.xcell_8_11_qb)={vdd}
.ic v(xarray0.xcell_8_12_qb)={vdd}
.ic v(xarray0.xcell_8_13_qb)={vdd}
.ic v(xarray0.xcell_8_14_qb)={vdd}
.ic v(xarray0.xcell_8_15_qb)={vdd}
.ic v(xarray0.xcell_9_0_qb)={vdd}
.ic v(xarray0.xcell_9_1_qb)={vdd}
.ic v(xarray0.xcell_9_2_qb)={vdd}
.ic v(xarray0.xcell_9_3_qb)={vdd}
.ic v(xarray0.xcell_9_4_qb)={vdd}
.ic v(xarray0.xcell_9_5_qb)={vdd}
.ic v(xarray0.xcell_9_6_qb)={vdd}
.ic v(xarray0.xcell_9_7_qb)={vdd}
.ic v(xarray0.xcell_9_8_qb)={vdd}
.ic v(xarray0.xcell_9_9_qb)={vdd}
.ic v(xarray0.xcell_9_10_qb)={vdd}
.ic v(xarray0.xcell_9_11_qb)={vdd}
.ic v(xarray0.xcell_9_12_qb)={vdd}
.ic v(xarray0.xcell_9_13_qb)={vdd}
.ic v(xarray0.xcell_9_14_qb)={vdd}
.ic v(xarray0.xcell_9_15_qb)={vdd}
.ic v(xarray0.xcell_10_0_qb)={vdd}
.ic v(xarray0.xcell_10_1_qb)={vdd}
.ic v(xarray0.xcell_10_2_qb)={vdd}
.ic v(xarray0.xcell_10_3_qb)={vdd}
.ic v(xarray0.xcell_10_4_qb)={vdd}
.ic v(xarray0.xcell_10_5_qb)={vdd}
.ic v(xarray0.xcell_10_6_qb)={vdd}
.ic v(xarray0.xcell_10_7_qb)={vdd}
.ic v(xarray0.xcell_10_8_qb)={vdd}
.ic v(xarray0.xcell_10_9_qb)={vdd}
.ic v(xarray0.xcell_10_10_qb)={vdd}
.ic v(xarray0.xcell_10_11_qb)={vdd}
.ic v(xarray0.xcell_10_12_qb)={vdd}
.ic v(xarray0.xcell_10_13_qb)={vdd}
.ic v(xarray0.xcell_10_14_qb)={vdd}
.ic v(xarray0.xcell_10_15_qb)={vdd}
.ic v(xarray0.xcell_11_0_qb)={vdd}
.ic v(xarray0.xcell_11_1_qb)={vdd}
.ic v(xarray0.xcell_11_2_qb)={vdd}
.ic v(xarray0.xcell_11_3_qb)={vdd}
.ic v(xarray0.xcell_11_4_qb)={vdd}
.ic v(xarray0.xcell_11_5_qb)={vdd}
.ic v(xarray0.xcell_11_6_qb)={vdd}
.ic v(xarray0.xcell_11_7_qb)={vdd}
.ic v(xarray0.xcell_11_8_qb)={vdd}
.ic v(xarray0.xcell_11_9_qb)={vdd}
.ic v(xarray0.xcell_11_10_qb)={vdd}
.ic v(xarray0.xcell_11_11_qb)={vdd}
.ic v(xarray0.xcell_11_12_qb)={vdd}
.ic v(xarray0.xcell_11_13_qb)={vdd}
.ic v(xarray0.xcell_11_14_qb)={vdd}
.ic v(xarray0.xcell_11_15_qb)={vdd}
.ic v(xarray0.xcell_12_0_qb)={vdd}
.ic v(xarray0.xcell_12_1_qb)={vdd}
.ic v(xarray0.xcell_12_2_qb)={vdd}
.ic v(xarray0.xcell_12_3_qb)={vdd}
.ic v(xarray0.xcell_12_4_qb)={vdd}
.ic v(xarray0.xcell_12_5_qb)={vdd}
.ic v(xarray0.xcell_12_6_qb)={vdd}
.ic v(xarray0.xcell_12_7_qb)={vdd}
.ic v(xarray0.xcell_12_8_qb)={vdd}
.ic v(xarray0.xcell_12_9_qb)={vdd}
.ic v(xarray0.xcell_12_10_qb)={vdd}
.ic v(xarray0.xcell_12_11_qb)={vdd}
.ic v(xarray0.xcell_12_12_qb)={vdd}
.ic v(xarray0.xcell_12_13_qb)={vdd}
.ic v(xarray0.xcell_12_14_qb)={vdd}
.ic v(xarray0.xcell_12_15_qb)={vdd}
.ic v(xarray0.xcell_13_0_qb)={vdd}
.ic v(xarray0.xcell_13_1_qb)={vdd}
.ic v(xarray0.xcell_13_2_qb)={vdd}
.ic v(xarray0.xcell_13_3_qb)={vdd}
.ic v(xarray0.xcell_13_4_qb)={vdd}
.ic v(xarray0.xcell_13_5_qb)={vdd}
.ic v(xarray0.xcell_13_6_qb)={vdd}
.ic v(xarray0.xcell_13_7_qb)={vdd}
.ic v(xarray0.xcell_13_8_qb)={vdd}
.ic v(xarray0.xcell_13_9_qb)={vdd}
.ic v(xarray0.xcell_13_10_qb)={vdd}
.ic v(xarray0.xcell_13_11_qb)={vdd}
.ic v(xarray0.xcell_13_12_qb)={vdd}
.ic v(xarray0.xcell_13_13_qb)={vdd}
.ic v(xarray0.xcell_13_14_qb)={vdd}
.ic v(xarray0.xcell_13_15_qb)={vdd}
.ic v(xarray0.xcell_14_0_qb)={vdd}
.ic v(xarray0.xcell_14_1_qb)={vdd}
.ic v(xarray0.xcell_14_2_qb)={vdd}
.ic v(xarray0.xcell_14_3_qb)={vdd}
.ic v(xarray0.xcell_14_4_qb)={vdd}
.ic v(xarray0.xcell_14_5_qb)={vdd}
.ic v(xarray0.xcell_14_6_qb)={vdd}
.ic v(xarray0.xcell_14_7_qb)={vdd}
.ic v(xarray0.xcell_14_8_qb)={vdd}
.ic v(xarray0.xcell_14_9_qb)={vdd}
.ic v(xarray0.xcell_14_10_qb)={vdd}
.ic v(xarray0.xcell_14_11_qb)={vdd}
.ic v(xarray0.xcell_14_12_qb)={vdd}
.ic v(xarray0.xcell_14_13_qb)={vdd}
.ic v(xarray0.xcell_14_14_qb)={vdd}
.ic v(xarray0.xcell_14_15_qb)={vdd}
.ic v(xarray0.xcell_15_0_qb)={vdd}
.ic v(xarray0.xcell_15_1_qb)={vdd}
.ic v(xarray0.xcell_15_2_qb)={vdd}
.ic v(xarray0.xcell_15_3_qb)={vdd}
.ic v(xarray0.xcell_15_4_qb)={vdd}
.ic v(xarray0.xcell_15_5_qb)={vdd}
.ic v(xarray0.xcell_15_6_qb)={vdd}
.ic v(xarray0.xcell_15_7_qb)={vdd}
.ic v(xarray0.xcell_15_8_qb)={vdd}
.ic v(xarray0.xcell_15_9_qb)={vdd}
.ic v(xarray0.xcell_15_10_qb)={vdd}
.ic v(xarray0.xcell_15_11_qb)={vdd}
.ic v(xarray0.xcell_15_12_qb)={vdd}
.ic v(xarray0.xcell_15_13_qb)={vdd}
.ic v(xarray0.xcell_15_14_qb)={vdd}
.ic v(xarray0.xcell_15_15_qb)={vdd}

* array storing all 1, with its row assists, write drivers and latch ground; the array is simulated as its flat extraction, where a cell's Q is the net xcell_R_C_q
xarray1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddcell1_0 vddcell1_1 vddcell1_2 vddcell1_3 vddcell1_4 vddcell1_5 vddcell1_6 vddcell1_7 vddcell1_8 vddcell1_9 vddcell1_10 vddcell1_11 vddcell1_12 vddcell1_13 vddcell1_14 vddcell1_15 wbl1_0 wbl1_1 wbl1_2 wbl1_3 wbl1_4 wbl1_5 wbl1_6 wbl1_7 wbl1_8 wbl1_9 wbl1_10 wbl1_11 wbl1_12 wbl1_13 wbl1_14 wbl1_15 rbl1_0 rbl1_1 rbl1_2 rbl1_3 rbl1_4 rbl1_5 rbl1_6 rbl1_7 rbl1_8 rbl1_9 rbl1_10 rbl1_11 rbl1_12 rbl1_13 rbl1_14 rbl1_15 vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp 0 iso vddp vssl1 0 sm_array
xassist1_0 0 vddcell1_0 vdd1 vssl1 0 sm_rowassist
xassist1_1 0 vddcell1_1 vdd1 vssl1 0 sm_rowassist
xassist1_2 0 vddcell1_2 vdd1 vssl1 0 sm_rowassist
xassist1_3 0 vddcell1_3 vdd1 vssl1 0 sm_rowassist
xassist1_4 0 vddcell1_4 vdd1 vssl1 0 sm_rowassist
xassist1_5 0 vddcell1_5 vdd1 vssl1 0 sm_rowassist
xassist1_6 0 vddcell1_6 vdd1 vssl1 0 sm_rowassist
xassist1_7 0 vddcell1_7 vdd1 vssl1 0 sm_rowassist
xassist1_8 0 vddcell1_8 vdd1 vssl1 0 sm_rowassist
xassist1_9 0 vddcell1_9 vdd1 vssl1 0 sm_rowassist
xassist1_10 0 vddcell1_10 vdd1 vssl1 0 sm_rowassist
xassist1_11 0 vddcell1_11 vdd1 vssl1 0 sm_rowassist
xassist1_12 0 vddcell1_12 vdd1 vssl1 0 sm_rowassist
xassist1_13 0 vddcell1_13 vdd1 vssl1 0 sm_rowassist
xassist1_14 0 vddcell1_14 vdd1 vssl1 0 sm_rowassist
xassist1_15 0 vddcell1_15 vdd1 vssl1 0 sm_rowassist
xwdrv1_0 0 hdr_off wbl1_0 vddp vssl1 0 sm_wdrv
xwdrv1_1 0 hdr_off wbl1_1 vddp vssl1 0 sm_wdrv
xwdrv1_2 0 hdr_off wbl1_2 vddp vssl1 0 sm_wdrv
xwdrv1_3 0 hdr_off wbl1_3 vddp vssl1 0 sm_wdrv
xwdrv1_4 0 hdr_off wbl1_4 vddp vssl1 0 sm_wdrv
xwdrv1_5 0 hdr_off wbl1_5 vddp vssl1 0 sm_wdrv
xwdrv1_6 0 hdr_off wbl1_6 vddp vssl1 0 sm_wdrv
xwdrv1_7 0 hdr_off wbl1_7 vddp vssl1 0 sm_wdrv
xwdrv1_8 0 hdr_off wbl1_8 vddp vssl1 0 sm_wdrv
xwdrv1_9 0 hdr_off wbl1_9 vddp vssl1 0 sm_wdrv
xwdrv1_10 0 hdr_off wbl1_10 vddp vssl1 0 sm_wdrv
xwdrv1_11 0 hdr_off wbl1_11 vddp vssl1 0 sm_wdrv
xwdrv1_12 0 hdr_off wbl1_12 vddp vssl1 0 sm_wdrv
xwdrv1_13 0 hdr_off wbl1_13 vddp vssl1 0 sm_wdrv
xwdrv1_14 0 hdr_off wbl1_14 vddp vssl1 0 sm_wdrv
xwdrv1_15 0 hdr_off wbl1_15 vddp vssl1 0 sm_wdrv
xretention1 hdr_off vssl1 vdd1 0 sm_retention
vdd1 vdd1 0 {vdd}
.ic v(xarray1.xcell_0_0_q)={vdd}
.ic v(xarray1.xcell_0_1_q)={vdd}
.ic v(xarray1.xcell_0_2_q)={vdd}
.ic v(xarray1.xcell_0_3_q)={vdd}
.ic v(xarray1.xcell_0_4_q)={vdd}
.ic v(xarray1.xcell_0_5_q)={vdd}
.ic v(xarray1.xcell_0_6_q)={vdd}
.ic v(xarray1.xcell_0_7_q)={vdd}
.ic v(xarray1.xcell_0_8_q)={vdd}
.ic v(xarray1.xcell_0_9_q)={vdd}
.ic v(xarray1.xcell_0_10_q)={vdd}
.ic v(xarray1.xcell_0_11_q)={vdd}
.ic v(xarray1.xcell_0_12_q)={vdd}
.ic v(xarray1.xcell_0_13_q)={vdd}
.ic v(xarray1.xcell_0_14_q)={vdd}
.ic v(xarray1.xcell_0_15_q)={vdd}
.ic v(xarray1.xcell_1_0_q)={vdd}
.ic v(xarray1.xcell_1_1_q)={vdd}
.ic v(xarray1.xcell_1_2_q)={vdd}
.ic v(xarray1.xcell_1_3_q)={vdd}
.ic v(xarray1.xcell_1_4_q)={vdd}
.ic v(xarray1.xcell_1_5_q)={vdd}
.ic v(xarray1.xcell_1_6_q)={vdd}
.ic v(xarray1.xcell_1_7_q)={vdd}
.ic v(xarray1.xcell_1_8_q)={vdd}
.ic v(xarray1.xcell_1_9_q)={vdd}
.ic v(xarray1.xcell_1_10_q)={vdd}
.ic v(xarray1.xcell_1_11_q)={vdd}
.ic v(xarray1.xcell_1_12_q)={vdd}
.ic v(xarray1.xcell_1_13_q)={vdd}
.ic v(xarray1.xcell_1_14_q)={vdd}
.ic v(xarray1.xcell_1_15_q)={vdd}
.ic v(xarray1.xcell_2_0_q)={vdd}
.ic v(xarray1.xcell_2_1_q)={vdd}
.ic v(xarray1.xcell_2_2_q)={vdd}
.ic v(xarray1.xcell_2_3_q)={vdd}
.ic v(xarray1.xcell_2_4_q)={vdd}
.ic v(xarray1.xcell_2_5_q)={vdd}
.ic v(xarray1.xcell_2_6_q)={vdd}
.ic v(xarray1.xcell_2_7_q)={vdd}
.ic v(xarray1.xcell_2_8_q)={vdd}
.ic v(xarray1.xcell_2_9_q)={vdd}
.ic v(xarray1.xcell_2_10_q)={vdd}
.ic v(xarray1.xcell_2_11_q)={vdd}
.ic v(xarray1.xcell_2_12_q)={vdd}
.ic v(xarray1.xcell_2_13_q)={vdd}
.ic v(xarray1.xcell_2_14_q)={vdd}
.ic v(xarray1.xcell_2_15_q)={vdd}
.ic v(xarray1.xcell_3_0_q)={vdd}
.ic v(xarray1.xcell_3_1_q)={vdd}
.ic v(xarray1.xcell_3_2_q)={vdd}
.ic v(xarray1.xcell_3_3_q)={vdd}
.ic v(xarray1.xcell_3_4_q)={vdd}
.ic v(xarray1.xcell_3_5_q)={vdd}
.ic v(xarray1.xcell_3_6_q)={vdd}
.ic v(xarray1.xcell_3_7_q)={vdd}
.ic v(xarray1.xcell_3_8_q)={vdd}
.ic v(xarray1.xcell_3_9_q)={vdd}
.ic v(xarray1.xcell_3_10_q)={vdd}
.ic v(xarray1.xcell_3_11_q)={vdd}
.ic v(xarray1.xcell_3_12_q)={vdd}
.ic v(xarray1.xcell_3_13_q)={vdd}
.ic v(xarray1.xcell_3_14_q)={vdd}
.ic v(xarray1.xcell_3_15_q)={vdd}
.ic v(xarray1.xcell_4_0_q)={vdd}
.ic v(xarray1.xcell_4_1_q)={vdd}
.ic v(xarray1.xcell_4_2_q)={vdd}
.ic v(xarray1.xcell_4_3_q)={vdd}
.ic v(xarray1.xcell_4_4_q)={vdd}
.ic v(xarray1.xcell_4_5_q)={vdd}
.ic v(xarray1.xcell_4_6_q)={vdd}
.ic v(xarray1.xcell_4_7_q)={vdd}
.ic v(xarray1.xcell_4_8_q)={vdd}
.ic v(xarray1.xcell_4_9_q)={vdd}
.ic v(xarray1.xcell_4_10_q)={vdd}
.ic v(xarray1.xcell_4_11_q)={vdd}
.ic v(xarray1.xcell_4_12_q)={vdd}
.ic v(xarray1.xcell_4_13_q)={vdd}
.ic v(xarray1.xcell_4_14_q)={vdd}
.ic v(xarray1.xcell_4_15_q)={vdd}
.ic v(xarray1.xcell_5_0_q)={vdd}
.ic v(xarray1.xcell_5_1_q)={vdd}
.ic v(xarray1.xcell_5_2_q)={vdd}
.ic v(xarray1.xcell_5_3_q)={vdd}
.ic v(xarray1.xcell_5_4_q)={vdd}
.ic v(xarray1.xcell_5_5_q)={vdd}
.ic v(xarray1.xcell_5_6_q)={vdd}
.ic v(xarray1.xcell_5_7_q)={vdd}
.ic v(xarray1.xcell_5_8_q)={vdd}
.ic v(xarray1.xcell_5_9_q)={vdd}
.ic v(xarray1.xcell_5_10_q)={vdd}
.ic v(xarray1.xcell_5_11_q)={vdd}
.ic v(xarray1.xcell_5_12_q)={vdd}
.ic v(xarray1.xcell_5_13_q)={vdd}
.ic v(xarray1.xcell_5_14_q)={vdd}
.ic v(xarray1.xcell_5_15_q)={vdd}
.ic v(xarray1.xcell_6_0_q)={vdd}
.ic v(xarray1.xcell_6_1_q)={vdd}
.ic v(xarray1.xcell_6_2_q)={vdd}
.ic v(xarray1.xcell_6_3_q)={vdd}
.ic v(xarray1.xcell_6_4_q)={vdd}
.ic v(xarray1.xcell_6_5_q)={vdd}
.ic v(xarray1.xcell_6_6_q)={vdd}
.ic v(xarray1.xcell_6_7_q)={vdd}
.ic v(xarray1.xcell_6_8_q)={vdd}
.ic v(xarray1.xcell_6_9_q)={vdd}
.ic v(xarray1.xcell_6_10_q)={vdd}
.ic v(xarray1.xcell_6_11_q)={vdd}
.ic v(xarray1.xcell_6_12_q)={vdd}
.ic v(xarray1.xcell_6_13_q)={vdd}
.ic v(xarray1.xcell_6_14_q)={vdd}
.ic v(xarray1.xcell_6_15_q)={vdd}
.ic v(xarray1.xcell_7_0_q)={vdd}
.ic v(xarray1.xcell_7_1_q)={vdd}
.ic v(xarray1.xcell_7_2_q)={vdd}
.ic v(xarray1.xcell_7_3_q)={vdd}
.ic v(xarray1.xcell_7_4_q)={vdd}
.ic v(xarray1.xcell_7_5_q)={vdd}
.ic v(xarray1.xcell_7_6_q)={vdd}
.ic v(xarray1.xcell_7_7_q)={vdd}
.ic v(xarray1.xcell_7_8_q)={vdd}
.ic v(xarray1.xcell_7_9_q)={vdd}
.ic v(xarray1.xcell_7_10_q)={vdd}
.ic v(xarray1.xcell_7_11_q)={vdd}
.ic v(xarray1.xcell_7_12_q)={vdd}
.ic v(xarray1.xcell_7_13_q)={vdd}
.ic v(xarray1.xcell_7_14_q)={vdd}
.ic v(xarray1.xcell_7_15_q)={vdd}
.ic v(xarray1.xcell_8_0_q)={vdd}
.ic v(xarray1.xcell_8_1_q)={vdd}
.ic v(xarray1.xcell_8_2_q)={vdd}
.ic v(xarray1.xcell_8_3_q)={vdd}
.ic v(xarray1.xcell_8_4_q)={vdd}
.ic v(xarray1.xcell_8_5_q)={vdd}
.ic v(xarray1.xcell_8_6_q)={vdd}
.ic v(xarray1.xcell_8_7_q)={vdd}
.ic v(xarray1.xcell_8_8_q)={vdd}
.ic v(xarray1.xcell_8_9_q)={vdd}
.ic v(xarray1.xcell_8_10_q)={vdd}
.ic v(xarray1.xcell_8_11_q)={vdd}
.ic v(xarray1.xcell_8_12_q)={vdd}
.ic v(xarray1.xcell_8_13_q)={vdd}
.ic v(xarray1.xcell_8_14_q)={vdd}
.ic v(xarray1.xcell_8_15_q)={vdd}
.ic v(xarray1.xcell_9_0_q)={vdd}
.ic v(xarray1.xcell_9_1_q)={vdd}
.ic v(xarray1.xcell_9_2_q)={vdd}
.ic v(xarray1.xcell_9_3_q)={vdd}
.ic v(xarray1.xcell_9_4_q)={vdd}
.ic v(xarray1.xcell_9_5_q)={vdd}
.ic v(xarray1.xcell_9_6_q)={vdd}
.ic v(xarray1.xcell_9_7_q)={vdd}
.ic v(xarray1.xcell_9_8_q)={vdd}
.ic v(xarray1.xcell_9_9_q)={vdd}
.ic v(xarray1.xcell_9_10_q)={vdd}
.ic v(xarray1.xcell_9_11_q)={vdd}
.ic v(xarray1.xcell_9_12_q)={vdd}
.ic v(xarray1.xcell_9_13_q)={vdd}
.ic v(xarray1.xcell_9_14_q)={vdd}
.ic v(xarray1.xcell_9_15_q)={vdd}
.ic v(xarray1.xcell_10_0_q)={vdd}
.ic v(xarray1.xcell_10_1_q)={vdd}
.ic v(xarray1.xcell_10_2_q)={vdd}
.ic v(xarray1.xcell_10_3_q)={vdd}
.ic v(xarray1.xcell_10_4_q)={vdd}
.ic v(xarray1.xcell_10_5_q)={vdd}
.ic v(xarray1.xcell_10_6_q)={vdd}
.ic v(xarray1.xcell_10_7_q)={vdd}
.ic v(xarray1.xcell_10_8_q)={vdd}
.ic v(xarray1.xcell_10_9_q)={vdd}
.ic v(xarray1.xcell_10_10_q)={vdd}
.ic v(xarray1.xcell_10_11_q)={vdd}
.ic v(xarray1.xcell_10_12_q)={vdd}
.ic v(xarray1.xcell_10_13_q)={vdd}
.ic v(xarray1.xcell_10_14_q)={vdd}
.ic v(xarray1.xcell_10_15_q)={vdd}
.ic v(xarray1.xcell_11_0_q)={vdd}
.ic v(xarray1.xcell_11_1_q)={vdd}
.ic v(xarray1.xcell_11_2_q)={vdd}
.ic v(xarray1.xcell_11_3_q)={vdd}
.ic v(xarray1.xcell_11_4_q)={vdd}
.ic v(xarray1.xcell_11_5_q)={vdd}
.ic v(xarray1.xcell_11_6_q)={vdd}
.ic v(xarray1.xcell_11_7_q)={vdd}
.ic v(xarray1.xcell_11_8_q)={vdd}
.ic v(xarray1.xcell_11_9_q)={vdd}
.ic v(xarray1.xcell_11_10_q)={vdd}
.ic v(xarray1.xcell_11_11_q)={vdd}
.ic v(xarray1.xcell_11_12_q)={vdd}
.ic v(xarray1.xcell_11_13_q)={vdd}
.ic v(xarray1.xcell_11_14_q)={vdd}
.ic v(xarray1.xcell_11_15_q)={vdd}
.ic v(xarray1.xcell_12_0_q)={vdd}
.ic v(xarray1.xcell_12_1_q)={vdd}
.ic v(xarray1.xcell_12_2_q)={vdd}
.ic v(xarray1.xcell_12_3_q)={vdd}
.ic v(xarray1.xcell_12_4_q)={vdd}
.ic v(xarray1.xcell_12_5_q)={vdd}
.ic v(xarray1.xcell_12_6_q)={vdd}
.ic v(xarray1.xcell_12_7_q)={vdd}
.ic v(xarray1.xcell_12_8_q)={vdd}
.ic v(xarray1.xcell_12_9_q)={vdd}
.ic v(xarray1.xcell_12_10_q)={vdd}
.ic v(xarray1.xcell_12_11_q)={vdd}
.ic v(xarray1.xcell_12_12_q)={vdd}
.ic v(xarray1.xcell_12_13_q)={vdd}
.ic v(xarray1.xcell_12_14_q)={vdd}
.ic v(xarray1.xcell_12_15_q)={vdd}
.ic v(xarray1.xcell_13_0_q)={vdd}
.ic v(xarray1.xcell_13_1_q)={vdd}
.ic v(xarray1.xcell_13_2_q)={vdd}
.ic v(xarray1.xcell_13_3_q)={vdd}
.ic v(xarray1.xcell_13_4_q)={vdd}
.ic v(xarray1.xcell_13_5_q)={vdd}
.ic v(xarray1.xcell_13_6_q)={vdd}
.ic v(xarray1.xcell_13_7_q)={vdd}
.ic v(xarray1.xcell_13_8_q)={vdd}
.ic v(xarray1.xcell_13_9_q)={vdd}
.ic v(xarray1.xcell_13_10_q)={vdd}
.ic v(xarray1.xcell_13_11_q)={vdd}
.ic v(xarray1.xcell_13_12_q)={vdd}
.ic v(xarray1.xcell_13_13_q)={vdd}
.ic v(xarray1.xcell_13_14_q)={vdd}
.ic v(xarray1.xcell_13_15_q)={vdd}
.ic v(xarray1.xcell_14_0_q)={vdd}
.ic v(xarray1.xcell_14_1_q)={vdd}
.ic v(xarray1.xcell_14_2_q)={vdd}
.ic v(xarray1.xcell_14_3_q)={vdd}
.ic v(xarray1.xcell_14_4_q)={vdd}
.ic v(xarray1.xcell_14_5_q)={vdd}
.ic v(xarray1.xcell_14_6_q)={vdd}
.ic v(xarray1.xcell_14_7_q)={vdd}
.ic v(xarray1.xcell_14_8_q)={vdd}
.ic v(xarray1.xcell_14_9_q)={vdd}
.ic v(xarray1.xcell_14_10_q)={vdd}
.ic v(xarray1.xcell_14_11_q)={vdd}
.ic v(xarray1.xcell_14_12_q)={vdd}
.ic v(xarray1.xcell_14_13_q)={vdd}
.ic v(xarray1.xcell_14_14_q)={vdd}
.ic v(xarray1.xcell_14_15_q)={vdd}
.ic v(xarray1.xcell_15_0_q)={vdd}
.ic v(xarray1.xcell_15_1_q)={vdd}
.ic v(xarray1.xcell_15_2_q)={vdd}
.ic v(xarray1.xcell_15_3_q)={vdd}
.ic v(xarray1.xcell_15_4_q)={vdd}
.ic v(xarray1.xcell_15_5_q)={vdd}
.ic v(xarray1.xcell_15_6_q)={vdd}
.ic v(xarray1.xcell_15_7_q)={vdd}
.ic v(xarray1.xcell_15_8_q)={vdd}
.ic v(xarray1.xcell_15_9_q)={vdd}
.ic v(xarray1.xcell_15_10_q)={vdd}
.ic v(xarray1.xcell_15_11_q)={vdd}
.ic v(xarray1.xcell_15_12_q)={vdd}
.ic v(xarray1.xcell_15_13_q)={vdd}
.ic v(xarray1.xcell_15_14_q)={vdd}
.ic v(xarray1.xcell_15_15_q)={vdd}

* The pins hold only through the operating point at the transient's start, where an op analysis
* would keep them, so the level is read at the end of a nanosecond's transient.
.control
tran 0.1n 1n
let last = length(v(vssl0)) - 1
let level0_mv = v(vssl0)[last] * 1e3
let level1_mv = v(vssl1)[last] * 1e3
let retention_mv = max(level0_mv, level1_mv)
let array0_na = -i(vdd0)[last] * 1e9
let array1_na = -i(vdd1)[last] * 1e9
print level0_mv level1_mv retention_mv array0_na array1_na
rusage all
.endc

.end
