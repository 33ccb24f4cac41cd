Smiora model block: read path of row 15 and column 15, from CLK to Q15

* The model bench writes the three includes into its run folder: the corner's models, the
* project's cells and the kit's, and row 15 with column 15 cut from the extracted array
.include model_header.spice
.include model_cells.spice
.include model_cut.spice

* Trapezoidal steps damped slightly (xmu 0.49): undamped, the header's turn-on at wake-up stopped
* the run at FF with a timestep too small
.option reltol=1e-3 method=trap xmu=0.49

* supplies: the macro through 1 ohm, the bench drivers apart
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 1
vdrive vdrive 0 {vdd}

* clock through 100 ohm into a kit buffer, first rising edge at 5 ns
vclk clk_source 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
rclk clk_source clk_in 100
xclkbuf clk clk_in vdrive 0 sg13g2_buf_8
xclkcap clk_in 0 cparasitic c=2f

* the sequencer wakes the periphery: reset into the asleep state, SLEEP low before the
* falling edge at 10 ns (R0), ISO down after the rising edge at 15 ns (R1)
vseq vddc 0 {vdd}
vrst_n rst_n_source 0 pwl(0 0 6n 0 6.1n {vdd})
rrst_n rst_n_source rst_n_in 100
xbuf_rst_n rst_n rst_n_in vdrive 0 sg13g2_buf_2
vsleep sleep_source 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
rsleep sleep_source sleep_in 100
xbuf_sleep sleep sleep_in vdrive 0 sg13g2_buf_2
xseq clk rst_n sleep ready asleep iso0 hdr_off vddc 0 sm_seq
xisobuf iso0 iso vdd 0 sm_isodrv
xcw_iso iso 0 cparasitic c=60f

* reads: row 15 at R1 (15 ns), row 14 at 25 ns, row 15 at 35 ns
ven en_source 0 pwl(0 0 6n 0 6.1n {vdd})
ren en_source en_in 100
xbuf_en en en_in vdrive 0 sg13g2_buf_2
va0 a0_source 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd})
ra0 a0_source a0_in 100
xbuf_a0 a0 a0_in vdrive 0 sg13g2_buf_2
xbuf_a1 a1 vdrive vdrive 0 sg13g2_buf_2
xbuf_a2 a2 vdrive vdrive 0 sg13g2_buf_2
xbuf_a3 a3 vdrive vdrive 0 sg13g2_buf_2
xbuf_we we 0 vdrive 0 sg13g2_buf_2
xbuf_d d 0 vdrive 0 sg13g2_buf_2

* periphery on VDDP behind the header
xheader hdr_off vddp vdd 0 sm_header
xretention hdr_off vssl vdd 0 sm_retention
xctrl clk en we a0 a1 a2 a3 d d d d d d d d d d d d d d d d ready iso0
+ al0 al0b al1 al1b al2 al2b al3 al3b
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rden wren waen pcreq len vddp 0 sm_ctrl
xrowdec al0 al0b al1 al1b al2 al2b al3 al3b rden wren waen iso
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ was0 was1 was2 was3 was4 was5 was6 was7 was8 was9 was10 was11 was12 was13 was14 was15
+ vddp 0 sm_rowdec

* row assists and write drivers
xassist0 was0 vddcell0 vdd vssl 0 sm_rowassist
xassist1 was1 vddcell1 vdd vssl 0 sm_rowassist
xassist2 was2 vddcell2 vdd vssl 0 sm_rowassist
xassist3 was3 vddcell3 vdd vssl 0 sm_rowassist
xassist4 was4 vddcell4 vdd vssl 0 sm_rowassist
xassist5 was5 vddcell5 vdd vssl 0 sm_rowassist
xassist6 was6 vddcell6 vdd vssl 0 sm_rowassist
xassist7 was7 vddcell7 vdd vssl 0 sm_rowassist
xassist8 was8 vddcell8 vdd vssl 0 sm_rowassist
xassist9 was9 vddcell9 vdd vssl 0 sm_rowassist
xassist10 was10 vddcell10 vdd vssl 0 sm_rowassist
xassist11 was11 vddcell11 vdd vssl 0 sm_rowassist
xassist12 was12 vddcell12 vdd vssl 0 sm_rowassist
xassist13 was13 vddcell13 vdd vssl 0 sm_rowassist
xassist14 was14 vddcell14 vdd vssl 0 sm_rowassist
xassist15 was15 vddcell15 vdd vssl 0 sm_rowassist
xwdrv0 dl0 hdr_off wbl0 vddp vssl 0 sm_wdrv
xwdrv1 dl1 hdr_off wbl1 vddp vssl 0 sm_wdrv
xwdrv2 dl2 hdr_off wbl2 vddp vssl 0 sm_wdrv
xwdrv3 dl3 hdr_off wbl3 vddp vssl 0 sm_wdrv
xwdrv4 dl4 hdr_off wbl4 vddp vssl 0 sm_wdrv
xwdrv5 dl5 hdr_off wbl5 vddp vssl 0 sm_wdrv
xwdrv6 dl6 hdr_off wbl6 vddp vssl 0 sm_wdrv
xwdrv7 dl7 hdr_off wbl7 vddp vssl 0 sm_wdrv
xwdrv8 dl8 hdr_off wbl8 vddp vssl 0 sm_wdrv
xwdrv9 dl9 hdr_off wbl9 vddp vssl 0 sm_wdrv
xwdrv10 dl10 hdr_off wbl10 vddp vssl 0 sm_wdrv
xwdrv11 dl11 hdr_off wbl11 vddp vssl 0 sm_wdrv
xwdrv12 dl12 hdr_off wbl12 vddp vssl 0 sm_wdrv
xwdrv13 dl13 hdr_off wbl13 vddp vssl 0 sm_wdrv
xwdrv14 dl14 hdr_off wbl14 vddp vssl 0 sm_wdrv
xwdrv15 dl15 hdr_off wbl15 vddp vssl 0 sm_wdrv

