v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series nmos doubled to match the pull-up} 300 -120 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {ipin.sym} 0 40 0 0 {name=p2 lab=B}
C {opin.sym} 0 80 0 0 {name=p3 lab=Y}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=B}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=A}
C {lab_pin.sym} 220 170 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 320 0 0 {name=l13 lab=B}
C {lab_pin.sym} 220 290 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 220 350 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 320 0 0 {name=l16 lab=VSS}
