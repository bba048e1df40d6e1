v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=D}
C {ipin.sym} 0 120 0 0 {name=p4 lab=WEN}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
T {0.4/0.13: data inverter, not timing critical} 350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MDBP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l1 lab=D}
C {lab_pin.sym} 320 10 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 320 70 0 0 {name=l3 lab=DB}
C {lab_pin.sym} 320 40 0 0 {name=l4 lab=VDD}
T {0.2/0.13: data inverter} 800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 40 0 0 {name=MDBN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 40 0 0 {name=l5 lab=D}
C {lab_pin.sym} 770 10 0 0 {name=l6 lab=DB}
C {lab_pin.sym} 770 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 770 40 0 0 {name=l8 lab=VSS}
T {0.4/0.13: enable inverter for the pull-ups} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MWBP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=l9 lab=WEN}
C {lab_pin.sym} 1220 10 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 1220 70 0 0 {name=l11 lab=WENB}
C {lab_pin.sym} 1220 40 0 0 {name=l12 lab=VDD}
T {0.2/0.13: enable inverter} 1700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 40 0 0 {name=MWBN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 40 0 0 {name=l13 lab=WEN}
C {lab_pin.sym} 1670 10 0 0 {name=l14 lab=WENB}
C {lab_pin.sym} 1670 70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1670 40 0 0 {name=l16 lab=VSS}
T {1.0/0.13: enable next to the bitline, 5x the cell pass gate} 350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MENBL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=WEN}
C {lab_pin.sym} 320 170 0 0 {name=l18 lab=BL}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=wbl}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
T {1.0/0.13: data, stack with MENBL} 800 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MDBL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 200 0 0 {name=l21 lab=DB}
C {lab_pin.sym} 770 170 0 0 {name=l22 lab=wbl}
C {lab_pin.sym} 770 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 770 200 0 0 {name=l24 lab=VSS}
T {1.0/0.13: holds the high bitline at VDDP for write-through} 1250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MUENBL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l25 lab=WENB}
C {lab_pin.sym} 1220 170 0 0 {name=l26 lab=ubl}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=BL}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=VDD}
T {1.0/0.13: data, stack with MUENBL} 1700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 200 0 0 {name=MUDBL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 200 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 1670 170 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 1670 230 0 0 {name=l31 lab=ubl}
C {lab_pin.sym} 1670 200 0 0 {name=l32 lab=VDD}
T {1.0/0.13: same as MENBL} 350 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MENBLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 360 0 0 {name=l33 lab=WEN}
C {lab_pin.sym} 320 330 0 0 {name=l34 lab=BLB}
C {lab_pin.sym} 320 390 0 0 {name=l35 lab=wblb}
C {lab_pin.sym} 320 360 0 0 {name=l36 lab=VSS}
T {1.0/0.13: same as MDBL} 800 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 360 0 0 {name=MDBLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 360 0 0 {name=l37 lab=D}
C {lab_pin.sym} 770 330 0 0 {name=l38 lab=wblb}
C {lab_pin.sym} 770 390 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 770 360 0 0 {name=l40 lab=VSS}
T {1.0/0.13: same as MUENBL} 1250 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=MUENBLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=l41 lab=WENB}
C {lab_pin.sym} 1220 330 0 0 {name=l42 lab=ublb}
C {lab_pin.sym} 1220 390 0 0 {name=l43 lab=BLB}
C {lab_pin.sym} 1220 360 0 0 {name=l44 lab=VDD}
T {1.0/0.13: same as MUDBL} 1700 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 360 0 0 {name=MUDBLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 360 0 0 {name=l45 lab=D}
C {lab_pin.sym} 1670 330 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 1670 390 0 0 {name=l47 lab=ublb}
C {lab_pin.sym} 1670 360 0 0 {name=l48 lab=VDD}
