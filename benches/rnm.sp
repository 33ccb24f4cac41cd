* Smiora rnm: read and hold butterfly curves of one 9T cell

.include ../build/xschem/sm_bitcell.spice
.include ../build/xschem/sm_retention.spice

.csparam vsupply = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vrwl rwl 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 0
vrbl rbl 0 {vdd}

xcell wwl rwl wbl rbl vdd vdd vssl vss sm_bitcell

* latches' ground through the footer, awake
vhdr hdr_off 0 0
xretention hdr_off vssl vdd vss sm_retention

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

* read, RWL high
alter rforceq = 1e-3
alter rforceqb = 1e12
dc vforceq 0 $&vsupply $&step
wrdata read_a.dat v(xcell.qb)
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&vsupply $&step
wrdata read_b.dat v(xcell.q)

* hold, RWL low
alter vrwl dc = 0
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
