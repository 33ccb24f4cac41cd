* Smiora hnm_ret: hold butterfly of one 9T cell asleep, its latches' ground at the retention level

.include ../build/xschem/sm_bitcell.spice

.csparam vsupply = {vdd}

* vret is the retention level that the rows hold this deck to; the retention deck shows that the
* asleep array settles below it. WBL is held at the same level and VDDP is collapsed.
.param vret = 0.25

vdd vdd 0 {vdd}
vssl vssl 0 {vret}
vddp vddp 0 0

xcell 0 0 vssl vddp vdd vddp vssl 0 sm_bitcell

* Loop break on the one instance
* Each storage node has its own forcing source behind a resistor. The resistor of the node being
* swept is set to 1 mohm and the other to 1 Tohm, so both curves come from the same mismatch draw.
vforceq forceq 0 0
rforceq forceq xcell.q 1e12
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
let step = vsupply / 400

alter rforceq = 1e-3
alter rforceqb = 1e12
dc vforceq 0 $&vsupply $&step
wrdata hold_a.dat v(xcell.qb)
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&vsupply $&step
wrdata hold_b.dat v(xcell.q)
rusage all
.endc

.end
