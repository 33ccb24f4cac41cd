v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch ground of the array: a footer while awake, the retention level in power-down} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=HDR_OFF}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=VSSL}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPF w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=HDR_OFF}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=FOOT}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {off all through power-down: L 0.26 leaks a sixth of L 0.13 for the same drive, and the footer's gate must be up within a nanosecond of release at SS -20 C, which a thick-oxide PMOS of any sane width is not} 50 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l5 lab=FOOT}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=HDR_OFF}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MFOOT w=200u l=0.45u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l9 lab=VSSL}
C {lab_pin.sym} 380 -50 0 0 {name=l10 lab=FOOT}
C {lab_pin.sym} 420 -20 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -50 0 0 {name=l12 lab=VSS}
T {thick oxide, so it leaks nothing at the retention level; 37 ohm at SS -20 C carries the write drivers' pull-down and the row assists' sink} 450 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MCLAMP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l13 lab=VSSL}
C {lab_pin.sym} 780 -50 0 0 {name=l14 lab=VSSL}
C {lab_pin.sym} 820 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 -50 0 0 {name=l16 lab=VSS}
T {the two diodes set the retention level against the array's own leakage: the NMOS tracks the latches' NMOS and the PMOS, in a well of its own on VSSL, tracks L1 and L2, so the level stays between 0.20 and 0.29 V over the corners} 850 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MCLAMPP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l19 lab=VSSL}
C {lab_pin.sym} 780 150 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 820 180 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l22 lab=VSSL}
C {sg13g2_pr/cap_cpara.sym} 1200 -50 0 0 {name=CWIRE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -80 0 0 {name=l17 lab=VSSL}
C {lab_pin.sym} 1200 -20 0 0 {name=l18 lab=VSS}
T {VSSL straps of the three tap columns} 1250 -70 0 0 0.2 0.2 {}
