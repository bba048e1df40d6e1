v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CLAMP}
C {ipin.sym} 0 60 0 0 {name=p11 lab=ACCESS}
C {ipin.sym} 0 70 0 0 {name=p12 lab=HDR_OFF}
C {opin.sym} 0 80 0 0 {name=p3 lab=WLEN}
C {opin.sym} 0 120 0 0 {name=p4 lab=PRE_N}
C {opin.sym} 0 160 0 0 {name=p5 lab=SAE}
C {opin.sym} 0 200 0 0 {name=p6 lab=LE}
C {opin.sym} 0 240 0 0 {name=p7 lab=LE_N}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VDDP}
C {iopin.sym} 0 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 360 0 0 {name=p10 lab=VSS}
T {2.0/1.0: the wordline gate's clock, gated for the wake-up} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CLK_N}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=CLKP}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {2.0/1.0: the wordline gate's clock, gated for the wake-up} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l5 lab=CLK_N}
C {lab_pin.sym} 920 -30 0 0 {name=l6 lab=CLKP}
C {lab_pin.sym} 920 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=VSS}
T {minimum width: clamp is a static level} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l9 lab=CLAMP}
C {lab_pin.sym} 1620 -30 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=CLAMP_N}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VDD}
T {minimum width: clamp is a static level} 2240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l13 lab=CLAMP}
C {lab_pin.sym} 2320 -30 0 0 {name=l14 lab=CLAMP_N}
C {lab_pin.sym} 2320 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l16 lab=VSS}
T {1.5/0.13: drives the wlen inverter} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=CLKP}
C {lab_pin.sym} 220 170 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=WLEN_N}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VDD}
T {1.5/0.13: drives the wlen inverter} 840 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l21 lab=CLAMP_N}
C {lab_pin.sym} 920 170 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=WLEN_N}
C {lab_pin.sym} 920 200 0 0 {name=l24 lab=VDD}
T {2.0/0.13: stack of three matches the pull-up} 1540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l25 lab=CLKP}
C {lab_pin.sym} 1620 170 0 0 {name=l26 lab=WLEN_N}
C {lab_pin.sym} 1620 230 0 0 {name=l27 lab=w1}
C {lab_pin.sym} 1620 200 0 0 {name=l28 lab=VSS}
T {2.0/0.13: stack of three matches the pull-up} 2240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=l29 lab=CLAMP_N}
C {lab_pin.sym} 2320 170 0 0 {name=l30 lab=w1}
C {lab_pin.sym} 2320 230 0 0 {name=l31 lab=w2}
C {lab_pin.sym} 2320 200 0 0 {name=l32 lab=VSS}
T {wlen pull-up 2.0/0.13: slow rise keeps the wordline behind pre_n} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l33 lab=WLEN_N}
C {lab_pin.sym} 220 370 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=WLEN}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=VDD}
T {wlen pull-down 2.5/0.13: wordlines low before sae} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l37 lab=WLEN_N}
C {lab_pin.sym} 920 370 0 0 {name=l38 lab=WLEN}
C {lab_pin.sym} 920 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l40 lab=VSS}
T {series 1.5/0.13 on vdd: the opening edge is not critical} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l41 lab=WLEN}
C {lab_pin.sym} 1620 370 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=l1}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=VDD}
T {series 1.5/0.13: the opening edge is not critical} 2240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 400 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 2320 370 0 0 {name=l46 lab=l1}
C {lab_pin.sym} 2320 430 0 0 {name=l47 lab=LE}
C {lab_pin.sym} 2320 400 0 0 {name=l48 lab=VDD}
T {2.5/0.13 with the 2.5 hdr_on gate above it: le falls soon after clk for hold, with about 40 fF of drawn wiring on le} 140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M13 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 220 570 0 0 {name=l50 lab=l2}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=VSS}
T {1.5/0.13: le falls 60 ps after clk for hold} 840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l53 lab=WLEN}
C {lab_pin.sym} 920 570 0 0 {name=l54 lab=LE}
C {lab_pin.sym} 920 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=VSS}
T {4.0/1.0: le_n must close the latch inputs before they change 0.3 ns after clk; about 50 fF of drawn wiring on le_n} 1540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M15 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l57 lab=LE}
C {lab_pin.sym} 1620 570 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=LE_N}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=VDD}
T {4.0/1.0: le_n rises soon after clk for hold} 2240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 600 0 0 {name=l61 lab=LE}
C {lab_pin.sym} 2320 570 0 0 {name=l62 lab=LE_N}
C {lab_pin.sym} 2320 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2320 600 0 0 {name=l64 lab=VSS}
T {0.15/0.6: sae rises 0.38 ns after clk fall} 140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M17 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l65 lab=CLK_N}
C {lab_pin.sym} 220 770 0 0 {name=l66 lab=VDDP}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=d1}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=VDD}
T {0.15/0.6: sae rises 0.38 ns after clk fall} 840 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M18 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l69 lab=CLK_N}
C {lab_pin.sym} 920 770 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 920 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l72 lab=VSS}
T {tap for the sae start} 1540 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l73 lab=d1}
C {lab_pin.sym} 1620 770 0 0 {name=l74 lab=VDDP}
C {lab_pin.sym} 1620 830 0 0 {name=l75 lab=d2}
C {lab_pin.sym} 1620 800 0 0 {name=l76 lab=VDD}
T {tap for the sae start} 2240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 800 0 0 {name=l77 lab=d1}
C {lab_pin.sym} 2320 770 0 0 {name=l78 lab=d2}
C {lab_pin.sym} 2320 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2320 800 0 0 {name=l80 lab=VSS}
T {0.15/0.9: pre_n falls 0.23 ns after sae} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M21 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l81 lab=d2}
C {lab_pin.sym} 220 970 0 0 {name=l82 lab=VDDP}
C {lab_pin.sym} 220 1030 0 0 {name=l83 lab=d3}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=VDD}
T {0.15/0.9: pre_n falls 0.23 ns after sae} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M22 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l85 lab=d2}
C {lab_pin.sym} 920 970 0 0 {name=l86 lab=d3}
C {lab_pin.sym} 920 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l88 lab=VSS}
T {tap for the precharge start} 1540 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l89 lab=d3}
C {lab_pin.sym} 1620 970 0 0 {name=l90 lab=VDDP}
C {lab_pin.sym} 1620 1030 0 0 {name=l91 lab=d4}
C {lab_pin.sym} 1620 1000 0 0 {name=l92 lab=VDD}
T {0.3/0.13 above the rdy gate: the fall of d4 times nothing} 2240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1000 0 0 {name=l93 lab=d3}
C {lab_pin.sym} 2320 970 0 0 {name=l94 lab=d4}
C {lab_pin.sym} 2320 1030 0 0 {name=l95 lab=x4}
C {lab_pin.sym} 2320 1000 0 0 {name=l96 lab=VSS}
T {fast reset of the sae delay} 140 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l97 lab=d4}
C {lab_pin.sym} 220 1170 0 0 {name=l98 lab=VDDP}
C {lab_pin.sym} 220 1230 0 0 {name=l99 lab=d5}
C {lab_pin.sym} 220 1200 0 0 {name=l100 lab=VDD}
T {long pull-down 0.15/1.4: sae width 1.5 ns} 840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M26 l=1.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l101 lab=d4}
C {lab_pin.sym} 920 1170 0 0 {name=l102 lab=d5}
C {lab_pin.sym} 920 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l104 lab=VSS}
T {long pull-up 0.15/1.4: sae width 1.5 ns} 1540 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M27 l=1.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l105 lab=d5}
C {lab_pin.sym} 1620 1170 0 0 {name=l106 lab=VDDP}
C {lab_pin.sym} 1620 1230 0 0 {name=l107 lab=d6}
C {lab_pin.sym} 1620 1200 0 0 {name=l108 lab=VDD}
T {fast reset of the sae delay, above the rdy gate} 2240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1200 0 0 {name=l109 lab=d5}
C {lab_pin.sym} 2320 1170 0 0 {name=l110 lab=d6}
C {lab_pin.sym} 2320 1230 0 0 {name=l111 lab=x5}
C {lab_pin.sym} 2320 1200 0 0 {name=l112 lab=VSS}
T {fast reset of the sae delay} 140 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l113 lab=d6}
C {lab_pin.sym} 220 1370 0 0 {name=l114 lab=VDDP}
C {lab_pin.sym} 220 1430 0 0 {name=l115 lab=d7}
C {lab_pin.sym} 220 1400 0 0 {name=l116 lab=VDD}
T {0.15/0.6: the drawn wiring, 3 fF on d7 and about 1 fF on d3, d5 and d6, widens sae by a third; drawn, sae is 1.8 ns wide at tt} 840 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M30 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l117 lab=d6}
C {lab_pin.sym} 920 1370 0 0 {name=l118 lab=d7}
C {lab_pin.sym} 920 1430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l120 lab=VSS}
T {1.8/0.13: drives the 6.0/3.0 sae inverter} 1540 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=M31 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l121 lab=d2}
C {lab_pin.sym} 1620 1370 0 0 {name=l122 lab=VDDP}
C {lab_pin.sym} 1620 1430 0 0 {name=l123 lab=SAE_N}
C {lab_pin.sym} 1620 1400 0 0 {name=l124 lab=VDD}
T {1.8/0.13: drives the 6.0/3.0 sae inverter} 2240 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1400 0 0 {name=M32 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1400 0 0 {name=l125 lab=d7}
C {lab_pin.sym} 2320 1370 0 0 {name=l126 lab=VDDP}
C {lab_pin.sym} 2320 1430 0 0 {name=l127 lab=SAE_N}
C {lab_pin.sym} 2320 1400 0 0 {name=l128 lab=VDD}
T {1.8/0.13: drives the 6.0/3.0 sae inverter} 140 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M33 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1600 0 0 {name=l129 lab=d2}
C {lab_pin.sym} 220 1570 0 0 {name=l130 lab=SAE_N}
C {lab_pin.sym} 220 1630 0 0 {name=l131 lab=s1}
C {lab_pin.sym} 220 1600 0 0 {name=l132 lab=VSS}
T {1.8/0.13: drives the 6.0/3.0 sae inverter} 840 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=M34 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1600 0 0 {name=l133 lab=d7}
C {lab_pin.sym} 920 1570 0 0 {name=l134 lab=s1}
C {lab_pin.sym} 920 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1600 0 0 {name=l136 lab=VSS}
T {sae driver 6.0/3.0: 40 fF of sense amplifiers, sae to q 46 ps faster than 2.0/1.0} 1540 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M35 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1600 0 0 {name=l137 lab=SAE_N}
C {lab_pin.sym} 1620 1570 0 0 {name=l138 lab=VDDP}
C {lab_pin.sym} 1620 1630 0 0 {name=l139 lab=SAE}
C {lab_pin.sym} 1620 1600 0 0 {name=l140 lab=VDD}
T {sae driver 6.0/3.0: 40 fF of sense amplifiers, sae to q 46 ps faster than 2.0/1.0} 2240 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=M36 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1600 0 0 {name=l141 lab=SAE_N}
C {lab_pin.sym} 2320 1570 0 0 {name=l142 lab=SAE}
C {lab_pin.sym} 2320 1630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2320 1600 0 0 {name=l144 lab=VSS}
T {3.0/0.13: 30 fF of precharge gates off before the wordline} 140 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=M37 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=l145 lab=CLK_N}
C {lab_pin.sym} 220 1770 0 0 {name=l146 lab=VDDP}
C {lab_pin.sym} 220 1830 0 0 {name=l147 lab=PRE_N}
C {lab_pin.sym} 220 1800 0 0 {name=l148 lab=VDD}
T {3.0/0.13: 30 fF of precharge gates off before the wordline} 840 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=M38 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l149 lab=d4}
C {lab_pin.sym} 920 1770 0 0 {name=l150 lab=VDDP}
C {lab_pin.sym} 920 1830 0 0 {name=l151 lab=PRE_N}
C {lab_pin.sym} 920 1800 0 0 {name=l152 lab=VDD}
T {3.0/0.13: 30 fF of precharge gates off before the wordline} 1540 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M39 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l153 lab=CLK_N}
C {lab_pin.sym} 1620 1770 0 0 {name=l154 lab=PRE_N}
C {lab_pin.sym} 1620 1830 0 0 {name=l155 lab=p1}
C {lab_pin.sym} 1620 1800 0 0 {name=l156 lab=VSS}
T {3.0/0.13: 30 fF of precharge gates off before the wordline} 2240 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=M40 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1800 0 0 {name=l157 lab=d4}
C {lab_pin.sym} 2320 1770 0 0 {name=l158 lab=p1}
C {lab_pin.sym} 2320 1830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2320 1800 0 0 {name=l160 lab=VSS}
T {1.5/0.13: access gate, as the other pull-ups} 2940 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l161 lab=ACCESS}
C {lab_pin.sym} 3020 170 0 0 {name=l162 lab=VDDP}
C {lab_pin.sym} 3020 230 0 0 {name=l163 lab=WLEN_N}
C {lab_pin.sym} 3020 200 0 0 {name=l164 lab=VDD}
T {2.0/0.13: stack of three matches the pull-up} 3640 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=M42 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 200 0 0 {name=l165 lab=ACCESS}
C {lab_pin.sym} 3720 170 0 0 {name=l166 lab=w2}
C {lab_pin.sym} 3720 230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3720 200 0 0 {name=l168 lab=VSS}
T {minimum width: holds le high in power-down, when clk can run} 140 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2000 0 0 {name=l169 lab=HDR_ON}
C {lab_pin.sym} 220 1970 0 0 {name=l170 lab=l1}
C {lab_pin.sym} 220 2030 0 0 {name=l171 lab=LE}
C {lab_pin.sym} 220 2000 0 0 {name=l172 lab=VDD}
T {2.5/0.13: in series with the clk pull-down} 840 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=M44 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l173 lab=HDR_ON}
C {lab_pin.sym} 920 1970 0 0 {name=l174 lab=LE}
C {lab_pin.sym} 920 2030 0 0 {name=l175 lab=l2}
C {lab_pin.sym} 920 2000 0 0 {name=l176 lab=VSS}
T {minimum width: hdr_off is a static level} 1540 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2000 0 0 {name=l177 lab=HDR_OFF}
C {lab_pin.sym} 1620 1970 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 1620 2030 0 0 {name=l179 lab=HDR_ON}
C {lab_pin.sym} 1620 2000 0 0 {name=l180 lab=VDD}
T {minimum width: hdr_off is a static level} 2240 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2000 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2000 0 0 {name=l181 lab=HDR_OFF}
C {lab_pin.sym} 2320 1970 0 0 {name=l182 lab=HDR_ON}
C {lab_pin.sym} 2320 2030 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2320 2000 0 0 {name=l184 lab=VSS}
T {0.3/0.13: holds d4, so pre_n is low, while vddp comes up} 140 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2200 0 0 {name=l185 lab=RDY}
C {lab_pin.sym} 220 2170 0 0 {name=l186 lab=VDDP}
C {lab_pin.sym} 220 2230 0 0 {name=l187 lab=d4}
C {lab_pin.sym} 220 2200 0 0 {name=l188 lab=VDD}
T {0.3/0.13: the fall of d4 times nothing} 840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2200 0 0 {name=l189 lab=RDY}
C {lab_pin.sym} 920 2170 0 0 {name=l190 lab=x4}
C {lab_pin.sym} 920 2230 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 920 2200 0 0 {name=l192 lab=VSS}
T {minimum width: holds d6, so d7 and sae are low, while vddp comes up} 1540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=M63 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2200 0 0 {name=l193 lab=RDY}
C {lab_pin.sym} 1620 2170 0 0 {name=l194 lab=VDDP}
C {lab_pin.sym} 1620 2230 0 0 {name=l195 lab=d6}
C {lab_pin.sym} 1620 2200 0 0 {name=l196 lab=VDD}
T {minimum width: the fall of d6 times nothing} 2240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2200 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2200 0 0 {name=l197 lab=RDY}
C {lab_pin.sym} 2320 2170 0 0 {name=l198 lab=x5}
C {lab_pin.sym} 2320 2230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2320 2200 0 0 {name=l200 lab=VSS}
T {0.6/0.13: strong pull-up sets the trip of wait near vdd less a threshold} 140 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2400 0 0 {name=l201 lab=HDR_OFF}
C {lab_pin.sym} 220 2370 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 220 2430 0 0 {name=l203 lab=x1}
C {lab_pin.sym} 220 2400 0 0 {name=l204 lab=VDD}
T {0.6/0.13: strong pull-up sets the trip of wait near vdd less a threshold} 840 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2400 0 0 {name=l205 lab=VDDP}
C {lab_pin.sym} 920 2370 0 0 {name=l206 lab=x1}
C {lab_pin.sym} 920 2430 0 0 {name=l207 lab=WAIT}
C {lab_pin.sym} 920 2400 0 0 {name=l208 lab=VDD}
T {0.15/1.4: weak, so wait falls only when vddp is about half of vdd or more} 1540 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M51 l=1.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l209 lab=VDDP}
C {lab_pin.sym} 1620 2370 0 0 {name=l210 lab=WAIT}
C {lab_pin.sym} 1620 2430 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=l212 lab=VSS}
T {minimum width: wait is low while the header is open} 2240 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2400 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2400 0 0 {name=l213 lab=HDR_OFF}
C {lab_pin.sym} 2320 2370 0 0 {name=l214 lab=WAIT}
C {lab_pin.sym} 2320 2430 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2320 2400 0 0 {name=l216 lab=VSS}
T {0.3/0.13} 140 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2600 0 0 {name=l217 lab=HDR_OFF}
C {lab_pin.sym} 220 2570 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 220 2630 0 0 {name=l219 lab=x2}
C {lab_pin.sym} 220 2600 0 0 {name=l220 lab=VDD}
T {0.3/0.13: rdy rises after vddp passes the trip of wait} 840 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2600 0 0 {name=l221 lab=WAIT}
C {lab_pin.sym} 920 2570 0 0 {name=l222 lab=x2}
C {lab_pin.sym} 920 2630 0 0 {name=l223 lab=RDY}
C {lab_pin.sym} 920 2600 0 0 {name=l224 lab=VDD}
T {0.3/0.13} 1540 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2600 0 0 {name=l225 lab=WAIT}
C {lab_pin.sym} 1620 2570 0 0 {name=l226 lab=RDY}
C {lab_pin.sym} 1620 2630 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1620 2600 0 0 {name=l228 lab=VSS}
T {0.3/0.13: rdy falls at once when the header opens} 2240 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2600 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2600 0 0 {name=l229 lab=HDR_OFF}
C {lab_pin.sym} 2320 2570 0 0 {name=l230 lab=RDY}
C {lab_pin.sym} 2320 2630 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2320 2600 0 0 {name=l232 lab=VSS}
T {1.6/0.13 in two fingers: clk_n for the precharge nand, the delay chain and the wordline clock} 140 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=M57 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2800 0 0 {name=l233 lab=CLK}
C {lab_pin.sym} 220 2770 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 220 2830 0 0 {name=l235 lab=CLK_N}
C {lab_pin.sym} 220 2800 0 0 {name=l236 lab=VDD}
T {0.6/0.13 in two fingers: rdy is a static level} 840 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2800 0 0 {name=l237 lab=RDY}
C {lab_pin.sym} 920 2770 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 920 2830 0 0 {name=l239 lab=CLK_N}
C {lab_pin.sym} 920 2800 0 0 {name=l240 lab=VDD}
T {1.6/0.13 in two fingers: rdy above clk, so clk running in power-down moves no charge} 1540 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=M59 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2800 0 0 {name=l241 lab=RDY}
C {lab_pin.sym} 1620 2770 0 0 {name=l242 lab=CLK_N}
C {lab_pin.sym} 1620 2830 0 0 {name=l243 lab=x3}
C {lab_pin.sym} 1620 2800 0 0 {name=l244 lab=VSS}
T {1.6/0.13 in two fingers: clk_n falls with clk rise} 2240 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2800 0 0 {name=M60 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2800 0 0 {name=l245 lab=CLK}
C {lab_pin.sym} 2320 2770 0 0 {name=l246 lab=x3}
C {lab_pin.sym} 2320 2830 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2320 2800 0 0 {name=l248 lab=VSS}
