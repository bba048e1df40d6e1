v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=WL}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CLAMP}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
T {clamp 0.6/0.13: wordline within 25 mV of vss while vddp ramps} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CLAMP}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
