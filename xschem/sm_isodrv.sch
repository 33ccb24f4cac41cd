v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ISO driver on VDD for the clamps, the precharge gates and the control} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ISO0}
C {opin.sym} -300 -50 0 0 {name=p2 lab=ISO}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ISO0}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ISON}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {off in power-down; L 0.26 leaks a sixth of L 0.13 for the same drive} 50 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l5 lab=ISON}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=ISO0}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=ISON}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=ISO}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
T {raises ISO at entry, on all through power-down} 450 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MN2 w=100u l=0.45u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l13 lab=ISO}
C {lab_pin.sym} 380 -50 0 0 {name=l14 lab=ISON}
C {lab_pin.sym} 420 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -50 0 0 {name=l16 lab=VSS}
T {thick oxide, off in power-down where a kit buffer's output NMOS leaks most of its 21 nA; it drops ISO through about 0.2 pF of gates and wire at the first access after wake-up} 450 -100 0 0 0.2 0.2 {}
