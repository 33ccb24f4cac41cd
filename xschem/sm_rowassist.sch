v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=WWL}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDDCELL}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MHEAD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l42 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 20 -170 0 0 {name=l43 sig_type=std_logic lab=VDDCELL}
C {lab_pin.sym} 20 -200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {restores VDDCELL within a few hundred ps} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MFOLLOW w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l46 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 420 -170 0 0 {name=l47 sig_type=std_logic lab=VDDCELL}
C {lab_pin.sym} 420 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {holds VDDCELL near WWL minus an NMOS threshold while writing} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLEVEL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l49 sig_type=std_logic lab=VDDCELL}
C {lab_pin.sym} -20 0 0 0 {name=l50 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} 20 30 0 0 {name=l51 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} 20 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {diode sinks the current that cells holding 1 push into VDDCELL} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPULL w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l53 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} -20 200 0 0 {name=l54 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 20 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {discharges VDDCELL in well under 1 ns, off device in power-down} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 100 0 0 {name=CWIRE model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l57 sig_type=std_logic lab=VDDCELL}
C {lab_pin.sym} 400 130 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {VDDCELL wire across 16 cells} 460 90 0 0 0.2 0.2 {}
