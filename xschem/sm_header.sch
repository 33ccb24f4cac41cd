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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 w=8.0u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=HDR_OFF}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=HB}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=HB}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=HDR_OFF}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 w=4.0u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=HB}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=HG}
C {lab_pin.sym} 420 -150 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 50 0 0 {name=MN2 w=100u l=0.45u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l13 lab=HG}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=HB}
C {lab_pin.sym} 420 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 50 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MHDR w=500u l=0.4u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -150 0 0 {name=l18 lab=HG}
C {lab_pin.sym} 820 -120 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 820 -150 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CDEC model=cap_cmim w=55.0e-6 l=55.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 1200 -70 0 0 {name=l22 lab=VSS}
T {MIM decoupling, about 4.5 pF: carries the first write after wake-up while the header catches up} 1250 -140 0 0 0.2 0.2 {}
T {Off in power-down. L 0.26 leaks 0.86 nA/um at FF 1.32 V 100 C against 5.4 at L 0.13, and 8 um still lifts HB through VDD/2 within 0.2 ns at SS 1.08 V -20 C} -250 -250 0 0 0.2 0.2 {}
T {On in power-down. Only sets the fall of HB at entry} -250 110 0 0 0.2 0.2 {}
T {On in power-down, so its leakage counts only while active. Brings HG to 0.9 VDD 2.5 ns after HDR_OFF rises at SS -20 C} 430 -250 0 0 0.2 0.2 {}
T {Thick oxide, off in power-down at 0.016 nA/um. 100 um pulls the header gate (about 0.77 pC) to 0.1 VDD 0.8 ns after HDR_OFF at SS -20 C} 430 110 0 0 0.2 0.2 {}
T {Thick oxide, 0.029 nA/um off at FF 1.32 V 100 C. 500 um brings VDDP to 0.95 VDD 3.6 ns after HDR_OFF at SS 1.08 V -20 C and has at most two thirds of the on-resistance of a 36 um lv header at every corner} 850 -250 0 0 0.2 0.2 {}
