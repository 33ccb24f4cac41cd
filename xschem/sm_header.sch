v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Periphery power header with its gate driver and the VDDP decoupling} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=HDR_OFF}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=HDR_OFF}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=HB}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=HB}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=HDR_OFF}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 w=4.0u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=HB}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=HG}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MN2 w=2.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l13 lab=HG}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=HB}
C {lab_pin.sym} 420 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 50 0 0 {name=l16 lab=VSS}
T {driver on VDD: the header gate is about 40 fF and must swing within 0.3 ns of HDR_OFF} 450 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MHDR w=36u l=0.13u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -150 0 0 {name=l18 lab=HG}
C {lab_pin.sym} 820 -120 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 820 -150 0 0 {name=l20 lab=VDD}
T {36 um: VDDP within 5 % of VDD under every write wordline, where the boost's kick draws its capacitor's charge from VDDP (28 um gave 0.948 VDD at TT and FS), and when ISO falls after release at SS -20 C; about 150 nA off at FF 1.32 V 100 C} 850 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CDEC model=cap_cmim w=55.0e-6 l=55.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 1200 -70 0 0 {name=l22 lab=VSS}
T {MIM decoupling, about 4.5 pF: carries the first write after wake-up while the header catches up} 1250 -140 0 0 0.2 0.2 {}
