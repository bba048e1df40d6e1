* the periphery of ps_core around bitlines bl0..bl15 and blb0..blb15 and
* wordlines wl0 and wl15, which the deck loads; the other rows stay low

* supply and rail
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
xheader hdr_off vddp vdd ps_header
xdecap vddp 0 cap_cmim w=45u l=45u

* controls held awake
vpd pd_source 0 0
rpd pd_source pd 1k
vhdr hdr_source 0 0
rhdr hdr_source hdr_off 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k
vwe we_source 0 0
rwe we_source we 1k
vdata data_source 0 0

* access block and phases
xlatch_pd pd le le_n pd_q access vdd vdd 0 ps_inlatch
xphase clk clamp access hdr_off wlen pre_n sae le le_n vddp vdd 0 ps_phase

* address latches, all four bits from one pin
ra0 addr_source a0 1k
ra1 addr_source a1 1k
ra2 addr_source a2 1k
ra3 addr_source a3 1k
xlatch_a0 a0 le le_n a0_q a0_qb vdd vdd 0 ps_inlatch
xlatch_a1 a1 le le_n a1_q a1_qb vdd vdd 0 ps_inlatch
xlatch_a2 a2 le le_n a2_q a2_qb vdd vdd 0 ps_inlatch
xlatch_a3 a3 le le_n a3_q a3_qb vdd vdd 0 ps_inlatch
xlatch_we we le le_n we_q we_qb vdd vdd 0 ps_inlatch

* predecode
xna0 a1_qb a0_qb na0 vddp vdd 0 ps_nand2
xna1 a1_qb a0_q na1 vddp vdd 0 ps_nand2
xna2 a1_q a0_qb na2 vddp vdd 0 ps_nand2
xna3 a1_q a0_q na3 vddp vdd 0 ps_nand2
xia0 na0 pa0 vddp vdd 0 ps_wldrv
xia1 na1 pa1 vddp vdd 0 ps_wldrv
xia2 na2 pa2 vddp vdd 0 ps_wldrv
xia3 na3 pa3 vddp vdd 0 ps_wldrv
xnb0 a3_qb a2_qb nb0 vddp vdd 0 ps_nand2
xnb1 a3_qb a2_q nb1 vddp vdd 0 ps_nand2
xnb2 a3_q a2_qb nb2 vddp vdd 0 ps_nand2
xnb3 a3_q a2_q nb3 vddp vdd 0 ps_nand2
xib0 nb0 pb0 vddp vdd 0 ps_wldrv
xib1 nb1 pb1 vddp vdd 0 ps_wldrv
xib2 nb2 pb2 vddp vdd 0 ps_wldrv
xib3 nb3 pb3 vddp vdd 0 ps_wldrv

* rows 0 and 15 driven; the other row gates load WLEN and the predecode
xsel0 wlen pa0 pb0 wlb0 vddp vdd 0 ps_nand3
xdrv0 wlb0 wl0 vddp vdd 0 ps_wldrv
xclamp0 wl0 clamp 0 ps_wlclamp
cw_wl0 wl0 0 7.68f
xsel15 wlen pa3 pb3 wlb15 vddp vdd 0 ps_nand3
xdrv15 wlb15 wl15 vddp vdd 0 ps_wldrv
xclamp15 wl15 clamp 0 ps_wlclamp
cw_wl15 wl15 0 7.68f
xsel1 wlen pa1 pb0 wlb1 vddp vdd 0 ps_nand3
xsel2 wlen pa2 pb0 wlb2 vddp vdd 0 ps_nand3
xsel3 wlen pa3 pb0 wlb3 vddp vdd 0 ps_nand3
xsel4 wlen pa0 pb1 wlb4 vddp vdd 0 ps_nand3
xsel5 wlen pa1 pb1 wlb5 vddp vdd 0 ps_nand3
xsel6 wlen pa2 pb1 wlb6 vddp vdd 0 ps_nand3
xsel7 wlen pa3 pb1 wlb7 vddp vdd 0 ps_nand3
xsel8 wlen pa0 pb2 wlb8 vddp vdd 0 ps_nand3
xsel9 wlen pa1 pb2 wlb9 vddp vdd 0 ps_nand3
xsel10 wlen pa2 pb2 wlb10 vddp vdd 0 ps_nand3
xsel11 wlen pa3 pb2 wlb11 vddp vdd 0 ps_nand3
xsel12 wlen pa0 pb3 wlb12 vddp vdd 0 ps_nand3
xsel13 wlen pa1 pb3 wlb13 vddp vdd 0 ps_nand3
xsel14 wlen pa2 pb3 wlb14 vddp vdd 0 ps_nand3

* write enable
xwen_nand we_q wlen wen_n vddp vdd 0 ps_nand2
xwen_drv wen_n wen vddp vdd 0 ps_wldrv

