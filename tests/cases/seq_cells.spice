* Two made-up cells for the netlist converter test
.subckt cell_inv Y A VDD VSS
M1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
M2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt cell_dff Q Q_N
+ CLK D VDD VSS
XN1 m D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 m D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN2 Q m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 Q m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C1 Q_N VSS 1f
.ends
