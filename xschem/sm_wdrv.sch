v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WBL write driver, one per column} -200 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -75 0 0 {name=p6 lab=HDR_OFF}
C {opin.sym} -300 -50 0 0 {name=p2 lab=WBL}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 25 0 0 {name=p5 lab=VSSL}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=DB}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=DB}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
T {first stage: one kit latch output drives it} 50 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 w=2.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=WP}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=WBL}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MN2 w=1.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l13 lab=WBL}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 420 80 0 0 {name=l15 lab=VSSL}
C {lab_pin.sym} 420 50 0 0 {name=l16 lab=VSS}
T {WBL is 16 A2 drains plus 50 um of wire, about 30 fF; the NMOS holds a written 0 near ground against the cell's own pull-up. It returns to the latches' ground, which the footer holds at VSS while awake} 450 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MPS w=2.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 380 -350 0 0 {name=l18 lab=HDR_OFF}
C {lab_pin.sym} 420 -320 0 0 {name=l19 lab=WP}
C {lab_pin.sym} 420 -350 0 0 {name=l20 lab=VDDP}
T {sleep switch: HDR_OFF comes from VDD's side and cuts the pull-up in power-down, where the collapsed VDDP would otherwise drain WBL and every A2 of a stored 1 with it} 450 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MHOLD w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=l21 lab=WBL}
C {lab_pin.sym} 780 50 0 0 {name=l22 lab=HDR_OFF}
C {lab_pin.sym} 820 80 0 0 {name=l23 lab=VSSL}
C {lab_pin.sym} 820 50 0 0 {name=l24 lab=VSS}
T {holds WBL at the latches' raised ground in power-down, so A2 of a stored 1 sees a negative gate-source voltage} 850 0 0 0 0.2 0.2 {}
