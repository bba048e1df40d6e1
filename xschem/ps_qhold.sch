v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {ipin.sym} 0 40 0 0 {name=p2 lab=HOLD}
C {opin.sym} 0 80 0 0 {name=p3 lab=Q}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
T {hold inverter at minimum width: a static level} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=HOLD}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=HOLD_N}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {hold inverter at minimum width: a static level} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l5 lab=HOLD}
C {lab_pin.sym} 920 -30 0 0 {name=l6 lab=HOLD_N}
C {lab_pin.sym} 920 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=VSS}
T {clocked input 1.8/0.8: the slow edge of d rises x through this stack} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l9 lab=D}
C {lab_pin.sym} 1620 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VDD}
T {clocked input 1.8/0.8: the slow edge of d rises x through this stack} 2240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} 2320 -30 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 2320 30 0 0 {name=l15 lab=X}
C {lab_pin.sym} 2320 0 0 0 {name=l16 lab=VDD}
T {clocked input 1.8/0.8: the slow edge of d rises x through this stack} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=HOLD_N}
C {lab_pin.sym} 220 170 0 0 {name=l18 lab=X}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {clocked input 1.8/0.8: the slow edge of d rises x through this stack} 840 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l21 lab=D}
C {lab_pin.sym} 920 170 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l24 lab=VSS}
T {output 2.0/1.0: 10 fF pin load and its wire} 1540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l25 lab=X}
C {lab_pin.sym} 1620 170 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l27 lab=Q}
C {lab_pin.sym} 1620 200 0 0 {name=l28 lab=VDD}
T {output 2.0/1.0: 10 fF pin load and its wire} 2240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=l29 lab=X}
C {lab_pin.sym} 2320 170 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 2320 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2320 200 0 0 {name=l32 lab=VSS}
T {clocked feedback at minimum width: leakage on vdd} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 220 370 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=n3}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=VDD}
T {clocked feedback at minimum width: leakage on vdd} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l37 lab=HOLD_N}
C {lab_pin.sym} 920 370 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 920 430 0 0 {name=l39 lab=X}
C {lab_pin.sym} 920 400 0 0 {name=l40 lab=VDD}
T {clocked feedback at minimum width: leakage on vdd} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l41 lab=HOLD}
C {lab_pin.sym} 1620 370 0 0 {name=l42 lab=X}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=n4}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=VSS}
T {clocked feedback at minimum width: leakage on vdd} 2240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 400 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 2320 370 0 0 {name=l46 lab=n4}
C {lab_pin.sym} 2320 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=l48 lab=VSS}
