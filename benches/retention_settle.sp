* Smiora retention settling: the latches' ground of the array from the footer's release to its level

.include ../build/xschem/sm_bitcell.spice
.include ../build/xschem/sm_precharge.spice
.include ../build/xschem/sm_rowassist.spice
.include ../build/xschem/sm_wdrv.spice
.include ../build/xschem/sm_retention.spice
.include ../spice/sm_array.spice



* VDDP already collapsed, ISO high and every wordline low; HDR_OFF rises from a kit buffer at 10 ns
vddp vddp 0 0
vdrive vdrive 0 {vdd}
vhdr hdr_source 0 pwl(0 0 10n 0 10.1n {vdd})
rhdr hdr_source hdr_in 100
xbuf_hdr hdr_off hdr_in vdrive 0 sg13g2_buf_2
viso iso 0 {vdd}

* array storing all 0, with its row assists, write drivers and latch ground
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
.ic v(xarray0.xcell_0_0.q)=0 v(xarray0.xcell_0_0.qb)={vdd}
.ic v(xarray0.xcell_0_1.q)=0 v(xarray0.xcell_0_1.qb)={vdd}
.ic v(xarray0.xcell_0_2.q)=0 v(xarray0.xcell_0_2.qb)={vdd}
.ic v(xarray0.xcell_0_3.q)=0 v(xarray0.xcell_0_3.qb)={vdd}
.ic v(xarray0.xcell_0_4.q)=0 v(xarray0.xcell_0_4.qb)={vdd}
.ic v(xarray0.xcell_0_5.q)=0 v(xarray0.xcell_0_5.qb)={vdd}
.ic v(xarray0.xcell_0_6.q)=0 v(xarray0.xcell_0_6.qb)={vdd}
.ic v(xarray0.xcell_0_7.q)=0 v(xarray0.xcell_0_7.qb)={vdd}
.ic v(xarray0.xcell_0_8.q)=0 v(xarray0.xcell_0_8.qb)={vdd}
.ic v(xarray0.xcell_0_9.q)=0 v(xarray0.xcell_0_9.qb)={vdd}
.ic v(xarray0.xcell_0_10.q)=0 v(xarray0.xcell_0_10.qb)={vdd}
.ic v(xarray0.xcell_0_11.q)=0 v(xarray0.xcell_0_11.qb)={vdd}
.ic v(xarray0.xcell_0_12.q)=0 v(xarray0.xcell_0_12.qb)={vdd}
.ic v(xarray0.xcell_0_13.q)=0 v(xarray0.xcell_0_13.qb)={vdd}
.ic v(xarray0.xcell_0_14.q)=0 v(xarray0.xcell_0_14.qb)={vdd}
.ic v(xarray0.xcell_0_15.q)=0 v(xarray0.xcell_0_15.qb)={vdd}
.ic v(xarray0.xcell_1_0.q)=0 v(xarray0.xcell_1_0.qb)={vdd}
.ic v(xarray0.xcell_1_1.q)=0 v(xarray0.xcell_1_1.qb)={vdd}
.ic v(xarray0.xcell_1_2.q)=0 v(xarray0.xcell_1_2.qb)={vdd}
.ic v(xarray0.xcell_1_3.q)=0 v(xarray0.xcell_1_3.qb)={vdd}
.ic v(xarray0.xcell_1_4.q)=0 v(xarray0.xcell_1_4.qb)={vdd}
.ic v(xarray0.xcell_1_5.q)=0 v(xarray0.xcell_1_5.qb)={vdd}
.ic v(xarray0.xcell_1_6.q)=0 v(xarray0.xcell_1_6.qb)={vdd}
.ic v(xarray0.xcell_1_7.q)=0 v(xarray0.xcell_1_7.qb)={vdd}
.ic v(xarray0.xcell_1_8.q)=0 v(xarray0.xcell_1_8.qb)={vdd}
.ic v(xarray0.xcell_1_9.q)=0 v(xarray0.xcell_1_9.qb)={vdd}
.ic v(xarray0.xcell_1_10.q)=0 v(xarray0.xcell_1_10.qb)={vdd}
.ic v(xarray0.xcell_1_11.q)=0 v(xarray0.xcell_1_11.qb)={vdd}
.ic v(xarray0.xcell_1_12.q)=0 v(xarray0.xcell_1_12.qb)={vdd}
.ic v(xarray0.xcell_1_13.q)=0 v(xarray0.xcell_1_13.qb)={vdd}
.ic v(xarray0.xcell_1_14.q)=0 v(xarray0.xcell_1_14.qb)={vdd}
.ic v(xarray0.xcell_1_15.q)=0 v(xarray0.xcell_1_15.qb)={vdd}
.ic v(xarray0.xcell_2_0.q)=0 v(xarray0.xcell_2_0.qb)={vdd}
.ic v(xarray0.xcell_2_1.q)=0 v(xarray0.xcell_2_1.qb)={vdd}
.ic v(xarray0.xcell_2_2.q)=0 v(xarray0.xcell_2_2.qb)={vdd}
.ic v(xarray0.xcell_2_3.q)=0 v(xarray0.xcell_2_3.qb)={vdd}
.ic v(xarray0.xcell_2_4.q)=0 v(xarray0.xcell_2_4.qb)={vdd}
.ic v(xarray0.xcell_2_5.q)=0 v(xarray0.xcell_2_5.qb)={vdd}
.ic v(xarray0.xcell_2_6.q)=0 v(xarray0.xcell_2_6.qb)={vdd}
.ic v(xarray0.xcell_2_7.q)=0 v(xarray0.xcell_2_7.qb)={vdd}
.ic v(xarray0.xcell_2_8.q)=0 v(xarray0.xcell_2_8.qb)={vdd}
.ic v(xarray0.xcell_2_9.q)=0 v(xarray0.xcell_2_9.qb)={vdd}
.ic v(xarray0.xcell_2_10.q)=0 v(xarray0.xcell_2_10.qb)={vdd}
.ic v(xarray0.xcell_2_11.q)=0 v(xarray0.xcell_2_11.qb)={vdd}
.ic v(xarray0.xcell_2_12.q)=0 v(xarray0.xcell_2_12.qb)={vdd}
.ic v(xarray0.xcell_2_13.q)=0 v(xarray0.xcell_2_13.qb)={vdd}
.ic v(xarray0.xcell_2_14.q)=0 v(xarray0.xcell_2_14.qb)={vdd}
.ic v(xarray0.xcell_2_15.q)=0 v(xarray0.xcell_2_15.qb)={vdd}
.ic v(xarray0.xcell_3_0.q)=0 v(xarray0.xcell_3_0.qb)={vdd}
.ic v(xarray0.xcell_3_1.q)=0 v(xarray0.xcell_3_1.qb)={vdd}
.ic v(xarray0.xcell_3_2.q)=0 v(xarray0.xcell_3_2.qb)={vdd}
.ic v(xarray0.xcell_3_3.q)=0 v(xarray0.xcell_3_3.qb)={vdd}
.ic v(xarray0.xcell_3_4.q)=0 v(xarray0.xcell_3_4.qb)={vdd}
.ic v(xarray0.xcell_3_5.q)=0 v(xarray0.xcell_3_5.qb)={vdd}
.ic v(xarray0.xcell_3_6.q)=0 v(xarray0.xcell_3_6.qb)={vdd}
.ic v(xarray0.xcell_3_7.q)=0 v(xarray0.xcell_3_7.qb)={vdd}
.ic v(xarray0.xcell_3_8.q)=0 v(xarray0.xcell_3_8.qb)={vdd}
.ic v(xarray0.xcell_3_9.q)=0 v(xarray0.xcell_3_9.qb)={vdd}
.ic v(xarray0.xcell_3_10.q)=0 v(xarray0.xcell_3_10.qb)={vdd}
.ic v(xarray0.xcell_3_11.q)=0 v(xarray0.xcell_3_11.qb)={vdd}
.ic v(xarray0.xcell_3_12.q)=0 v(xarray0.xcell_3_12.qb)={vdd}
.ic v(xarray0.xcell_3_13.q)=0 v(xarray0.xcell_3_13.qb)={vdd}
.ic v(xarray0.xcell_3_14.q)=0 v(xarray0.xcell_3_14.qb)={vdd}
.ic v(xarray0.xcell_3_15.q)=0 v(xarray0.xcell_3_15.qb)={vdd}
.ic v(xarray0.xcell_4_0.q)=0 v(xarray0.xcell_4_0.qb)={vdd}
.ic v(xarray0.xcell_4_1.q)=0 v(xarray0.xcell_4_1.qb)={vdd}
.ic v(xarray0.xcell_4_2.q)=0 v(xarray0.xcell_4_2.qb)={vdd}
.ic v(xarray0.xcell_4_3.q)=0 v(xarray0.xcell_4_3.qb)={vdd}
.ic v(xarray0.xcell_4_4.q)=0 v(xarray0.xcell_4_4.qb)={vdd}
.ic v(xarray0.xcell_4_5.q)=0 v(xarray0.xcell_4_5.qb)={vdd}
.ic v(xarray0.xcell_4_6.q)=0 v(xarray0.xcell_4_6.qb)={vdd}
.ic v(xarray0.xcell_4_7.q)=0 v(xarray0.xcell_4_7.qb)={vdd}
.ic v(xarray0.xcell_4_8.q)=0 v(xarray0.xcell_4_8.qb)={vdd}
.ic v(xarray0.xcell_4_9.q)=0 v(xarray0.xcell_4_9.qb)={vdd}
.ic v(xarray0.xcell_4_10.q)=0 v(xarray0.xcell_4_10.qb)={vdd}
.ic v(xarray0.xcell_4_11.q)=0 v(xarray0.xcell_4_11.qb)={vdd}
.ic v(xarray0.xcell_4_12.q)=0 v(xarray0.xcell_4_12.qb)={vdd}
.ic v(xarray0.xcell_4_13.q)=0 v(xarray0.xcell_4_13.qb)={vdd}
.ic v(xarray0.xcell_4_14.q)=0 v(xarray0.xcell_4_14.qb)={vdd}
.ic v(xarray0.xcell_4_15.q)=0 v(xarray0.xcell_4_15.qb)={vdd}
.ic v(xarray0.xcell_5_0.q)=0 v(xarray0.xcell_5_0.qb)={vdd}
.ic v(xarray0.xcell_5_1.q)=0 v(xarray0.xcell_5_1.qb)={vdd}
.ic v(xarray0.xcell_5_2.q)=0 v(xarray0.xcell_5_2.qb)={vdd}
.ic v(xarray0.xcell_5_3.q)=0 v(xarray0.xcell_5_3.qb)={vdd}
.ic v(xarray0.xcell_5_4.q)=0 v(xarray0.xcell_5_4.qb)={vdd}
.ic v(xarray0.xcell_5_5.q)=0 v(xarray0.xcell_5_5.qb)={vdd}
.ic v(xarray0.xcell_5_6.q)=0 v(xarray0.xcell_5_6.qb)={vdd}
.ic v(xarray0.xcell_5_7.q)=0 v(xarray0.xcell_5_7.qb)={vdd}
.ic v(xarray0.xcell_5_8.q)=0 v(xarray0.xcell_5_8.qb)={vdd}
.ic v(xarray0.xcell_5_9.q)=0 v(xarray0.xcell_5_9.qb)={vdd}
.ic v(xarray0.xcell_5_10.q)=0 v(xarray0.xcell_5_10.qb)={vdd}
.ic v(xarray0.xcell_5_11.q)=0 v(xarray0.xcell_5_11.qb)={vdd}
.ic v(xarray0.xcell_5_12.q)=0 v(xarray0.xcell_5_12.qb)={vdd}
.ic v(xarray0.xcell_5_13.q)=0 v(xarray0.xcell_5_13.qb)={vdd}
.ic v(xarray0.xcell_5_14.q)=0 v(xarray0.xcell_5_14.qb)={vdd}
.ic v(xarray0.xcell_5_15.q)=0 v(xarray0.xcell_5_15.qb)={vdd}
.ic v(xarray0.xcell_6_0.q)=0 v(xarray0.xcell_6_0.qb)={vdd}
.ic v(xarray0.xcell_6_1.q)=0 v(xarray0.xcell_6_1.qb)={vdd}
.ic v(xarray0.xcell_6_2.q)=0 v(xarray0.xcell_6_2.qb)={vdd}
.ic v(xarray0.xcell_6_3.q)=0 v(xarray0.xcell_6_3.qb)={vdd}
.ic v(xarray0.xcell_6_4.q)=0 v(xarray0.xcell_6_4.qb)={vdd}
.ic v(xarray0.xcell_6_5.q)=0 v(xarray0.xcell_6_5.qb)={vdd}
.ic v(xarray0.xcell_6_6.q)=0 v(xarray0.xcell_6_6.qb)={vdd}
.ic v(xarray0.xcell_6_7.q)=0 v(xarray0.xcell_6_7.qb)={vdd}
.ic v(xarray0.xcell_6_8.q)=0 v(xarray0.xcell_6_8.qb)={vdd}
.ic v(xarray0.xcell_6_9.q)=0 v(xarray0.xcell_6_9.qb)={vdd}
.ic v(xarray0.xcell_6_10.q)=0 v(xarray0.xcell_6_10.qb)={vdd}
.ic v(xarray0.xcell_6_11.q)=0 v(xarray0.xcell_6_11.qb)={vdd}
.ic v(xarray0.xcell_6_12.q)=0 v(xarray0.xcell_6_12.qb)={vdd}
.ic v(xarray0.xcell_6_13.q)=0 v(xarray0.xcell_6_13.qb)={vdd}
.ic v(xarray0.xcell_6_14.q)=0 v(xarray0.xcell_6_14.qb)={vdd}
.ic v(xarray0.xcell_6_15.q)=0 v(xarray0.xcell_6_15.qb)={vdd}
.ic v(xarray0.xcell_7_0.q)=0 v(xarray0.xcell_7_0.qb)={vdd}
.ic v(xarray0.xcell_7_1.q)=0 v(xarray0.xcell_7_1.qb)={vdd}
.ic v(xarray0.xcell_7_2.q)=0 v(xarray0.xcell_7_2.qb)={vdd}
.ic v(xarray0.xcell_7_3.q)=0 v(xarray0.xcell_7_3.qb)={vdd}
.ic v(xarray0.xcell_7_4.q)=0 v(xarray0.xcell_7_4.qb)={vdd}
.ic v(xarray0.xcell_7_5.q)=0 v(xarray0.xcell_7_5.qb)={vdd}
.ic v(xarray0.xcell_7_6.q)=0 v(xarray0.xcell_7_6.qb)={vdd}
.ic v(xarray0.xcell_7_7.q)=0 v(xarray0.xcell_7_7.qb)={vdd}
.ic v(xarray0.xcell_7_8.q)=0 v(xarray0.xcell_7_8.qb)={vdd}
.ic v(xarray0.xcell_7_9.q)=0 v(xarray0.xcell_7_9.qb)={vdd}
.ic v(xarray0.xcell_7_10.q)=0 v(xarray0.xcell_7_10.qb)={vdd}
.ic v(xarray0.xcell_7_11.q)=0 v(xarray0.xcell_7_11.qb)={vdd}
.ic v(xarray0.xcell_7_12.q)=0 v(xarray0.xcell_7_12.qb)={vdd}
.ic v(xarray0.xcell_7_13.q)=0 v(xarray0.xcell_7_13.qb)={vdd}
.ic v(xarray0.xcell_7_14.q)=0 v(xarray0.xcell_7_14.qb)={vdd}
.ic v(xarray0.xcell_7_15.q)=0 v(xarray0.xcell_7_15.qb)={vdd}
.ic v(xarray0.xcell_8_0.q)=0 v(xarray0.xcell_8_0.qb)={vdd}
.ic v(xarray0.xcell_8_1.q)=0 v(xarray0.xcell_8_1.qb)={vdd}
.ic v(xarray0.xcell_8_2.q)=0 v(xarray0.xcell_8_2.qb)={vdd}
.ic v(xarray0.xcell_8_3.q)=0 v(xarray0.xcell_8_3.qb)={vdd}
.ic v(xarray0.xcell_8_4.q)=0 v(xarray0.xcell_8_4.qb)={vdd}
.ic v(xarray0.xcell_8_5.q)=0 v(xarray0.xcell_8_5.qb)={vdd}
.ic v(xarray0.xcell_8_6.q)=0 v(xarray0.xcell_8_6.qb)={vdd}
.ic v(xarray0.xcell_8_7.q)=0 v(xarray0.xcell_8_7.qb)={vdd}
.ic v(xarray0.xcell_8_8.q)=0 v(xarray0.xcell_8_8.qb)={vdd}
.ic v(xarray0.xcell_8_9.q)=0 v(xarray0.xcell_8_9.qb)={vdd}
.ic v(xarray0.xcell_8_10.q)=0 v(xarray0.xcell_8_10.qb)={vdd}
.ic v(xarray0.xcell_8_11.q)=0 v(xarray0.xcell_8_11.qb)={vdd}
.ic v(xarray0.xcell_8_12.q)=0 v(xarray0.xcell_8_12.qb)={vdd}
.ic v(xarray0.xcell_8_13.q)=0 v(xarray0.xcell_8_13.qb)={vdd}
.ic v(xarray0.xcell_8_14.q)=0 v(xarray0.xcell_8_14.qb)={vdd}
.ic v(xarray0.xcell_8_15.q)=0 v(xarray0.xcell_8_15.qb)={vdd}
.ic v(xarray0.xcell_9_0.q)=0 v(xarray0.xcell_9_0.qb)={vdd}
.ic v(xarray0.xcell_9_1.q)=0 v(xarray0.xcell_9_1.qb)={vdd}
.ic v(xarray0.xcell_9_2.q)=0 v(xarray0.xcell_9_2.qb)={vdd}
.ic v(xarray0.xcell_9_3.q)=0 v(xarray0.xcell_9_3.qb)={vdd}
.ic v(xarray0.xcell_9_4.q)=0 v(xarray0.xcell_9_4.qb)={vdd}
.ic v(xarray0.xcell_9_5.q)=0 v(xarray0.xcell_9_5.qb)={vdd}
.ic v(xarray0.xcell_9_6.q)=0 v(xarray0.xcell_9_6.qb)={vdd}
.ic v(xarray0.xcell_9_7.q)=0 v(xarray0.xcell_9_7.qb)={vdd}
.ic v(xarray0.xcell_9_8.q)=0 v(xarray0.xcell_9_8.qb)={vdd}
.ic v(xarray0.xcell_9_9.q)=0 v(xarray0.xcell_9_9.qb)={vdd}
.ic v(xarray0.xcell_9_10.q)=0 v(xarray0.xcell_9_10.qb)={vdd}
.ic v(xarray0.xcell_9_11.q)=0 v(xarray0.xcell_9_11.qb)={vdd}
.ic v(xarray0.xcell_9_12.q)=0 v(xarray0.xcell_9_12.qb)={vdd}
.ic v(xarray0.xcell_9_13.q)=0 v(xarray0.xcell_9_13.qb)={vdd}
.ic v(xarray0.xcell_9_14.q)=0 v(xarray0.xcell_9_14.qb)={vdd}
.ic v(xarray0.xcell_9_15.q)=0 v(xarray0.xcell_9_15.qb)={vdd}
.ic v(xarray0.xcell_10_0.q)=0 v(xarray0.xcell_10_0.qb)={vdd}
.ic v(xarray0.xcell_10_1.q)=0 v(xarray0.xcell_10_1.qb)={vdd}
.ic v(xarray0.xcell_10_2.q)=0 v(xarray0.xcell_10_2.qb)={vdd}
.ic v(xarray0.xcell_10_3.q)=0 v(xarray0.xcell_10_3.qb)={vdd}
.ic v(xarray0.xcell_10_4.q)=0 v(xarray0.xcell_10_4.qb)={vdd}
.ic v(xarray0.xcell_10_5.q)=0 v(xarray0.xcell_10_5.qb)={vdd}
.ic v(xarray0.xcell_10_6.q)=0 v(xarray0.xcell_10_6.qb)={vdd}
.ic v(xarray0.xcell_10_7.q)=0 v(xarray0.xcell_10_7.qb)={vdd}
.ic v(xarray0.xcell_10_8.q)=0 v(xarray0.xcell_10_8.qb)={vdd}
.ic v(xarray0.xcell_10_9.q)=0 v(xarray0.xcell_10_9.qb)={vdd}
.ic v(xarray0.xcell_10_10.q)=0 v(xarray0.xcell_10_10.qb)={vdd}
.ic v(xarray0.xcell_10_11.q)=0 v(xarray0.xcell_10_11.qb)={vdd}
.ic v(xarray0.xcell_10_12.q)=0 v(xarray0.xcell_10_12.qb)={vdd}
.ic v(xarray0.xcell_10_13.q)=0 v(xarray0.xcell_10_13.qb)={vdd}
.ic v(xarray0.xcell_10_14.q)=0 v(xarray0.xcell_10_14.qb)={vdd}
.ic v(xarray0.xcell_10_15.q)=0 v(xarray0.xcell_10_15.qb)={vdd}
.ic v(xarray0.xcell_11_0.q)=0 v(xarray0.xcell_11_0.qb)={vdd}
.ic v(xarray0.xcell_11_1.q)=0 v(xarray0.xcell_11_1.qb)={vdd}
.ic v(xarray0.xcell_11_2.q)=0 v(xarray0.xcell_11_2.qb)={vdd}
.ic v(xarray0.xcell_11_3.q)=0 v(xarray0.xcell_11_3.qb)={vdd}
.ic v(xarray0.xcell_11_4.q)=0 v(xarray0.xcell_11_4.qb)={vdd}
.ic v(xarray0.xcell_11_5.q)=0 v(xarray0.xcell_11_5.qb)={vdd}
.ic v(xarray0.xcell_11_6.q)=0 v(xarray0.xcell_11_6.qb)={vdd}
.ic v(xarray0.xcell_11_7.q)=0 v(xarray0.xcell_11_7.qb)={vdd}
.ic v(xarray0.xcell_11_8.q)=0 v(xarray0.xcell_11_8.qb)={vdd}
.ic v(xarray0.xcell_11_9.q)=0 v(xarray0.xcell_11_9.qb)={vdd}
.ic v(xarray0.xcell_11_10.q)=0 v(xarray0.xcell_11_10.qb)={vdd}
.ic v(xarray0.xcell_11_11.q)=0 v(xarray0.xcell_11_11.qb)={vdd}
.ic v(xarray0.xcell_11_12.q)=0 v(xarray0.xcell_11_12.qb)={vdd}
.ic v(xarray0.xcell_11_13.q)=0 v(xarray0.xcell_11_13.qb)={vdd}
.ic v(xarray0.xcell_11_14.q)=0 v(xarray0.xcell_11_14.qb)={vdd}
.ic v(xarray0.xcell_11_15.q)=0 v(xarray0.xcell_11_15.qb)={vdd}
.ic v(xarray0.xcell_12_0.q)=0 v(xarray0.xcell_12_0.qb)={vdd}
.ic v(xarray0.xcell_12_1.q)=0 v(xarray0.xcell_12_1.qb)={vdd}
.ic v(xarray0.xcell_12_2.q)=0 v(xarray0.xcell_12_2.qb)={vdd}
.ic v(xarray0.xcell_12_3.q)=0 v(xarray0.xcell_12_3.qb)={vdd}
.ic v(xarray0.xcell_12_4.q)=0 v(xarray0.xcell_12_4.qb)={vdd}
.ic v(xarray0.xcell_12_5.q)=0 v(xarray0.xcell_12_5.qb)={vdd}
.ic v(xarray0.xcell_12_6.q)=0 v(xarray0.xcell_12_6.qb)={vdd}
.ic v(xarray0.xcell_12_7.q)=0 v(xarray0.xcell_12_7.qb)={vdd}
.ic v(xarray0.xcell_12_8.q)=0 v(xarray0.xcell_12_8.qb)={vdd}
.ic v(xarray0.xcell_12_9.q)=0 v(xarray0.xcell_12_9.qb)={vdd}
.ic v(xarray0.xcell_12_10.q)=0 v(xarray0.xcell_12_10.qb)={vdd}
.ic v(xarray0.xcell_12_11.q)=0 v(xarray0.xcell_12_11.qb)={vdd}
.ic v(xarray0.xcell_12_12.q)=0 v(xarray0.xcell_12_12.qb)={vdd}
.ic v(xarray0.xcell_12_13.q)=0 v(xarray0.xcell_12_13.qb)={vdd}
.ic v(xarray0.xcell_12_14.q)=0 v(xarray0.xcell_12_14.qb)={vdd}
.ic v(xarray0.xcell_12_15.q)=0 v(xarray0.xcell_12_15.qb)={vdd}
.ic v(xarray0.xcell_13_0.q)=0 v(xarray0.xcell_13_0.qb)={vdd}
.ic v(xarray0.xcell_13_1.q)=0 v(xarray0.xcell_13_1.qb)={vdd}
.ic v(xarray0.xcell_13_2.q)=0 v(xarray0.xcell_13_2.qb)={vdd}
.ic v(xarray0.xcell_13_3.q)=0 v(xarray0.xcell_13_3.qb)={vdd}
.ic v(xarray0.xcell_13_4.q)=0 v(xarray0.xcell_13_4.qb)={vdd}
.ic v(xarray0.xcell_13_5.q)=0 v(xarray0.xcell_13_5.qb)={vdd}
.ic v(xarray0.xcell_13_6.q)=0 v(xarray0.xcell_13_6.qb)={vdd}
.ic v(xarray0.xcell_13_7.q)=0 v(xarray0.xcell_13_7.qb)={vdd}
.ic v(xarray0.xcell_13_8.q)=0 v(xarray0.xcell_13_8.qb)={vdd}
.ic v(xarray0.xcell_13_9.q)=0 v(xarray0.xcell_13_9.qb)={vdd}
.ic v(xarray0.xcell_13_10.q)=0 v(xarray0.xcell_13_10.qb)={vdd}
.ic v(xarray0.xcell_13_11.q)=0 v(xarray0.xcell_13_11.qb)={vdd}
.ic v(xarray0.xcell_13_12.q)=0 v(xarray0.xcell_13_12.qb)={vdd}
.ic v(xarray0.xcell_13_13.q)=0 v(xarray0.xcell_13_13.qb)={vdd}
.ic v(xarray0.xcell_13_14.q)=0 v(xarray0.xcell_13_14.qb)={vdd}
.ic v(xarray0.xcell_13_15.q)=0 v(xarray0.xcell_13_15.qb)={vdd}
.ic v(xarray0.xcell_14_0.q)=0 v(xarray0.xcell_14_0.qb)={vdd}
.ic v(xarray0.xcell_14_1.q)=0 v(xarray0.xcell_14_1.qb)={vdd}
.ic v(xarray0.xcell_14_2.q)=0 v(xarray0.xcell_14_2.qb)={vdd}
.ic v(xarray0.xcell_14_3.q)=0 v(xarray0.xcell_14_3.qb)={vdd}
.ic v(xarray0.xcell_14_4.q)=0 v(xarray0.xcell_14_4.qb)={vdd}
.ic v(xarray0.xcell_14_5.q)=0 v(xarray0.xcell_14_5.qb)={vdd}
.ic v(xarray0.xcell_14_6.q)=0 v(xarray0.xcell_14_6.qb)={vdd}
.ic v(xarray0.xcell_14_7.q)=0 v(xarray0.xcell_14_7.qb)={vdd}
.ic v(xarray0.xcell_14_8.q)=0 v(xarray0.xcell_14_8.qb)={vdd}
.ic v(xarray0.xcell_14_9.q)=0 v(xarray0.xcell_14_9.qb)={vdd}
.ic v(xarray0.xcell_14_10.q)=0 v(xarray0.xcell_14_10.qb)={vdd}
.ic v(xarray0.xcell_14_11.q)=0 v(xarray0.xcell_14_11.qb)={vdd}
.ic v(xarray0.xcell_14_12.q)=0 v(xarray0.xcell_14_12.qb)={vdd}
.ic v(xarray0.xcell_14_13.q)=0 v(xarray0.xcell_14_13.qb)={vdd}
.ic v(xarray0.xcell_14_14.q)=0 v(xarray0.xcell_14_14.qb)={vdd}
.ic v(xarray0.xcell_14_15.q)=0 v(xarray0.xcell_14_15.qb)={vdd}
.ic v(xarray0.xcell_15_0.q)=0 v(xarray0.xcell_15_0.qb)={vdd}
.ic v(xarray0.xcell_15_1.q)=0 v(xarray0.xcell_15_1.qb)={vdd}
.ic v(xarray0.xcell_15_2.q)=0 v(xarray0.xcell_15_2.qb)={vdd}
.ic v(xarray0.xcell_15_3.q)=0 v(xarray0.xcell_15_3.qb)={vdd}
.ic v(xarray0.xcell_15_4.q)=0 v(xarray0.xcell_15_4.qb)={vdd}
.ic v(xarray0.xcell_15_5.q)=0 v(xarray0.xcell_15_5.qb)={vdd}
.ic v(xarray0.xcell_15_6.q)=0 v(xarray0.xcell_15_6.qb)={vdd}
.ic v(xarray0.xcell_15_7.q)=0 v(xarray0.xcell_15_7.qb)={vdd}
.ic v(xarray0.xcell_15_8.q)=0 v(xarray0.xcell_15_8.qb)={vdd}
.ic v(xarray0.xcell_15_9.q)=0 v(xarray0.xcell_15_9.qb)={vdd}
.ic v(xarray0.xcell_15_10.q)=0 v(xarray0.xcell_15_10.qb)={vdd}
.ic v(xarray0.xcell_15_11.q)=0 v(xarray0.xcell_15_11.qb)={vdd}
.ic v(xarray0.xcell_15_12.q)=0 v(xarray0.xcell_15_12.qb)={vdd}
.ic v(xarray0.xcell_15_13.q)=0 v(xarray0.xcell_15_13.qb)={vdd}
.ic v(xarray0.xcell_15_14.q)=0 v(xarray0.xcell_15_14.qb)={vdd}
.ic v(xarray0.xcell_15_15.q)=0 v(xarray0.xcell_15_15.qb)={vdd}

