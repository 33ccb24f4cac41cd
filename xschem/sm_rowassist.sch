v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row write assist: droops the written row's cell supply, one per row} -200 -520 0 0 0.4 0.4 {}
T {WAS starts the droop about 0.5 ns ahead of WWL, so QB has followed VDDCELL down before A2 opens.} -200 -480 0 0 0.25 0.25 {}
T {The droop holds while either WAS or WWL is high, so VDDCELL comes back only after WWL has fallen.} -200 -450 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=WAS}
C {ipin.sym} -300 -50 0 0 {name=p2 lab=WWL}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDDCELL}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MHEAD1 w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=WAS}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=HM}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MHEAD2 w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=HM}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=WWL}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=VDDCELL}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VDD}
T {series header, off while either select is high; restores 16 cells and the row wire within 0.3 ns. A boosted WWL turns MHEAD2 hard off.} 50 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MLIFT w=30u l=0.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=VDDCELL}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=VDDCELL}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MSINK w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=VDDCELL}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=VDDCELL}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=SM}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VSS}
T {droop level: a PMOS diode from VDD against an NMOS diode to ground. They meet near 0.55 V at SS -20 C, where both are near threshold, and the wide pair holds the level within about 30 mV whether the row writes all 0s or all 1s. At fast corners the level rises toward 0.75 V and the pair draws tens of microamps for the few ns of the write.} 450 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MSW1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=SM}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=WAS}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=SA}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MSW2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=SA}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=WAS}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MSW3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l25 lab=SM}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=WWL}
C {lab_pin.sym} 820 130 0 0 {name=l27 lab=SB}
C {lab_pin.sym} 820 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MSW4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l29 lab=SB}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=WWL}
C {lab_pin.sym} 820 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l32 lab=VSS}
T {sink switches, one stack for each select; stacked pairs keep the idle leakage of 16 rows in the tens of nA at FF 100 C} 450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=CWIRE model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l33 lab=VDDCELL}
C {lab_pin.sym} 1200 -70 0 0 {name=l34 lab=VSS}
T {local wire to the row and the diodes' junctions} 1250 -120 0 0 0.2 0.2 {}
