periphsense control block: input hold, sense enable pulse and its delay after the wordline enable, with the loads of the core

.include ../build/xschem/ps_nand3.spice

* supplies; VDDP is taken straight from the supply, without the header
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vref vref 0 {vdd}
rref vref 0 1meg

* clock: rises at 10, 20 and 30 ns, falls at 15, 25 and 35 ns
vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* Every input changes 0.3 ns after each rising edge, between two words: A
* 5, WE high, D 0x5555 and PD low, then A 10, WE low, D 0xaaaa and PD high.
* The first word is latched at 10 and 30 ns (a write, each), the second at
* 20 ns, a cycle that PD holds off.
vword word 0 pwl(0 0 0.25n 0 0.35n {vdd} 10.25n {vdd} 10.35n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0)
vword_n word_n 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0 10.25n 0 10.35n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd})
ra0 word a0 1k
ra1 word_n a1 1k
ra2 word a2 1k
ra3 word_n a3 1k
rwe word we 1k
rd0 word d0 1k
rd1 word_n d1 1k
rd2 word d2 1k
rd3 word_n d3 1k
rd4 word d4 1k
rd5 word_n d5 1k
rd6 word d6 1k
rd7 word_n d7 1k
rd8 word d8 1k
rd9 word_n d9 1k
rd10 word d10 1k
rd11 word_n d11 1k
rd12 word d12 1k
rd13 word_n d13 1k
rd14 word d14 1k
rd15 word_n d15 1k
rpd word_n pd 1k

* awake: CLAMP and HDR_OFF low
vlow low_source 0 0
rclamp low_source clamp 1k
rhdr low_source hdr_off 1k

xctrl clk pd clamp hdr_off a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ a0_q a0_qb a1_q a1_qb a2_q a2_qb a3_q a3_qb wlen pre_n sae wen hold
+ d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd vdd 0 ps_ctrl

* SAE, PRE_N and WEN: the 71.8 um spine of ps_core (14.36 fF) and 16 slices.
* A slice's pin takes 3.15 fF (SAE), 2.26 fF (PRE_N) and 3.38 fF (WEN): the
* charge drawn by one schematic ps_colslice as the pin rises from 0 to 1.2 V
* at tt, bitlines at VDD and D low.
csae sae 0 64.8f
cpre pre_n 0 50.5f
cwen wen 0 68.4f

* WLEN: the A inputs of the 16 wordline nands of the row decoder, one row
* selected, and 10 fF of wiring
xrow0 wlen vdd vdd row0 vdd vdd 0 ps_nand3
xrow1 wlen 0 0 row1 vdd vdd 0 ps_nand3
xrow2 wlen 0 0 row2 vdd vdd 0 ps_nand3
xrow3 wlen 0 0 row3 vdd vdd 0 ps_nand3
xrow4 wlen 0 0 row4 vdd vdd 0 ps_nand3
xrow5 wlen 0 0 row5 vdd vdd 0 ps_nand3
xrow6 wlen 0 0 row6 vdd vdd 0 ps_nand3
xrow7 wlen 0 0 row7 vdd vdd 0 ps_nand3
xrow8 wlen 0 0 row8 vdd vdd 0 ps_nand3
xrow9 wlen 0 0 row9 vdd vdd 0 ps_nand3
xrow10 wlen 0 0 row10 vdd vdd 0 ps_nand3
xrow11 wlen 0 0 row11 vdd vdd 0 ps_nand3
xrow12 wlen 0 0 row12 vdd vdd 0 ps_nand3
xrow13 wlen 0 0 row13 vdd vdd 0 ps_nand3
xrow14 wlen 0 0 row14 vdd vdd 0 ps_nand3
xrow15 wlen 0 0 row15 vdd vdd 0 ps_nand3
cwlen wlen 0 10f

* the wiring of ps_core on the other outputs
chold hold 0 2f
ca0 a0_q 0 3f
ca0b a0_qb 0 3f
ca1 a1_q 0 3f
ca1b a1_qb 0 3f
ca2 a2_q 0 3f
ca2b a2_qb 0 3f
ca3 a3_q 0 3f
ca3b a3_qb 0 3f
cd0 d0_q 0 16.24f
cd1 d1_q 0 12.12f
cd2 d2_q 0 8.00f
cd3 d3_q 0 3.88f
cd4 d4_q 0 18.16f
cd5 d5_q 0 14.04f
cd6 d6_q 0 9.92f
cd7 d7_q 0 5.80f
cd8 d8_q 0 20.08f
cd9 d9_q 0 15.96f
cd10 d10_q 0 11.84f
cd11 d11_q 0 7.72f
cd12 d12_q 0 22.00f
cd13 d13_q 0 17.88f
cd14 d14_q 0 13.76f
cd15 d15_q 0 9.64f

.include ctrl_measure.inc
.end
