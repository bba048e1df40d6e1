v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {ipin.sym} 0 40 0 0 {name=p2 lab=B}
C {ipin.sym} 0 80 0 0 {name=p3 lab=C}
C {opin.sym} 0 120 0 0 {name=p4 lab=Y}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
T {pull-up 0.6/0.13: one device lifts the driver input} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {pull-up 0.6/0.13: one device lifts the driver input} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l5 lab=B}
C {lab_pin.sym} 920 -30 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} 920 30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=VDD}
T {pull-up 0.6/0.13: one device lifts the driver input} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l9 lab=C}
C {lab_pin.sym} 1620 -30 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VDD}
T {pull-down 0.9/0.13: three in series match one pull-up} 2240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l13 lab=A}
C {lab_pin.sym} 2320 -30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 2320 30 0 0 {name=l15 lab=mid1}
C {lab_pin.sym} 2320 0 0 0 {name=l16 lab=VSS}
T {pull-down 0.9/0.13: three in series match one pull-up} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=B}
C {lab_pin.sym} 220 170 0 0 {name=l18 lab=mid1}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=mid2}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {pull-down 0.9/0.13: three in series match one pull-up} 840 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l21 lab=C}
C {lab_pin.sym} 920 170 0 0 {name=l22 lab=mid2}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l24 lab=VSS}
