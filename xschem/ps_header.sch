v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=HDR_OFF}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VDDP}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
T {150/0.15 in 30 fingers: 49 mV dip at 2.8 mA, 0.26 uA off at ff 85 c} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.15u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=HDR_OFF}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
