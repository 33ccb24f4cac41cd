v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RBL precharge and keeper, one per column} -200 -420 0 0 0.4 0.4 {}
T {On VDDP with the cells' read stacks: in power-down ISO holds the precharge on, so RBL follows the collapsed rail and no read path leaks from VDD} -200 -380 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=PCREQ}
C {ipin.sym} -300 -150 0 0 {name=p2 lab=ISO}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=SO}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=RBL}
C {iopin.sym} -300 0 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPRE w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PCG}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=RBL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDP}
T {1.0u: lifts a fully discharged 25 fF RBL within 1 ns at SS} 50 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MKEEP w=0.15u l=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=SO}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=RBL}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDDP}
T {long and narrow: under a tenth of the 19 uA cell current at SS} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MPG1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 -260 0 0 {name=l10 lab=ISO}
C {lab_pin.sym} 620 -230 0 0 {name=l11 lab=PCM}
C {lab_pin.sym} 620 -260 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPG2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l13 lab=PCM}
C {lab_pin.sym} 580 -140 0 0 {name=l14 lab=PCREQ}
C {lab_pin.sym} 620 -110 0 0 {name=l15 lab=PCG}
C {lab_pin.sym} 620 -140 0 0 {name=l16 lab=VDDP}
T {NOR2 stack, one gate load of MPRE} 650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNG1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=PCG}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=PCREQ}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNG2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=PCG}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=ISO}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=VSS}
