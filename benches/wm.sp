* Smiora wm: wordline write margin of one 9T cell in its drooped row

.include smiora_cells.inc

.csparam vsupply = {vdd}

* qstart is the test cell's stored value: 0 for the write of 1, 1 for the write of 0.
* The rest of the row holds the other value and is written with it again.
.param qstart = 0

* the row on its swept wordline: the cell under test and the rest
* The cells come first, so that a mismatch sample draws the same devices for the cell under
* test here as for column 0 of the row-slice deck.
xcell wwlt 0 wblt vddp vddcell vddp vssl 0 sm_bitcell
xrest1 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest2 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest3 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest4 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest5 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest6 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest7 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest8 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest9 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest10 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest11 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest12 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest13 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest14 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell
xrest15 wwlt 0 wblrest vddp vddcell vddp vssl 0 sm_bitcell

* supplies: the periphery through its header
vsup vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vhdr hdr_off 0 0
xheader hdr_off vddp vdd 0 sm_header
xretention hdr_off vssl vdd 0 sm_retention

* decoder with the boost: row 0 selected, WREN pulsed for the delivered WWL
vhi hi_source 0 {vdd}
rhi hi_source hi_in 100
xbufhi hi hi_in vdrive 0 sg13g2_buf_2
vlo lo_source 0 0
rlo lo_source lo_in 100
xbuflo lo lo_in vdrive 0 sg13g2_buf_2
vwren wren_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 3n 20n)
rwren wren_source wren_in 100
xbufwren wren wren_in vdrive 0 sg13g2_buf_4
xrowdec lo hi lo hi lo hi lo hi lo wren lo lo rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 was0 was1 was2 was3 was4 was5 was6 was7 was8 was9 was10 was11 was12 was13 was14 was15 vddp 0 sm_rowdec
xcw_wwl wwl 0 cparasitic c=22f

* One sweep of vsw releases the cells into the drooped row (0 to 1) and then raises the
* row's WWL (1 to 2), so every point follows from the one before.
vsw sw 0 0
vwas was_source 0 {vdd}
rwas was_source was 100
bwwl wwlt_source 0 v = 1.6 * min(max(v(sw) - 1, 0), 1)
rwwl wwlt_source wwlt 100

* row assist, droop held by WAS
xassist was vddcell vdd vssl 0 sm_rowassist

* write drivers: the whole row is written with the value the test cell takes
vdt dt_source 0 {vdd*(1-qstart)}
rdt dt_source dt 100
vdr dr_source 0 {vdd*(1-qstart)}
rdr dr_source dr 100
xwdt dt hdr_off wblt vddp vssl 0 sm_wdrv
xwdr dr hdr_off wblrest vddp vssl 0 sm_wdrv

* starting state: each cell held at its stored value while vsw goes from 0 to 1,
* the hold fading from 1 mS to nothing, so the sweep starts from a set latch
bxcell xcell.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xcell.q) - qstart * v(vddcell))
bxrest1 xrest1.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest1.q) - (1-qstart) * v(vddcell))
bxrest2 xrest2.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest2.q) - (1-qstart) * v(vddcell))
bxrest3 xrest3.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest3.q) - (1-qstart) * v(vddcell))
bxrest4 xrest4.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest4.q) - (1-qstart) * v(vddcell))
bxrest5 xrest5.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest5.q) - (1-qstart) * v(vddcell))
bxrest6 xrest6.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest6.q) - (1-qstart) * v(vddcell))
bxrest7 xrest7.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest7.q) - (1-qstart) * v(vddcell))
bxrest8 xrest8.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest8.q) - (1-qstart) * v(vddcell))
bxrest9 xrest9.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest9.q) - (1-qstart) * v(vddcell))
bxrest10 xrest10.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest10.q) - (1-qstart) * v(vddcell))
bxrest11 xrest11.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest11.q) - (1-qstart) * v(vddcell))
bxrest12 xrest12.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest12.q) - (1-qstart) * v(vddcell))
bxrest13 xrest13.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest13.q) - (1-qstart) * v(vddcell))
bxrest14 xrest14.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest14.q) - (1-qstart) * v(vddcell))
bxrest15 xrest15.q 0 i = 1e-3 * pow(10, -15 * min(max(v(sw), 0), 1)) * (v(xrest15.q) - (1-qstart) * v(vddcell))
.ic v(vddp)={vdd}

.control
set wr_singlescale
set wr_vecnames

* delivered WWL of the boosted row, with the enable whose fall ends it
tran 50p 5n
wrdata boost.dat v(wwl) v(wren)

* write 1: the cell holds 0, the rest 1
reset
dc vsw 0 2 0.01
meas dc droop_write1 find v(vddcell) at=1
let wwl = v(wwlt)[100,200]
let q = v(xcell.q)[100,200]
let qb = v(xcell.qb)[100,200]
setscale wwl
wrdata write1.dat q qb

* write 0: the cell holds 1, the rest 0
alterparam qstart = 1
reset
dc vsw 0 2 0.01
meas dc droop_write0 find v(vddcell) at=1
let wwl = v(wwlt)[100,200]
let q = v(xcell.q)[100,200]
let qb = v(xcell.qb)[100,200]
setscale wwl
wrdata write0.dat q qb
rusage all
.endc

.end
