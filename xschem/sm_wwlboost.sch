v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write wordline boost: lifts the rail of the WWL drivers above VDDP while WREN is high} -200 -620 0 0 0.4 0.4 {}
T {VBST sits at VDDP through MPRE. WREN turns MPRE off and drives the bottom plate of CB up, so the rail and the one WWL whose driver is on rise by a fixed fraction of VDDP.} -200 -580 0 0 0.25 0.25 {}
T {Every PMOS with a p+ region on VBST has its n-well on VBST, and the gate of MPRE swings to VBST, so MPRE stays off while the rail is lifted.} -200 -550 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=WREN}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=VBST}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MK1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=WREN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=KB}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MK1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=KB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=WREN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {input inverter} 50 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MK2P w=2.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=KB}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=BOT}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MK2N w=1.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=BOT}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=KB}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VSS}
T {bottom-plate driver: CB swings in about 0.2 ns} 450 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CB model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l17 lab=VBST}
C {lab_pin.sym} 800 -170 0 0 {name=l18 lab=BOT}
T {the bound of the boost: about 87 fF against the rail, the drivers' wells and the selected WWL with its 14.5 fF of wire, a kick of about 0.2 VDDP (WWL 1.28 V to 1.32 V at SS and SF 1.08 V -20 C), so VBST stays under 1.6 V at VDD 1.32 V at every corner and temperature (1.583 V at SS 1.32 V -20 C). 7.2 um left one SF sample unwritten. No clamp is needed, and none bleeds the plateau where the write needs it.} 850 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MGP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l19 lab=VBST}
C {lab_pin.sym} 1180 -300 0 0 {name=l20 lab=KB}
C {lab_pin.sym} 1220 -270 0 0 {name=l21 lab=G}
C {lab_pin.sym} 1220 -300 0 0 {name=l22 lab=VBST}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MGN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l23 lab=G}
C {lab_pin.sym} 1180 -100 0 0 {name=l24 lab=KB}
C {lab_pin.sym} 1220 -70 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l26 lab=VSS}
T {gate driver of MPRE on VBST} 1250 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPRE w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l27 lab=VDDP}
C {lab_pin.sym} 1580 -300 0 0 {name=l28 lab=G}
C {lab_pin.sym} 1620 -270 0 0 {name=l29 lab=VBST}
C {lab_pin.sym} 1620 -300 0 0 {name=l30 lab=VBST}
T {precharge: refills the rail between writes, and lets it follow VDDP through the wake-up ramp} 1650 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -200 0 0 {name=CWELL model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l47 lab=VBST}
C {lab_pin.sym} 2400 -170 0 0 {name=l48 lab=VSS}
T {local wire, the n-wells of MPRE and MGP and the top plate's own parasitic} 2450 -220 0 0 0.2 0.2 {}
