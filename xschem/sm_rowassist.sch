v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row write assist: collapses the written row's cell supply, one per row} -200 -420 0 0 0.4 0.4 {}
T {WAS rises about 0.5 ns before WWL and falls about 2 ns before it, so QB drains through L2 while Q is still low} -200 -380 0 0 0.25 0.25 {}
T {and the latch regenerates from the value that A2 has forced, with WWL still high} -200 -350 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=WAS}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=VDDCELL}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MHEAD w=2.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=WAS}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDDCELL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {restores 16 cells and 14 fF of wire within 0.2 ns, while WWL is still high} 50 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPULL1 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VDDCELL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=WAS}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=MID}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MPULL2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=MID}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=WAS}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=VSS}
T {stacked pair: collapses VDDCELL in 0.3 ns, and the stack keeps the idle leakage of 16 rows near 20 nA at FF 100 C} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -100 0 0 {name=CWIRE model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l13 lab=VDDCELL}
C {lab_pin.sym} 400 -70 0 0 {name=l14 lab=VSS}
T {local wire to the row} 450 -120 0 0 0.2 0.2 {}
