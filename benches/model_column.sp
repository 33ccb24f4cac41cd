Smiora model block: read current, keeper current, RBL capacitance and sense trip of column 15

* The model bench writes the includes into its run folder: the corner's models, the project's
* cells and the kit's, row 15 with column 15 cut from the extracted array, and the levels of
* VDDP and RWL while the read block reads (v_ddp and v_rwl)
.include model_header.spice
.include model_cells.spice
.include model_cut.spice
.include model_levels.spice

.option reltol=1e-4
.csparam vdd_v={vdd}
.csparam v_rwl_v={v_rwl}
.csparam v_ddp_v={v_ddp}

* supplies
vsup vdd 0 {vdd}
vddp vddp 0 {v_ddp}

* controls of the column, each from its own source so that a sweep can set it
vrwl rwl15 0 {v_rwl}
vwwl wwl15 0 0
vso so15 0 {vdd}
vpc pcreq 0 0
viso iso 0 0
vlen len 0 {vdd}
vrbl rbl15 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 2n 0)

* row 15 and column 15 of the array, idle rows and write lines low, E1 and the precharge on
* VDDP, and VSSL grounded as the retention footer holds it in an awake macro. WWL15 rises only
* for the read-current sweep.
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd so15
+ pcreq iso vddp 0 0 sm_array_cut

* the sense stage on RBL15 with its Q load, and a second one on its own input for the trip
xsense rbl15 len iso so_sense q vddp 0 sm_sense
xcq q 0 cparasitic c=10f
xff qf 0 q vddp vddp 0 sg13g2_dfrbpq_1
vtrip trip_in 0 {vdd}
xtrip trip_in len iso so_trip q_trip vddp 0 sm_sense

* the read cell holds 0, so its E4 is on
.nodeset v(xarray.xcell_15_15_q)=0 v(xarray.xcell_15_15_qb)={vdd}

.control
set wr_singlescale
set wr_vecnames

* read current: RWL at its level from the read block, keeper off. WWL is up with WBL low, so
* A2 holds Q at 0: where the sense stage trips, Newton's method can fail, and the fallback
* lands the free latch on its metastable point, which cuts the stack's current.
alter vrwl dc = $&v_rwl_v
alter vso dc = $&vdd_v
alter vwwl dc = $&vdd_v
dc vrbl 0 $&vdd_v 0.01
let i_cell = -i(vrbl)
wrdata model_cell.dat i_cell
alter vwwl dc = 0

* keeper current: RWL low, keeper on
alter vrwl dc = 0
alter vso dc = 0
dc vrbl 0 $&vdd_v 0.01
let i_keeper = i(vrbl)
wrdata model_keeper.dat i_keeper

* sense trip, latch open
dc vtrip 0 $&v_ddp_v 0.002
wrdata model_trip.dat v(so_trip)

* RBL capacitance: a 1 ns ramp from VDD to 0 after 1 ns, with the cell and keeper off
alter vrwl dc = 0
alter vso dc = $&vdd_v
tran 5p 2n
let i_rbl = i(vrbl)
wrdata model_charge.dat v(rbl15) i_rbl
rusage all
.endc

.end
