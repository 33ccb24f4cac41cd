* Smiora wm: static write trip of one 9T cell through the row assist

.include ../build/xschem/sm_bitcell.spice
.include ../build/xschem/sm_rowassist.spice

.csparam vsupply = {vdd}
.param qstart = {vdd}

vdd vdd 0 {vdd}
vwwl wwl 0 {0.95*vdd}
vwbl wbl 0 {0.95*vdd}
vwblload wblload 0 {0.95*(vdd-qstart)}

xcell wwl 0 wbl vdd vddcell vdd 0 sm_bitcell
xassist wwl vddcell vdd 0 sm_rowassist

* Rest of the row
* The other 15 cells hold the opposite of the cell under test and are written with that value again.
* Cells holding 1 drive current back through A2 and L1 into VDDCELL and lift the assist level, which
* is the hard case for writing 1. Cells holding 0 leave the level at its lowest, the hard case for writing 0.
xload1 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload2 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload3 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload4 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload5 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload6 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload7 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload8 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload9 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload10 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload11 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload12 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload13 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload14 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell
xload15 wwl 0 wblload vdd vddcell vdd 0 sm_bitcell

* Starting state
* qstart picks the state of both sweeps. alterparam and reset keep the sample's mismatch draw.
.nodeset v(xcell.q)={qstart} v(xcell.qb)={vdd-qstart}
.nodeset
+ v(xload1.q)={vdd-qstart} v(xload1.qb)={qstart}
+ v(xload2.q)={vdd-qstart} v(xload2.qb)={qstart}
+ v(xload3.q)={vdd-qstart} v(xload3.qb)={qstart}
+ v(xload4.q)={vdd-qstart} v(xload4.qb)={qstart}
+ v(xload5.q)={vdd-qstart} v(xload5.qb)={qstart}
+ v(xload6.q)={vdd-qstart} v(xload6.qb)={qstart}
+ v(xload7.q)={vdd-qstart} v(xload7.qb)={qstart}
+ v(xload8.q)={vdd-qstart} v(xload8.qb)={qstart}
+ v(xload9.q)={vdd-qstart} v(xload9.qb)={qstart}
+ v(xload10.q)={vdd-qstart} v(xload10.qb)={qstart}
+ v(xload11.q)={vdd-qstart} v(xload11.qb)={qstart}
+ v(xload12.q)={vdd-qstart} v(xload12.qb)={qstart}
+ v(xload13.q)={vdd-qstart} v(xload13.qb)={qstart}
+ v(xload14.q)={vdd-qstart} v(xload14.qb)={qstart}
+ v(xload15.q)={vdd-qstart} v(xload15.qb)={qstart}

.control
set wr_singlescale
set wr_vecnames
let top = 0.95 * vsupply
let bottom = -0.2 * vsupply
let wwltop = 1.4 * vsupply
let step = vsupply / 1000

* write 0, cell starts at Q high
dc vwbl $&top $&bottom -$&step
wrdata write0.dat v(xcell.q) v(xcell.qb)

* write 1, cell starts at Q low
alterparam qstart = 0
reset
dc vwwl 0 $&wwltop $&step
wrdata write1.dat v(xcell.q) v(xcell.qb)
.endc

.end
