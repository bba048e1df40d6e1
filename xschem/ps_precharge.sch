v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
T {0.6/0.13: restores a discharged bitline in 0.25 ns at ss} 350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l1 lab=PRE_N}
C {lab_pin.sym} 320 10 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 320 70 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 320 40 0 0 {name=l4 lab=VDD}
T {0.6/0.13: same as MPBL} 800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 40 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 40 0 0 {name=l5 lab=PRE_N}
C {lab_pin.sym} 770 10 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} 770 70 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 770 40 0 0 {name=l8 lab=VDD}
T {0.4/0.13: equalizer, levels only} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MEQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=l9 lab=PRE_N}
C {lab_pin.sym} 1220 10 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 1220 70 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 1220 40 0 0 {name=l12 lab=VDD}