* row 15 and column 15 of the array. The other bitlines sit at VDD, where their precharge holds
* them once VDDP is up. E1 and the precharge are on VDDP, and VSSL comes from the retention block.
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddcell0 vddcell1 vddcell2 vddcell3 vddcell4 vddcell5 vddcell6 vddcell7
+ vddcell8 vddcell9 vddcell10 vddcell11 vddcell12 vddcell13 vddcell14 vddcell15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl15
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ pcreq iso vddp vssl 0 sm_array_cut

* sense: the latch enable sees all 16 columns
xsense0 vdd len iso so0 q0 vddp 0 sm_sense
xsense1 vdd len iso so1 q1 vddp 0 sm_sense
xsense2 vdd len iso so2 q2 vddp 0 sm_sense
xsense3 vdd len iso so3 q3 vddp 0 sm_sense
xsense4 vdd len iso so4 q4 vddp 0 sm_sense
xsense5 vdd len iso so5 q5 vddp 0 sm_sense
xsense6 vdd len iso so6 q6 vddp 0 sm_sense
xsense7 vdd len iso so7 q7 vddp 0 sm_sense
xsense8 vdd len iso so8 q8 vddp 0 sm_sense
xsense9 vdd len iso so9 q9 vddp 0 sm_sense
xsense10 vdd len iso so10 q10 vddp 0 sm_sense
xsense11 vdd len iso so11 q11 vddp 0 sm_sense
xsense12 vdd len iso so12 q12 vddp 0 sm_sense
xsense13 vdd len iso so13 q13 vddp 0 sm_sense
xsense14 vdd len iso so14 q14 vddp 0 sm_sense
xsense15 rbl15 len iso so15 q15 vddp 0 sm_sense

* Q load: 10 fF and a register's D and clock inputs on each bit, as in the access bench
xcq0 q0 0 cparasitic c=10f
xqd0 qd0 q0 vdrive 0 sg13g2_inv_1
xqclk0 qclk0 clk vdrive 0 sg13g2_inv_1
xcq1 q1 0 cparasitic c=10f
xqd1 qd1 q1 vdrive 0 sg13g2_inv_1
xqclk1 qclk1 clk vdrive 0 sg13g2_inv_1
xcq2 q2 0 cparasitic c=10f
xqd2 qd2 q2 vdrive 0 sg13g2_inv_1
xqclk2 qclk2 clk vdrive 0 sg13g2_inv_1
xcq3 q3 0 cparasitic c=10f
xqd3 qd3 q3 vdrive 0 sg13g2_inv_1
xqclk3 qclk3 clk vdrive 0 sg13g2_inv_1
xcq4 q4 0 cparasitic c=10f
xqd4 qd4 q4 vdrive 0 sg13g2_inv_1
xqclk4 qclk4 clk vdrive 0 sg13g2_inv_1
xcq5 q5 0 cparasitic c=10f
xqd5 qd5 q5 vdrive 0 sg13g2_inv_1
xqclk5 qclk5 clk vdrive 0 sg13g2_inv_1
xcq6 q6 0 cparasitic c=10f
xqd6 qd6 q6 vdrive 0 sg13g2_inv_1
xqclk6 qclk6 clk vdrive 0 sg13g2_inv_1
xcq7 q7 0 cparasitic c=10f
xqd7 qd7 q7 vdrive 0 sg13g2_inv_1
xqclk7 qclk7 clk vdrive 0 sg13g2_inv_1
xcq8 q8 0 cparasitic c=10f
xqd8 qd8 q8 vdrive 0 sg13g2_inv_1
xqclk8 qclk8 clk vdrive 0 sg13g2_inv_1
xcq9 q9 0 cparasitic c=10f
xqd9 qd9 q9 vdrive 0 sg13g2_inv_1
xqclk9 qclk9 clk vdrive 0 sg13g2_inv_1
xcq10 q10 0 cparasitic c=10f
xqd10 qd10 q10 vdrive 0 sg13g2_inv_1
xqclk10 qclk10 clk vdrive 0 sg13g2_inv_1
xcq11 q11 0 cparasitic c=10f
xqd11 qd11 q11 vdrive 0 sg13g2_inv_1
xqclk11 qclk11 clk vdrive 0 sg13g2_inv_1
xcq12 q12 0 cparasitic c=10f
xqd12 qd12 q12 vdrive 0 sg13g2_inv_1
xqclk12 qclk12 clk vdrive 0 sg13g2_inv_1
xcq13 q13 0 cparasitic c=10f
xqd13 qd13 q13 vdrive 0 sg13g2_inv_1
xqclk13 qclk13 clk vdrive 0 sg13g2_inv_1
xcq14 q14 0 cparasitic c=10f
xqd14 qd14 q14 vdrive 0 sg13g2_inv_1
xqclk14 qclk14 clk vdrive 0 sg13g2_inv_1
xcq15 q15 0 cparasitic c=10f
xqd15 qd15 q15 vdrive 0 sg13g2_inv_1
xqclk15 qclk15 clk vdrive 0 sg13g2_inv_1

