v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row decode gate and wordline driver, one per wordline} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=P0}
C {ipin.sym} -300 -150 0 0 {name=p2 lab=P1}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -50 0 0 {name=p4 lab=WL}
C {iopin.sym} -300 0 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=P0}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MPB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 320 -220 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 320 -250 0 0 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 -250 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 -220 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 620 -250 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=S1}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNB w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l17 lab=S1}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 20 180 0 0 {name=l19 lab=S2}
C {lab_pin.sym} 20 150 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNC w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=S2}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=P0}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {NAND3: EN is latest, so it sits at the top of the stack} 50 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MPD w=3.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 880 -250 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 920 -220 0 0 {name=l27 lab=WL}
C {lab_pin.sym} 920 -250 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MND w=1.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=WL}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=VSS}
T {driver: 16 cells of gate load plus 65 um of wire, about 50 fF, in under 100 ps} 950 -300 0 0 0.2 0.2 {}
