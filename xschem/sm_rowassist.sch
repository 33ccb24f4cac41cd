v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row write assist: droops the written row's cell supply, one per row} -200 -520 0 0 0.4 0.4 {}
T {WAS rises four delay cells ahead of WWL, so QB has followed VDDCELL down before A2 lifts Q.} -200 -480 0 0 0.25 0.25 {}
T {WAS falls while WWL is still up: the restore lets L2 lift QB against the Q that A2 holds low, and WWL falls only once VDDCELL is back.} -200 -450 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=WAS}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDDCELL}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 75 0 0 {name=p6 lab=VSSL}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MHEAD w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=WAS}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VDDCELL}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {header, off while WAS is high; brings 16 cells and the row wire back to 0.9 VDD in about 0.15 ns at SS} 50 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MLIFT w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=VDDCELL}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=VDDCELL}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MSINK w=9u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=VDDCELL}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=VDDCELL}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=SM}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VSS}
T {droop level: a PMOS diode from VDD against an NMOS diode to ground, about 0.41 V at SS 1.08 V -20 C with one cell written 1 and 15 written 0. MLIFT is short so that it loads VDDCELL with little gate: the row must reach its level within the four delay cells before WWL. MSINK is 9 um: at 6 um the droop held near 0.43 V, and a cell with a weak A2 left its QB above Q under the wordline (one sample in 30 at SS -20 C).} 450 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MSW1 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=SM}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=WAS}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=SA}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MSW2 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=SA}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=WAS}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=VSSL}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=VSS}
T {sink switch, stacked and returned to the latches' ground, which rises in power-down and turns the stack further off} 450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=CWIRE model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l33 lab=VDDCELL}
C {lab_pin.sym} 1200 -70 0 0 {name=l34 lab=VSS}
T {local wire to the row and the diodes' junctions} 1250 -120 0 0 0.2 0.2 {}
