v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=SAE}
C {opin.sym} 0 120 0 0 {name=p4 lab=Q}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
T {0.4/0.13: isolation, small for low injection} 350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MISOP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 320 10 0 0 {name=l2 lab=BL}
C {lab_pin.sym} 320 70 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 320 40 0 0 {name=l4 lab=VDD}
T {0.4/0.13: same as MISOP} 800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 40 0 0 {name=MISON l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 40 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 770 10 0 0 {name=l6 lab=BLB}
C {lab_pin.sym} 770 70 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 770 40 0 0 {name=l8 lab=VDD}
T {0.6/0.13: clock delay, isolation off first} 350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MCKP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l9 lab=SAE}
C {lab_pin.sym} 320 170 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 320 230 0 0 {name=l11 lab=saeb}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=VDD}
T {0.3/0.13: clock delay} 800 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MCKN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 200 0 0 {name=l13 lab=SAE}
C {lab_pin.sym} 770 170 0 0 {name=l14 lab=saeb}
C {lab_pin.sym} 770 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 770 200 0 0 {name=l16 lab=VSS}
T {1.6/0.13: drives tail and four resets} 1250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MCKP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l17 lab=saeb}
C {lab_pin.sym} 1220 170 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=fire}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VDD}
T {0.8/0.13: drives the tail gate} 1700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 200 0 0 {name=MCKN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 200 0 0 {name=l21 lab=saeb}
C {lab_pin.sym} 1670 170 0 0 {name=l22 lab=fire}
C {lab_pin.sym} 1670 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1670 200 0 0 {name=l24 lab=VSS}
T {2.0/0.13: tail switch, wider gains no speed} 350 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MTAIL l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 360 0 0 {name=l25 lab=fire}
C {lab_pin.sym} 320 330 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 320 390 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 360 0 0 {name=l28 lab=VSS}
T {5.0/0.5 ng=2: 2.5 um2, 3.5 mV of the offset} 800 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 360 0 0 {name=MINP l=0.5u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 360 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 770 330 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 770 390 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 770 360 0 0 {name=l32 lab=VSS}
T {5.0/0.5 ng=2: 2.5 um2, 3.5 mV of the offset} 1250 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MINN l=0.5u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 1220 330 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 1220 390 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1220 360 0 0 {name=l36 lab=VSS}
T {3.0/0.4 ng=2: 0.6 of its mismatch reaches the input} 350 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MLNP l=0.4u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 320 490 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 320 550 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 320 520 0 0 {name=l40 lab=VSS}
T {3.0/0.4 ng=2: same as MLNP} 800 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 520 0 0 {name=MLNN l=0.4u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 520 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 770 490 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 770 550 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 770 520 0 0 {name=l44 lab=VSS}
T {1.5/0.3: 0.3 of its mismatch reaches the input} 1250 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MLPP l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1220 490 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 1220 550 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1220 520 0 0 {name=l48 lab=VDD}
T {1.5/0.3: same as MLPP} 1700 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 520 0 0 {name=MLPN l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 520 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 1670 490 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} 1670 550 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 1670 520 0 0 {name=l52 lab=VDD}
T {0.5/0.13: reset within the low phase} 350 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 680 0 0 {name=MRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 680 0 0 {name=l53 lab=fire}
C {lab_pin.sym} 320 650 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 320 710 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 320 680 0 0 {name=l56 lab=VDD}
T {0.5/0.13: same as MRON} 800 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 680 0 0 {name=MROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 680 0 0 {name=l57 lab=fire}
C {lab_pin.sym} 770 650 0 0 {name=l58 lab=VDDP}
C {lab_pin.sym} 770 710 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 770 680 0 0 {name=l60 lab=VDD}
T {0.5/0.13: clears the pair drains, no memory} 1250 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 680 0 0 {name=MRXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 680 0 0 {name=l61 lab=fire}
C {lab_pin.sym} 1220 650 0 0 {name=l62 lab=VDDP}
C {lab_pin.sym} 1220 710 0 0 {name=l63 lab=xp}
C {lab_pin.sym} 1220 680 0 0 {name=l64 lab=VDD}
T {0.5/0.13: same as MRXP} 1700 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 680 0 0 {name=MRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 680 0 0 {name=l65 lab=fire}
C {lab_pin.sym} 1670 650 0 0 {name=l66 lab=VDDP}
C {lab_pin.sym} 1670 710 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 1670 680 0 0 {name=l68 lab=VDD}
T {0.6/0.13: equal buffers keep the load free of latch state} 350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=MBSP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 840 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 320 810 0 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 320 870 0 0 {name=l71 lab=set}
C {lab_pin.sym} 320 840 0 0 {name=l72 lab=VDD}
T {0.3/0.13: equal buffer} 800 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 840 0 0 {name=MBSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 840 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 770 810 0 0 {name=l74 lab=set}
C {lab_pin.sym} 770 870 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 770 840 0 0 {name=l76 lab=VSS}
T {0.6/0.13: same as MBSP} 1250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 840 0 0 {name=MBRP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 840 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 1220 810 0 0 {name=l78 lab=VDDP}
C {lab_pin.sym} 1220 870 0 0 {name=l79 lab=reset}
C {lab_pin.sym} 1220 840 0 0 {name=l80 lab=VDD}
T {0.3/0.13: same as MBSN} 1700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 840 0 0 {name=MBRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 840 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1670 810 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 1670 870 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1670 840 0 0 {name=l84 lab=VSS}
T {0.8/0.13: nor series pull-up} 350 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MNQP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l85 lab=reset}
C {lab_pin.sym} 320 970 0 0 {name=l86 lab=VDDP}
C {lab_pin.sym} 320 1030 0 0 {name=l87 lab=nq1}
C {lab_pin.sym} 320 1000 0 0 {name=l88 lab=VDD}
T {0.8/0.13: nor series pull-up} 800 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=MNQP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1000 0 0 {name=l89 lab=qib}
C {lab_pin.sym} 770 970 0 0 {name=l90 lab=nq1}
C {lab_pin.sym} 770 1030 0 0 {name=l91 lab=qi}
C {lab_pin.sym} 770 1000 0 0 {name=l92 lab=VDD}
T {0.3/0.13: nor pull-down} 1250 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l93 lab=reset}
C {lab_pin.sym} 1220 970 0 0 {name=l94 lab=qi}
C {lab_pin.sym} 1220 1030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=VSS}
T {0.3/0.13: nor pull-down} 1700 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1000 0 0 {name=MNQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1000 0 0 {name=l97 lab=qib}
C {lab_pin.sym} 1670 970 0 0 {name=l98 lab=qi}
C {lab_pin.sym} 1670 1030 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1670 1000 0 0 {name=l100 lab=VSS}
T {0.8/0.13: nor series pull-up} 350 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1160 0 0 {name=MNBP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1160 0 0 {name=l101 lab=set}
C {lab_pin.sym} 320 1130 0 0 {name=l102 lab=VDDP}
C {lab_pin.sym} 320 1190 0 0 {name=l103 lab=nb1}
C {lab_pin.sym} 320 1160 0 0 {name=l104 lab=VDD}
T {0.8/0.13: nor series pull-up} 800 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1160 0 0 {name=MNBP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1160 0 0 {name=l105 lab=qi}
C {lab_pin.sym} 770 1130 0 0 {name=l106 lab=nb1}
C {lab_pin.sym} 770 1190 0 0 {name=l107 lab=qib}
C {lab_pin.sym} 770 1160 0 0 {name=l108 lab=VDD}
T {0.3/0.13: nor pull-down} 1250 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MNBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1160 0 0 {name=l109 lab=set}
C {lab_pin.sym} 1220 1130 0 0 {name=l110 lab=qib}
C {lab_pin.sym} 1220 1190 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1160 0 0 {name=l112 lab=VSS}
T {0.3/0.13: nor pull-down} 1700 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1160 0 0 {name=MNBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1160 0 0 {name=l113 lab=qi}
C {lab_pin.sym} 1670 1130 0 0 {name=l114 lab=qib}
C {lab_pin.sym} 1670 1190 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1670 1160 0 0 {name=l116 lab=VSS}
T {1.2/0.13: drives 10 fF in 50 ps} 350 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=MOUTP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1320 0 0 {name=l117 lab=qib}
C {lab_pin.sym} 320 1290 0 0 {name=l118 lab=VDDP}
C {lab_pin.sym} 320 1350 0 0 {name=l119 lab=Q}
C {lab_pin.sym} 320 1320 0 0 {name=l120 lab=VDD}
T {0.6/0.13: drives 10 fF in 50 ps} 800 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1320 0 0 {name=MOUTN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1320 0 0 {name=l121 lab=qib}
C {lab_pin.sym} 770 1290 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 770 1350 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 770 1320 0 0 {name=l124 lab=VSS}
