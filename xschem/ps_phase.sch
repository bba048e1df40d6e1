v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CLAMP}
C {ipin.sym} 0 60 0 0 {name=p11 lab=ACCESS}
C {opin.sym} 0 80 0 0 {name=p3 lab=WLEN}
C {opin.sym} 0 120 0 0 {name=p4 lab=PRE_N}
C {opin.sym} 0 160 0 0 {name=p5 lab=SAE}
C {opin.sym} 0 200 0 0 {name=p6 lab=LE}
C {opin.sym} 0 240 0 0 {name=p7 lab=LE_N}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VDDP}
C {iopin.sym} 0 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 360 0 0 {name=p10 lab=VSS}
T {clock inverter 2.0/1.0: precharge nand and delay chain} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=CLK_N}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {clock inverter 2.0/1.0: precharge nand and delay chain} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 920 -30 0 0 {name=l6 lab=CLK_N}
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
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=CLK}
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
C {lab_pin.sym} 1580 200 0 0 {name=l25 lab=CLK}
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
T {series 1.5/0.13: the opening edge is not critical} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l41 lab=WLEN}
C {lab_pin.sym} 1620 370 0 0 {name=l42 lab=VDDP}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=l1}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=VDD}
T {series 1.5/0.13: the opening edge is not critical} 2240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 400 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 2320 370 0 0 {name=l46 lab=l1}
C {lab_pin.sym} 2320 430 0 0 {name=l47 lab=LE}
C {lab_pin.sym} 2320 400 0 0 {name=l48 lab=VDD}
T {2.0/0.13: le falls soon after clk for hold, with about 40 fF of drawn wiring on le} 140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M13 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 220 570 0 0 {name=l50 lab=LE}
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
C {lab_pin.sym} 1620 570 0 0 {name=l58 lab=VDDP}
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
T {tap for the precharge start} 2240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1000 0 0 {name=l93 lab=d3}
C {lab_pin.sym} 2320 970 0 0 {name=l94 lab=d4}
C {lab_pin.sym} 2320 1030 0 0 {name=l95 lab=VSS}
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
T {fast reset of the sae delay} 2240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1200 0 0 {name=l109 lab=d5}
C {lab_pin.sym} 2320 1170 0 0 {name=l110 lab=d6}
C {lab_pin.sym} 2320 1230 0 0 {name=l111 lab=VSS}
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