* VDDP discharged, and the cells of the cut: column 15 holds 1 but for row 15, and row 15 holds 0
.ic v(vddp)=0
.ic v(xarray.xcell_0_15_q)={vdd} v(xarray.xcell_0_15_qb)=0
.ic v(xarray.xcell_1_15_q)={vdd} v(xarray.xcell_1_15_qb)=0
.ic v(xarray.xcell_2_15_q)={vdd} v(xarray.xcell_2_15_qb)=0
.ic v(xarray.xcell_3_15_q)={vdd} v(xarray.xcell_3_15_qb)=0
.ic v(xarray.xcell_4_15_q)={vdd} v(xarray.xcell_4_15_qb)=0
.ic v(xarray.xcell_5_15_q)={vdd} v(xarray.xcell_5_15_qb)=0
.ic v(xarray.xcell_6_15_q)={vdd} v(xarray.xcell_6_15_qb)=0
.ic v(xarray.xcell_7_15_q)={vdd} v(xarray.xcell_7_15_qb)=0
.ic v(xarray.xcell_8_15_q)={vdd} v(xarray.xcell_8_15_qb)=0
.ic v(xarray.xcell_9_15_q)={vdd} v(xarray.xcell_9_15_qb)=0
.ic v(xarray.xcell_10_15_q)={vdd} v(xarray.xcell_10_15_qb)=0
.ic v(xarray.xcell_11_15_q)={vdd} v(xarray.xcell_11_15_qb)=0
.ic v(xarray.xcell_12_15_q)={vdd} v(xarray.xcell_12_15_qb)=0
.ic v(xarray.xcell_13_15_q)={vdd} v(xarray.xcell_13_15_qb)=0
.ic v(xarray.xcell_14_15_q)={vdd} v(xarray.xcell_14_15_qb)=0
.ic v(xarray.xcell_15_15_q)=0 v(xarray.xcell_15_15_qb)={vdd}
.ic v(xarray.xcell_15_0_q)=0 v(xarray.xcell_15_0_qb)={vdd}
.ic v(xarray.xcell_15_1_q)=0 v(xarray.xcell_15_1_qb)={vdd}
.ic v(xarray.xcell_15_2_q)=0 v(xarray.xcell_15_2_qb)={vdd}
.ic v(xarray.xcell_15_3_q)=0 v(xarray.xcell_15_3_qb)={vdd}
.ic v(xarray.xcell_15_4_q)=0 v(xarray.xcell_15_4_qb)={vdd}
.ic v(xarray.xcell_15_5_q)=0 v(xarray.xcell_15_5_qb)={vdd}
.ic v(xarray.xcell_15_6_q)=0 v(xarray.xcell_15_6_qb)={vdd}
.ic v(xarray.xcell_15_7_q)=0 v(xarray.xcell_15_7_qb)={vdd}
.ic v(xarray.xcell_15_8_q)=0 v(xarray.xcell_15_8_qb)={vdd}
.ic v(xarray.xcell_15_9_q)=0 v(xarray.xcell_15_9_qb)={vdd}
.ic v(xarray.xcell_15_10_q)=0 v(xarray.xcell_15_10_qb)={vdd}
.ic v(xarray.xcell_15_11_q)=0 v(xarray.xcell_15_11_qb)={vdd}
.ic v(xarray.xcell_15_12_q)=0 v(xarray.xcell_15_12_qb)={vdd}
.ic v(xarray.xcell_15_13_q)=0 v(xarray.xcell_15_13_qb)={vdd}
.ic v(xarray.xcell_15_14_q)=0 v(xarray.xcell_15_14_qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(iso) v(vddp) v(rwl15) v(rbl15) v(so15) v(len) v(q15)
* uic: the transient starts from these states and the sources, without an operating point
* the run stops 1 ns after CLK falls on the read at 35 ns, as in the access bench
tran 0.1n 41n uic
wrdata model_read.dat v(clk) v(iso) v(vddp) v(rwl15) v(rbl15) v(so15) v(len) v(q15)
rusage all
.endc

.end
