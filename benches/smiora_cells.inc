* Smiora netlist for the macro benches
.include ../spice/smiora.spice
.include ../spice/smiora_split.spice
.include ../spice/sm_ctrl.spice
.include ../spice/sm_rowdec.spice
.include ../spice/sm_array.spice
.include ../build/seq/sm_seq.spice
.include ../build/xschem/sm_bitcell.spice
.include ../build/xschem/sm_rowassist.spice
.include ../build/xschem/sm_precharge.spice
.include ../build/xschem/sm_wldec.spice
.include ../build/xschem/sm_wdrv.spice
.include ../build/xschem/sm_sense.spice
.include ../build/xschem/sm_header.spice
.include ../build/xschem/sm_retention.spice
.include ../build/xschem/sm_isodrv.spice
.include ../build/xschem/sm_wwlboost.spice