* output hold
xhold_inv clamp clamp_n vdd vdd 0 ps_wldrv
xarm_inv wlen wlen_n vdd vdd 0 ps_wldrv
xarm_set wlen_n armed_n armed vdd vdd 0 ps_nand2
xarm_clear clamp_n armed armed_n vdd vdd 0 ps_nand2
xhold_reset sae clamp_n armed reset_n vdd vdd 0 ps_nand3
xhold_set clamp_n hold_n hold vdd vdd 0 ps_nand2
xhold_clear reset_n hold hold_n vdd vdd 0 ps_nand2
* columns: data latch, slice, output hold and its 10 fF load
rd0 data_source d0 1k
xlatch_d0 d0 le le_n d0_q d0_qb vdd vdd 0 ps_inlatch
xcol0 bl0 blb0 pre_n sae wen d0_q sa_q0 vddp vdd 0 ps_colslice
xhold0 sa_q0 hold q0 vdd 0 ps_qhold
cq0 q0 0 10f
rd1 data_source d1 1k
xlatch_d1 d1 le le_n d1_q d1_qb vdd vdd 0 ps_inlatch
xcol1 bl1 blb1 pre_n sae wen d1_q sa_q1 vddp vdd 0 ps_colslice
xhold1 sa_q1 hold q1 vdd 0 ps_qhold
cq1 q1 0 10f
rd2 data_source d2 1k
xlatch_d2 d2 le le_n d2_q d2_qb vdd vdd 0 ps_inlatch
xcol2 bl2 blb2 pre_n sae wen d2_q sa_q2 vddp vdd 0 ps_colslice
xhold2 sa_q2 hold q2 vdd 0 ps_qhold
cq2 q2 0 10f
rd3 data_source d3 1k
xlatch_d3 d3 le le_n d3_q d3_qb vdd vdd 0 ps_inlatch
xcol3 bl3 blb3 pre_n sae wen d3_q sa_q3 vddp vdd 0 ps_colslice
xhold3 sa_q3 hold q3 vdd 0 ps_qhold
cq3 q3 0 10f
rd4 data_source d4 1k
xlatch_d4 d4 le le_n d4_q d4_qb vdd vdd 0 ps_inlatch
xcol4 bl4 blb4 pre_n sae wen d4_q sa_q4 vddp vdd 0 ps_colslice
xhold4 sa_q4 hold q4 vdd 0 ps_qhold
cq4 q4 0 10f
rd5 data_source d5 1k
xlatch_d5 d5 le le_n d5_q d5_qb vdd vdd 0 ps_inlatch
xcol5 bl5 blb5 pre_n sae wen d5_q sa_q5 vddp vdd 0 ps_colslice
xhold5 sa_q5 hold q5 vdd 0 ps_qhold
cq5 q5 0 10f
rd6 data_source d6 1k
xlatch_d6 d6 le le_n d6_q d6_qb vdd vdd 0 ps_inlatch
xcol6 bl6 blb6 pre_n sae wen d6_q sa_q6 vddp vdd 0 ps_colslice
xhold6 sa_q6 hold q6 vdd 0 ps_qhold
cq6 q6 0 10f
rd7 data_source d7 1k
xlatch_d7 d7 le le_n d7_q d7_qb vdd vdd 0 ps_inlatch
xcol7 bl7 blb7 pre_n sae wen d7_q sa_q7 vddp vdd 0 ps_colslice
xhold7 sa_q7 hold q7 vdd 0 ps_qhold
cq7 q7 0 10f
rd8 data_source d8 1k
xlatch_d8 d8 le le_n d8_q d8_qb vdd vdd 0 ps_inlatch
xcol8 bl8 blb8 pre_n sae wen d8_q sa_q8 vddp vdd 0 ps_colslice
xhold8 sa_q8 hold q8 vdd 0 ps_qhold
cq8 q8 0 10f
rd9 data_source d9 1k
xlatch_d9 d9 le le_n d9_q d9_qb vdd vdd 0 ps_inlatch
xcol9 bl9 blb9 pre_n sae wen d9_q sa_q9 vddp vdd 0 ps_colslice
xhold9 sa_q9 hold q9 vdd 0 ps_qhold
cq9 q9 0 10f
rd10 data_source d10 1k
xlatch_d10 d10 le le_n d10_q d10_qb vdd vdd 0 ps_inlatch
xcol10 bl10 blb10 pre_n sae wen d10_q sa_q10 vddp vdd 0 ps_colslice
xhold10 sa_q10 hold q10 vdd 0 ps_qhold
cq10 q10 0 10f
rd11 data_source d11 1k
xlatch_d11 d11 le le_n d11_q d11_qb vdd vdd 0 ps_inlatch
xcol11 bl11 blb11 pre_n sae wen d11_q sa_q11 vddp vdd 0 ps_colslice
xhold11 sa_q11 hold q11 vdd 0 ps_qhold
cq11 q11 0 10f
rd12 data_source d12 1k
xlatch_d12 d12 le le_n d12_q d12_qb vdd vdd 0 ps_inlatch
xcol12 bl12 blb12 pre_n sae wen d12_q sa_q12 vddp vdd 0 ps_colslice
xhold12 sa_q12 hold q12 vdd 0 ps_qhold
cq12 q12 0 10f
rd13 data_source d13 1k
xlatch_d13 d13 le le_n d13_q d13_qb vdd vdd 0 ps_inlatch
xcol13 bl13 blb13 pre_n sae wen d13_q sa_q13 vddp vdd 0 ps_colslice
xhold13 sa_q13 hold q13 vdd 0 ps_qhold
cq13 q13 0 10f
rd14 data_source d14 1k
xlatch_d14 d14 le le_n d14_q d14_qb vdd vdd 0 ps_inlatch
xcol14 bl14 blb14 pre_n sae wen d14_q sa_q14 vddp vdd 0 ps_colslice
xhold14 sa_q14 hold q14 vdd 0 ps_qhold
cq14 q14 0 10f
rd15 data_source d15 1k
xlatch_d15 d15 le le_n d15_q d15_qb vdd vdd 0 ps_inlatch
xcol15 bl15 blb15 pre_n sae wen d15_q sa_q15 vddp vdd 0 ps_colslice
xhold15 sa_q15 hold q15 vdd 0 ps_qhold
cq15 q15 0 10f
