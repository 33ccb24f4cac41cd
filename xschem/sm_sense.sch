v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-ended RBL sense, output latch and Q stage, one per column} -200 -520 0 0 0.4 0.4 {}
T {Q is the inverse of SO. LEN opens the latch once RWL is up and closes it at the falling edge.} -200 -480 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 -150 0 0 {name=p2 lab=LEN}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=ISO}
C {opin.sym} -300 -50 0 0 {name=p4 lab=SO}
C {opin.sym} -300 0 0 0 {name=p5 lab=Q}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -300 100 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPS w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=SO}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS w=0.15u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=SO}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {skewed: strong PMOS, long weak NMOS lift the trip to about half of VDD (0.49 VDD at SS -20 C, 0.60 VDD at FF 100 C), well above the droop of a column reading 1} 50 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MPLB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 380 -250 0 0 {name=l10 lab=LEN}
C {lab_pin.sym} 420 -220 0 0 {name=l11 lab=LENB}
C {lab_pin.sym} 420 -250 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNLB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=LENB}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=LEN}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
T {local LEN inverter} 450 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=SO}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=LEN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=SOL}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l21 lab=SO}
C {lab_pin.sym} 780 -250 0 0 {name=l22 lab=LENB}
C {lab_pin.sym} 820 -220 0 0 {name=l23 lab=SOL}
C {lab_pin.sym} 820 -250 0 0 {name=l24 lab=VDDP}
T {transmission gate into the latch} 850 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MPF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 1180 -250 0 0 {name=l26 lab=SOL}
C {lab_pin.sym} 1220 -220 0 0 {name=l27 lab=SOLB}
C {lab_pin.sym} 1220 -250 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=SOLB}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=SOL}
C {lab_pin.sym} 1220 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=VSS}
T {latch forward inverter} 1250 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=MPK1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 1580 -350 0 0 {name=l34 lab=SOLB}
C {lab_pin.sym} 1620 -320 0 0 {name=l35 lab=KP}
C {lab_pin.sym} 1620 -350 0 0 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPK2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l37 lab=KP}
C {lab_pin.sym} 1580 -200 0 0 {name=l38 lab=LEN}
C {lab_pin.sym} 1620 -170 0 0 {name=l39 lab=SOL}
C {lab_pin.sym} 1620 -200 0 0 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNK2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 lab=SOL}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=LENB}
C {lab_pin.sym} 1620 30 0 0 {name=l43 lab=KN}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MNK1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l45 lab=KN}
C {lab_pin.sym} 1580 150 0 0 {name=l46 lab=SOLB}
C {lab_pin.sym} 1620 180 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 150 0 0 {name=l48 lab=VSS}
T {clocked feedback inverter, off while LEN is high} 1650 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=MPQ1 w=2.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1980 -350 0 0 {name=l50 lab=ISO}
C {lab_pin.sym} 2020 -320 0 0 {name=l51 lab=QM}
C {lab_pin.sym} 2020 -350 0 0 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPQ2 w=2.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l53 lab=QM}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 lab=SOL}
C {lab_pin.sym} 2020 -170 0 0 {name=l55 lab=Q}
C {lab_pin.sym} 2020 -200 0 0 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNQ w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1980 0 0 0 {name=l58 lab=SOL}
C {lab_pin.sym} 2020 30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=VSS}
T {Q stage is a NOR of SOL and ISO: a kit flip-flop plus 10 fF and the port wire} 2050 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MCLAMP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 2380 0 0 0 {name=l62 lab=ISO}
C {lab_pin.sym} 2420 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l64 lab=VSS}
T {Q clamp: ISO comes from VDD, so it holds Q low with VDDP off. Thick oxide, because a thin gate held at VDD all through power-down leaks 3 nA/um2 into the channel} 2450 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MRST w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=SOLB}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=ISO}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=VSS}
T {latch reset while ISO is high, so Q stays low after wake-up until the first read; thick oxide like the Q clamp} 1250 180 0 0 0.2 0.2 {}