* array storing all 1, with its row assists, write drivers and latch ground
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
.ic v(xarray1.xcell_0_0.q)={vdd} v(xarray1.xcell_0_0.qb)=0
.ic v(xarray1.xcell_0_1.q)={vdd} v(xarray1.xcell_0_1.qb)=0
.ic v(xarray1.xcell_0_2.q)={vdd} v(xarray1.xcell_0_2.qb)=0
.ic v(xarray1.xcell_0_3.q)={vdd} v(xarray1.xcell_0_3.qb)=0
.ic v(xarray1.xcell_0_4.q)={vdd} v(xarray1.xcell_0_4.qb)=0
.ic v(xarray1.xcell_0_5.q)={vdd} v(xarray1.xcell_0_5.qb)=0
.ic v(xarray1.xcell_0_6.q)={vdd} v(xarray1.xcell_0_6.qb)=0
.ic v(xarray1.xcell_0_7.q)={vdd} v(xarray1.xcell_0_7.qb)=0
.ic v(xarray1.xcell_0_8.q)={vdd} v(xarray1.xcell_0_8.qb)=0
.ic v(xarray1.xcell_0_9.q)={vdd} v(xarray1.xcell_0_9.qb)=0
.ic v(xarray1.xcell_0_10.q)={vdd} v(xarray1.xcell_0_10.qb)=0
.ic v(xarray1.xcell_0_11.q)={vdd} v(xarray1.xcell_0_11.qb)=0
.ic v(xarray1.xcell_0_12.q)={vdd} v(xarray1.xcell_0_12.qb)=0
.ic v(xarray1.xcell_0_13.q)={vdd} v(xarray1.xcell_0_13.qb)=0
.ic v(xarray1.xcell_0_14.q)={vdd} v(xarray1.xcell_0_14.qb)=0
.ic v(xarray1.xcell_0_15.q)={vdd} v(xarray1.xcell_0_15.qb)=0
.ic v(xarray1.xcell_1_0.q)={vdd} v(xarray1.xcell_1_0.qb)=0
.ic v(xarray1.xcell_1_1.q)={vdd} v(xarray1.xcell_1_1.qb)=0
.ic v(xarray1.xcell_1_2.q)={vdd} v(xarray1.xcell_1_2.qb)=0
.ic v(xarray1.xcell_1_3.q)={vdd} v(xarray1.xcell_1_3.qb)=0
.ic v(xarray1.xcell_1_4.q)={vdd} v(xarray1.xcell_1_4.qb)=0
.ic v(xarray1.xcell_1_5.q)={vdd} v(xarray1.xcell_1_5.qb)=0
.ic v(xarray1.xcell_1_6.q)={vdd} v(xarray1.xcell_1_6.qb)=0
.ic v(xarray1.xcell_1_7.q)={vdd} v(xarray1.xcell_1_7.qb)=0
.ic v(xarray1.xcell_1_8.q)={vdd} v(xarray1.xcell_1_8.qb)=0
.ic v(xarray1.xcell_1_9.q)={vdd} v(xarray1.xcell_1_9.qb)=0
.ic v(xarray1.xcell_1_10.q)={vdd} v(xarray1.xcell_1_10.qb)=0
.ic v(xarray1.xcell_1_11.q)={vdd} v(xarray1.xcell_1_11.qb)=0
.ic v(xarray1.xcell_1_12.q)={vdd} v(xarray1.xcell_1_12.qb)=0
.ic v(xarray1.xcell_1_13.q)={vdd} v(xarray1.xcell_1_13.qb)=0
.ic v(xarray1.xcell_1_14.q)={vdd} v(xarray1.xcell_1_14.qb)=0
.ic v(xarray1.xcell_1_15.q)={vdd} v(xarray1.xcell_1_15.qb)=0
.ic v(xarray1.xcell_2_0.q)={vdd} v(xarray1.xcell_2_0.qb)=0
.ic v(xarray1.xcell_2_1.q)={vdd} v(xarray1.xcell_2_1.qb)=0
.ic v(xarray1.xcell_2_2.q)={vdd} v(xarray1.xcell_2_2.qb)=0
.ic v(xarray1.xcell_2_3.q)={vdd} v(xarray1.xcell_2_3.qb)=0
.ic v(xarray1.xcell_2_4.q)={vdd} v(xarray1.xcell_2_4.qb)=0
.ic v(xarray1.xcell_2_5.q)={vdd} v(xarray1.xcell_2_5.qb)=0
.ic v(xarray1.xcell_2_6.q)={vdd} v(xarray1.xcell_2_6.qb)=0
.ic v(xarray1.xcell_2_7.q)={vdd} v(xarray1.xcell_2_7.qb)=0
.ic v(xarray1.xcell_2_8.q)={vdd} v(xarray1.xcell_2_8.qb)=0
.ic v(xarray1.xcell_2_9.q)={vdd} v(xarray1.xcell_2_9.qb)=0
.ic v(xarray1.xcell_2_10.q)={vdd} v(xarray1.xcell_2_10.qb)=0
.ic v(xarray1.xcell_2_11.q)={vdd} v(xarray1.xcell_2_11.qb)=0
.ic v(xarray1.xcell_2_12.q)={vdd} v(xarray1.xcell_2_12.qb)=0
.ic v(xarray1.xcell_2_13.q)={vdd} v(xarray1.xcell_2_13.qb)=0
.ic v(xarray1.xcell_2_14.q)={vdd} v(xarray1.xcell_2_14.qb)=0
.ic v(xarray1.xcell_2_15.q)={vdd} v(xarray1.xcell_2_15.qb)=0
.ic v(xarray1.xcell_3_0.q)={vdd} v(xarray1.xcell_3_0.qb)=0
.ic v(xarray1.xcell_3_1.q)={vdd} v(xarray1.xcell_3_1.qb)=0
.ic v(xarray1.xcell_3_2.q)={vdd} v(xarray1.xcell_3_2.qb)=0
.ic v(xarray1.xcell_3_3.q)={vdd} v(xarray1.xcell_3_3.qb)=0
.ic v(xarray1.xcell_3_4.q)={vdd} v(xarray1.xcell_3_4.qb)=0
.ic v(xarray1.xcell_3_5.q)={vdd} v(xarray1.xcell_3_5.qb)=0
.ic v(xarray1.xcell_3_6.q)={vdd} v(xarray1.xcell_3_6.qb)=0
.ic v(xarray1.xcell_3_7.q)={vdd} v(xarray1.xcell_3_7.qb)=0
.ic v(xarray1.xcell_3_8.q)={vdd} v(xarray1.xcell_3_8.qb)=0
.ic v(xarray1.xcell_3_9.q)={vdd} v(xarray1.xcell_3_9.qb)=0
.ic v(xarray1.xcell_3_10.q)={vdd} v(xarray1.xcell_3_10.qb)=0
.ic v(xarray1.xcell_3_11.q)={vdd} v(xarray1.xcell_3_11.qb)=0
.ic v(xarray1.xcell_3_12.q)={vdd} v(xarray1.xcell_3_12.qb)=0
.ic v(xarray1.xcell_3_13.q)={vdd} v(xarray1.xcell_3_13.qb)=0
.ic v(xarray1.xcell_3_14.q)={vdd} v(xarray1.xcell_3_14.qb)=0
.ic v(xarray1.xcell_3_15.q)={vdd} v(xarray1.xcell_3_15.qb)=0
.ic v(xarray1.xcell_4_0.q)={vdd} v(xarray1.xcell_4_0.qb)=0
.ic v(xarray1.xcell_4_1.q)={vdd} v(xarray1.xcell_4_1.qb)=0
.ic v(xarray1.xcell_4_2.q)={vdd} v(xarray1.xcell_4_2.qb)=0
.ic v(xarray1.xcell_4_3.q)={vdd} v(xarray1.xcell_4_3.qb)=0
.ic v(xarray1.xcell_4_4.q)={vdd} v(xarray1.xcell_4_4.qb)=0
.ic v(xarray1.xcell_4_5.q)={vdd} v(xarray1.xcell_4_5.qb)=0
.ic v(xarray1.xcell_4_6.q)={vdd} v(xarray1.xcell_4_6.qb)=0
.ic v(xarray1.xcell_4_7.q)={vdd} v(xarray1.xcell_4_7.qb)=0
.ic v(xarray1.xcell_4_8.q)={vdd} v(xarray1.xcell_4_8.qb)=0
.ic v(xarray1.xcell_4_9.q)={vdd} v(xarray1.xcell_4_9.qb)=0
.ic v(xarray1.xcell_4_10.q)={vdd} v(xarray1.xcell_4_10.qb)=0
.ic v(xarray1.xcell_4_11.q)={vdd} v(xarray1.xcell_4_11.qb)=0
.ic v(xarray1.xcell_4_12.q)={vdd} v(xarray1.xcell_4_12.qb)=0
.ic v(xarray1.xcell_4_13.q)={vdd} v(xarray1.xcell_4_13.qb)=0
.ic v(xarray1.xcell_4_14.q)={vdd} v(xarray1.xcell_4_14.qb)=0
.ic v(xarray1.xcell_4_15.q)={vdd} v(xarray1.xcell_4_15.qb)=0
.ic v(xarray1.xcell_5_0.q)={vdd} v(xarray1.xcell_5_0.qb)=0
.ic v(xarray1.xcell_5_1.q)={vdd} v(xarray1.xcell_5_1.qb)=0
.ic v(xarray1.xcell_5_2.q)={vdd} v(xarray1.xcell_5_2.qb)=0
.ic v(xarray1.xcell_5_3.q)={vdd} v(xarray1.xcell_5_3.qb)=0
.ic v(xarray1.xcell_5_4.q)={vdd} v(xarray1.xcell_5_4.qb)=0
.ic v(xarray1.xcell_5_5.q)={vdd} v(xarray1.xcell_5_5.qb)=0
.ic v(xarray1.xcell_5_6.q)={vdd} v(xarray1.xcell_5_6.qb)=0
.ic v(xarray1.xcell_5_7.q)={vdd} v(xarray1.xcell_5_7.qb)=0
.ic v(xarray1.xcell_5_8.q)={vdd} v(xarray1.xcell_5_8.qb)=0
.ic v(xarray1.xcell_5_9.q)={vdd} v(xarray1.xcell_5_9.qb)=0
.ic v(xarray1.xcell_5_10.q)={vdd} v(xarray1.xcell_5_10.qb)=0
.ic v(xarray1.xcell_5_11.q)={vdd} v(xarray1.xcell_5_11.qb)=0
.ic v(xarray1.xcell_5_12.q)={vdd} v(xarray1.xcell_5_12.qb)=0
.ic v(xarray1.xcell_5_13.q)={vdd} v(xarray1.xcell_5_13.qb)=0
.ic v(xarray1.xcell_5_14.q)={vdd} v(xarray1.xcell_5_14.qb)=0
.ic v(xarray1.xcell_5_15.q)={vdd} v(xarray1.xcell_5_15.qb)=0
.ic v(xarray1.xcell_6_0.q)={vdd} v(xarray1.xcell_6_0.qb)=0
.ic v(xarray1.xcell_6_1.q)={vdd} v(xarray1.xcell_6_1.qb)=0
.ic v(xarray1.xcell_6_2.q)={vdd} v(xarray1.xcell_6_2.qb)=0
.ic v(xarray1.xcell_6_3.q)={vdd} v(xarray1.xcell_6_3.qb)=0
.ic v(xarray1.xcell_6_4.q)={vdd} v(xarray1.xcell_6_4.qb)=0
.ic v(xarray1.xcell_6_5.q)={vdd} v(xarray1.xcell_6_5.qb)=0
.ic v(xarray1.xcell_6_6.q)={vdd} v(xarray1.xcell_6_6.qb)=0
.ic v(xarray1.xcell_6_7.q)={vdd} v(xarray1.xcell_6_7.qb)=0
.ic v(xarray1.xcell_6_8.q)={vdd} v(xarray1.xcell_6_8.qb)=0
.ic v(xarray1.xcell_6_9.q)={vdd} v(xarray1.xcell_6_9.qb)=0
.ic v(xarray1.xcell_6_10.q)={vdd} v(xarray1.xcell_6_10.qb)=0
.ic v(xarray1.xcell_6_11.q)={vdd} v(xarray1.xcell_6_11.qb)=0
.ic v(xarray1.xcell_6_12.q)={vdd} v(xarray1.xcell_6_12.qb)=0
.ic v(xarray1.xcell_6_13.q)={vdd} v(xarray1.xcell_6_13.qb)=0
.ic v(xarray1.xcell_6_14.q)={vdd} v(xarray1.xcell_6_14.qb)=0
.ic v(xarray1.xcell_6_15.q)={vdd} v(xarray1.xcell_6_15.qb)=0
.ic v(xarray1.xcell_7_0.q)={vdd} v(xarray1.xcell_7_0.qb)=0
.ic v(xarray1.xcell_7_1.q)={vdd} v(xarray1.xcell_7_1.qb)=0
.ic v(xarray1.xcell_7_2.q)={vdd} v(xarray1.xcell_7_2.qb)=0
.ic v(xarray1.xcell_7_3.q)={vdd} v(xarray1.xcell_7_3.qb)=0
.ic v(xarray1.xcell_7_4.q)={vdd} v(xarray1.xcell_7_4.qb)=0
.ic v(xarray1.xcell_7_5.q)={vdd} v(xarray1.xcell_7_5.qb)=0
.ic v(xarray1.xcell_7_6.q)={vdd} v(xarray1.xcell_7_6.qb)=0
.ic v(xarray1.xcell_7_7.q)={vdd} v(xarray1.xcell_7_7.qb)=0
.ic v(xarray1.xcell_7_8.q)={vdd} v(xarray1.xcell_7_8.qb)=0
.ic v(xarray1.xcell_7_9.q)={vdd} v(xarray1.xcell_7_9.qb)=0
.ic v(xarray1.xcell_7_10.q)={vdd} v(xarray1.xcell_7_10.qb)=0
.ic v(xarray1.xcell_7_11.q)={vdd} v(xarray1.xcell_7_11.qb)=0
.ic v(xarray1.xcell_7_12.q)={vdd} v(xarray1.xcell_7_12.qb)=0
.ic v(xarray1.xcell_7_13.q)={vdd} v(xarray1.xcell_7_13.qb)=0
.ic v(xarray1.xcell_7_14.q)={vdd} v(xarray1.xcell_7_14.qb)=0
.ic v(xarray1.xcell_7_15.q)={vdd} v(xarray1.xcell_7_15.qb)=0
.ic v(xarray1.xcell_8_0.q)={vdd} v(xarray1.xcell_8_0.qb)=0
.ic v(xarray1.xcell_8_1.q)={vdd} v(xarray1.xcell_8_1.qb)=0
.ic v(xarray1.xcell_8_2.q)={vdd} v(xarray1.xcell_8_2.qb)=0
.ic v(xarray1.xcell_8_3.q)={vdd} v(xarray1.xcell_8_3.qb)=0
.ic v(xarray1.xcell_8_4.q)={vdd} v(xarray1.xcell_8_4.qb)=0
.ic v(xarray1.xcell_8_5.q)={vdd} v(xarray1.xcell_8_5.qb)=0
.ic v(xarray1.xcell_8_6.q)={vdd} v(xarray1.xcell_8_6.qb)=0
.ic v(xarray1.xcell_8_7.q)={vdd} v(xarray1.xcell_8_7.qb)=0
.ic v(xarray1.xcell_8_8.q)={vdd} v(xarray1.xcell_8_8.qb)=0
.ic v(xarray1.xcell_8_9.q)={vdd} v(xarray1.xcell_8_9.qb)=0
.ic v(xarray1.xcell_8_10.q)={vdd} v(xarray1.xcell_8_10.qb)=0
.ic v(xarray1.xcell_8_11.q)={vdd} v(xarray1.xcell_8_11.qb)=0
.ic v(xarray1.xcell_8_12.q)={vdd} v(xarray1.xcell_8_12.qb)=0
.ic v(xarray1.xcell_8_13.q)={vdd} v(xarray1.xcell_8_13.qb)=0
.ic v(xarray1.xcell_8_14.q)={vdd} v(xarray1.xcell_8_14.qb)=0
.ic v(xarray1.xcell_8_15.q)={vdd} v(xarray1.xcell_8_15.qb)=0
.ic v(xarray1.xcell_9_0.q)={vdd} v(xarray1.xcell_9_0.qb)=0
.ic v(xarray1.xcell_9_1.q)={vdd} v(xarray1.xcell_9_1.qb)=0
.ic v(xarray1.xcell_9_2.q)={vdd} v(xarray1.xcell_9_2.qb)=0
.ic v(xarray1.xcell_9_3.q)={vdd} v(xarray1.xcell_9_3.qb)=0
.ic v(xarray1.xcell_9_4.q)={vdd} v(xarray1.xcell_9_4.qb)=0
.ic v(xarray1.xcell_9_5.q)={vdd} v(xarray1.xcell_9_5.qb)=0
.ic v(xarray1.xcell_9_6.q)={vdd} v(xarray1.xcell_9_6.qb)=0
.ic v(xarray1.xcell_9_7.q)={vdd} v(xarray1.xcell_9_7.qb)=0
.ic v(xarray1.xcell_9_8.q)={vdd} v(xarray1.xcell_9_8.qb)=0
.ic v(xarray1.xcell_9_9.q)={vdd} v(xarray1.xcell_9_9.qb)=0
.ic v(xarray1.xcell_9_10.q)={vdd} v(xarray1.xcell_9_10.qb)=0
.ic v(xarray1.xcell_9_11.q)={vdd} v(xarray1.xcell_9_11.qb)=0
.ic v(xarray1.xcell_9_12.q)={vdd} v(xarray1.xcell_9_12.qb)=0
.ic v(xarray1.xcell_9_13.q)={vdd} v(xarray1.xcell_9_13.qb)=0
.ic v(xarray1.xcell_9_14.q)={vdd} v(xarray1.xcell_9_14.qb)=0
.ic v(xarray1.xcell_9_15.q)={vdd} v(xarray1.xcell_9_15.qb)=0
.ic v(xarray1.xcell_10_0.q)={vdd} v(xarray1.xcell_10_0.qb)=0
.ic v(xarray1.xcell_10_1.q)={vdd} v(xarray1.xcell_10_1.qb)=0
.ic v(xarray1.xcell_10_2.q)={vdd} v(xarray1.xcell_10_2.qb)=0
.ic v(xarray1.xcell_10_3.q)={vdd} v(xarray1.xcell_10_3.qb)=0
.ic v(xarray1.xcell_10_4.q)={vdd} v(xarray1.xcell_10_4.qb)=0
.ic v(xarray1.xcell_10_5.q)={vdd} v(xarray1.xcell_10_5.qb)=0
.ic v(xarray1.xcell_10_6.q)={vdd} v(xarray1.xcell_10_6.qb)=0
.ic v(xarray1.xcell_10_7.q)={vdd} v(xarray1.xcell_10_7.qb)=0
.ic v(xarray1.xcell_10_8.q)={vdd} v(xarray1.xcell_10_8.qb)=0
.ic v(xarray1.xcell_10_9.q)={vdd} v(xarray1.xcell_10_9.qb)=0
.ic v(xarray1.xcell_10_10.q)={vdd} v(xarray1.xcell_10_10.qb)=0
.ic v(xarray1.xcell_10_11.q)={vdd} v(xarray1.xcell_10_11.qb)=0
.ic v(xarray1.xcell_10_12.q)={vdd} v(xarray1.xcell_10_12.qb)=0
.ic v(xarray1.xcell_10_13.q)={vdd} v(xarray1.xcell_10_13.qb)=0
.ic v(xarray1.xcell_10_14.q)={vdd} v(xarray1.xcell_10_14.qb)=0
.ic v(xarray1.xcell_10_15.q)={vdd} v(xarray1.xcell_10_15.qb)=0
.ic v(xarray1.xcell_11_0.q)={vdd} v(xarray1.xcell_11_0.qb)=0
.ic v(xarray1.xcell_11_1.q)={vdd} v(xarray1.xcell_11_1.qb)=0
.ic v(xarray1.xcell_11_2.q)={vdd} v(xarray1.xcell_11_2.qb)=0
.ic v(xarray1.xcell_11_3.q)={vdd} v(xarray1.xcell_11_3.qb)=0
.ic v(xarray1.xcell_11_4.q)={vdd} v(xarray1.xcell_11_4.qb)=0
.ic v(xarray1.xcell_11_5.q)={vdd} v(xarray1.xcell_11_5.qb)=0
.ic v(xarray1.xcell_11_6.q)={vdd} v(xarray1.xcell_11_6.qb)=0
.ic v(xarray1.xcell_11_7.q)={vdd} v(xarray1.xcell_11_7.qb)=0
.ic v(xarray1.xcell_11_8.q)={vdd} v(xarray1.xcell_11_8.qb)=0
.ic v(xarray1.xcell_11_9.q)={vdd} v(xarray1.xcell_11_9.qb)=0
.ic v(xarray1.xcell_11_10.q)={vdd} v(xarray1.xcell_11_10.qb)=0
.ic v(xarray1.xcell_11_11.q)={vdd} v(xarray1.xcell_11_11.qb)=0
.ic v(xarray1.xcell_11_12.q)={vdd} v(xarray1.xcell_11_12.qb)=0
.ic v(xarray1.xcell_11_13.q)={vdd} v(xarray1.xcell_11_13.qb)=0
.ic v(xarray1.xcell_11_14.q)={vdd} v(xarray1.xcell_11_14.qb)=0
.ic v(xarray1.xcell_11_15.q)={vdd} v(xarray1.xcell_11_15.qb)=0
.ic v(xarray1.xcell_12_0.q)={vdd} v(xarray1.xcell_12_0.qb)=0
.ic v(xarray1.xcell_12_1.q)={vdd} v(xarray1.xcell_12_1.qb)=0
.ic v(xarray1.xcell_12_2.q)={vdd} v(xarray1.xcell_12_2.qb)=0
.ic v(xarray1.xcell_12_3.q)={vdd} v(xarray1.xcell_12_3.qb)=0
.ic v(xarray1.xcell_12_4.q)={vdd} v(xarray1.xcell_12_4.qb)=0
.ic v(xarray1.xcell_12_5.q)={vdd} v(xarray1.xcell_12_5.qb)=0
.ic v(xarray1.xcell_12_6.q)={vdd} v(xarray1.xcell_12_6.qb)=0
.ic v(xarray1.xcell_12_7.q)={vdd} v(xarray1.xcell_12_7.qb)=0
.ic v(xarray1.xcell_12_8.q)={vdd} v(xarray1.xcell_12_8.qb)=0
.ic v(xarray1.xcell_12_9.q)={vdd} v(xarray1.xcell_12_9.qb)=0
.ic v(xarray1.xcell_12_10.q)={vdd} v(xarray1.xcell_12_10.qb)=0
.ic v(xarray1.xcell_12_11.q)={vdd} v(xarray1.xcell_12_11.qb)=0
.ic v(xarray1.xcell_12_12.q)={vdd} v(xarray1.xcell_12_12.qb)=0
.ic v(xarray1.xcell_12_13.q)={vdd} v(xarray1.xcell_12_13.qb)=0
.ic v(xarray1.xcell_12_14.q)={vdd} v(xarray1.xcell_12_14.qb)=0
.ic v(xarray1.xcell_12_15.q)={vdd} v(xarray1.xcell_12_15.qb)=0
.ic v(xarray1.xcell_13_0.q)={vdd} v(xarray1.xcell_13_0.qb)=0
.ic v(xarray1.xcell_13_1.q)={vdd} v(xarray1.xcell_13_1.qb)=0
.ic v(xarray1.xcell_13_2.q)={vdd} v(xarray1.xcell_13_2.qb)=0
.ic v(xarray1.xcell_13_3.q)={vdd} v(xarray1.xcell_13_3.qb)=0
.ic v(xarray1.xcell_13_4.q)={vdd} v(xarray1.xcell_13_4.qb)=0
.ic v(xarray1.xcell_13_5.q)={vdd} v(xarray1.xcell_13_5.qb)=0
.ic v(xarray1.xcell_13_6.q)={vdd} v(xarray1.xcell_13_6.qb)=0
.ic v(xarray1.xcell_13_7.q)={vdd} v(xarray1.xcell_13_7.qb)=0
.ic v(xarray1.xcell_13_8.q)={vdd} v(xarray1.xcell_13_8.qb)=0
.ic v(xarray1.xcell_13_9.q)={vdd} v(xarray1.xcell_13_9.qb)=0
.ic v(xarray1.xcell_13_10.q)={vdd} v(xarray1.xcell_13_10.qb)=0
.ic v(xarray1.xcell_13_11.q)={vdd} v(xarray1.xcell_13_11.qb)=0
.ic v(xarray1.xcell_13_12.q)={vdd} v(xarray1.xcell_13_12.qb)=0
.ic v(xarray1.xcell_13_13.q)={vdd} v(xarray1.xcell_13_13.qb)=0
.ic v(xarray1.xcell_13_14.q)={vdd} v(xarray1.xcell_13_14.qb)=0
.ic v(xarray1.xcell_13_15.q)={vdd} v(xarray1.xcell_13_15.qb)=0
.ic v(xarray1.xcell_14_0.q)={vdd} v(xarray1.xcell_14_0.qb)=0
.ic v(xarray1.xcell_14_1.q)={vdd} v(xarray1.xcell_14_1.qb)=0
.ic v(xarray1.xcell_14_2.q)={vdd} v(xarray1.xcell_14_2.qb)=0
.ic v(xarray1.xcell_14_3.q)={vdd} v(xarray1.xcell_14_3.qb)=0
.ic v(xarray1.xcell_14_4.q)={vdd} v(xarray1.xcell_14_4.qb)=0
.ic v(xarray1.xcell_14_5.q)={vdd} v(xarray1.xcell_14_5.qb)=0
.ic v(xarray1.xcell_14_6.q)={vdd} v(xarray1.xcell_14_6.qb)=0
.ic v(xarray1.xcell_14_7.q)={vdd} v(xarray1.xcell_14_7.qb)=0
.ic v(xarray1.xcell_14_8.q)={vdd} v(xarray1.xcell_14_8.qb)=0
.ic v(xarray1.xcell_14_9.q)={vdd} v(xarray1.xcell_14_9.qb)=0
.ic v(xarray1.xcell_14_10.q)={vdd} v(xarray1.xcell_14_10.qb)=0
.ic v(xarray1.xcell_14_11.q)={vdd} v(xarray1.xcell_14_11.qb)=0
.ic v(xarray1.xcell_14_12.q)={vdd} v(xarray1.xcell_14_12.qb)=0
.ic v(xarray1.xcell_14_13.q)={vdd} v(xarray1.xcell_14_13.qb)=0
.ic v(xarray1.xcell_14_14.q)={vdd} v(xarray1.xcell_14_14.qb)=0
.ic v(xarray1.xcell_14_15.q)={vdd} v(xarray1.xcell_14_15.qb)=0
.ic v(xarray1.xcell_15_0.q)={vdd} v(xarray1.xcell_15_0.qb)=0
.ic v(xarray1.xcell_15_1.q)={vdd} v(xarray1.xcell_15_1.qb)=0
.ic v(xarray1.xcell_15_2.q)={vdd} v(xarray1.xcell_15_2.qb)=0
.ic v(xarray1.xcell_15_3.q)={vdd} v(xarray1.xcell_15_3.qb)=0
.ic v(xarray1.xcell_15_4.q)={vdd} v(xarray1.xcell_15_4.qb)=0
.ic v(xarray1.xcell_15_5.q)={vdd} v(xarray1.xcell_15_5.qb)=0
.ic v(xarray1.xcell_15_6.q)={vdd} v(xarray1.xcell_15_6.qb)=0
.ic v(xarray1.xcell_15_7.q)={vdd} v(xarray1.xcell_15_7.qb)=0
.ic v(xarray1.xcell_15_8.q)={vdd} v(xarray1.xcell_15_8.qb)=0
.ic v(xarray1.xcell_15_9.q)={vdd} v(xarray1.xcell_15_9.qb)=0
.ic v(xarray1.xcell_15_10.q)={vdd} v(xarray1.xcell_15_10.qb)=0
.ic v(xarray1.xcell_15_11.q)={vdd} v(xarray1.xcell_15_11.qb)=0
.ic v(xarray1.xcell_15_12.q)={vdd} v(xarray1.xcell_15_12.qb)=0
.ic v(xarray1.xcell_15_13.q)={vdd} v(xarray1.xcell_15_13.qb)=0
.ic v(xarray1.xcell_15_14.q)={vdd} v(xarray1.xcell_15_14.qb)=0
.ic v(xarray1.xcell_15_15.q)={vdd} v(xarray1.xcell_15_15.qb)=0

.ic v(vssl0)=0 v(vssl1)=0

.control
tran 0.5u 10m
meas tran final0 find v(vssl0) at=10m
meas tran final1 find v(vssl1) at=10m
let half_level0 = 0.5 * final0
let half_level1 = 0.5 * final1
let ninety_level0 = 0.9 * final0
let ninety_level1 = 0.9 * final1
meas tran half0 when v(vssl0)=$&half_level0 rise=1
meas tran half1 when v(vssl1)=$&half_level1 rise=1
meas tran ninety0 when v(vssl0)=$&ninety_level0 rise=1
meas tran ninety1 when v(vssl1)=$&ninety_level1 rise=1
meas tran before0 find v(vssl0) at=9m
meas tran before1 find v(vssl1) at=9m
let final_mv = max(final0, final1) * 1e3
let settle90_us = max(ninety0, ninety1) * 1e6
let settle50_us = max(half0, half1) * 1e6
let drift_mv = max(abs(final0 - before0), abs(final1 - before1)) * 1e3
print final_mv settle50_us settle90_us drift_mv
rusage all
.endc

.end
