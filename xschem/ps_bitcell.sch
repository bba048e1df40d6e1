v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-down 0.70/0.13: cell ratio 2.2 to the pass gate, read svnm at fs} 100 -160 0 0 0.25 0.25 {}
T {pass gate 0.32/0.13: write margin at sf with mismatch (0.20 gave 13 mV, 0.26 gave 50 mV)} 100 -130 0 0 0.25 0.25 {}
T {pull-up 0.30/0.13: wti at fs, pull-up to pass gate 0.94 for the write} 100 -100 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPU1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=QB}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MPD1 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 220 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPU2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MPD2 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 420 90 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 420 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MPG1 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 620 90 0 0 {name=l18 lab=BL}
C {lab_pin.sym} 620 150 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 620 120 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MPG2 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 820 90 0 0 {name=l22 lab=BLB}
C {lab_pin.sym} 820 150 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 820 120 0 0 {name=l24 lab=VSS}
