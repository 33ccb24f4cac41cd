v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=WWL}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=RWL}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=WBL}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=RBL}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDDCELL}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSSL}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=L1 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDDCELL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDDCELL}
T {long channel cuts the off current and weakens the pull-up that A2 fights when writing 0} 60 -220 0 0 0.2 0.2 {}
T {L1 and L2 sit in the row's own n-well on VDDCELL, so they lose no threshold to body bias while the row is drooped} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=D1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 -50 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -20 0 0 {name=l7 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 20 -50 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum size: the weakest D1 lets A2 lift Q highest. D1 and D2 return to the latches' own ground VSSL, which power-down lets rise to the retention level, while their bulk stays on VSS} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=L2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 sig_type=std_logic lab=VDDCELL}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -170 0 0 {name=l11 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=VDDCELL}
T {twice L1: QB follows the drooping VDDCELL down through L2 before WWL rises, and in a write of 0 the restore under WWL lifts QB through L2 while A2 holds Q low} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=D2 w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 -50 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -20 0 0 {name=l15 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 420 -50 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {0.2 um has the lowest NMOS off current at minimum length; a longer channel would drain QB faster but leak twice as much} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=A2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 150 0 0 {name=l18 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 20 180 0 0 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {A2 follows the boosted WWL, bounded near 1.25 V at SS 1.08 V, and must hold Q above D2's threshold against D1: the slowest write of 1 at SS -20 C took 1.3 ns with 0.5 um and 0.8 ns with 0.8 um} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=E1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l21 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 780 -200 0 0 {name=l22 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 820 -170 0 0 {name=l23 sig_type=std_logic lab=N}
C {lab_pin.sym} 820 -200 0 0 {name=l24 sig_type=std_logic lab=VDDP}
T {only recharges N between reads; on VDDP, so in power-down N follows the collapsed rail and the read stack has no voltage across it} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=E2 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l25 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 780 -50 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 820 -20 0 0 {name=l27 sig_type=std_logic lab=N}
C {lab_pin.sym} 820 -50 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {read stack, about 21 uA at SS -20 C with RWL at 0.95 VDD} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=E3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l29 sig_type=std_logic lab=N}
C {lab_pin.sym} 780 100 0 0 {name=l30 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 820 130 0 0 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {narrower than E2, E4 because it is the off device with QB high} 860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=E4 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 250 0 0 {name=l34 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {read stack, same as E2} 860 230 0 0 0.2 0.2 {}
