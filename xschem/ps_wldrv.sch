v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 0 40 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDDP}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
T {pull-up 4.0/0.13 in four fingers: the tier-3 bitline falls to vdd/2 in 0.289 ns at tt with the extracted array, 0.305 ns with 2.0} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=4.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {pull-down 1.0/0.13: the wordline falls before SAE rises} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 920 -30 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 920 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=VSS}
