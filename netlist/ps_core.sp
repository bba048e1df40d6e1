.subckt ps_core CLK A0 A1 A2 A3 WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD HDR_OFF CLAMP VDD VSS

* periphery rail
xheader HDR_OFF VDDP VDD ps_header
xdecap VDDP VSS cap_cmim w=45u l=45u

* access block: PD, taken while CLK is low, stops the next access but lets
* SAE finish the one before, so CLAMP can follow the next rising edge
xclock_inv CLK CLK_N VDDP VDD VSS ps_wldrv
xlatch_pd PD CLK_N CLK PD_Q ACCESS VDDP VDD VSS ps_inlatch

* phases
xphase CLK CLAMP ACCESS WLEN PRE_N SAE LE LE_N VDDP VDD VSS ps_phase

* input latches
xlatch_a0 A0 LE LE_N A0_Q A0_QB VDDP VDD VSS ps_inlatch
xlatch_a1 A1 LE LE_N A1_Q A1_QB VDDP VDD VSS ps_inlatch
xlatch_a2 A2 LE LE_N A2_Q A2_QB VDDP VDD VSS ps_inlatch
xlatch_a3 A3 LE LE_N A3_Q A3_QB VDDP VDD VSS ps_inlatch
xlatch_we WE LE LE_N WE_Q WE_QB VDDP VDD VSS ps_inlatch
xlatch_d0 D0 LE LE_N D0_Q D0_QB VDDP VDD VSS ps_inlatch
xlatch_d1 D1 LE LE_N D1_Q D1_QB VDDP VDD VSS ps_inlatch
xlatch_d2 D2 LE LE_N D2_Q D2_QB VDDP VDD VSS ps_inlatch
xlatch_d3 D3 LE LE_N D3_Q D3_QB VDDP VDD VSS ps_inlatch
xlatch_d4 D4 LE LE_N D4_Q D4_QB VDDP VDD VSS ps_inlatch
xlatch_d5 D5 LE LE_N D5_Q D5_QB VDDP VDD VSS ps_inlatch
xlatch_d6 D6 LE LE_N D6_Q D6_QB VDDP VDD VSS ps_inlatch
xlatch_d7 D7 LE LE_N D7_Q D7_QB VDDP VDD VSS ps_inlatch
xlatch_d8 D8 LE LE_N D8_Q D8_QB VDDP VDD VSS ps_inlatch
xlatch_d9 D9 LE LE_N D9_Q D9_QB VDDP VDD VSS ps_inlatch
xlatch_d10 D10 LE LE_N D10_Q D10_QB VDDP VDD VSS ps_inlatch
xlatch_d11 D11 LE LE_N D11_Q D11_QB VDDP VDD VSS ps_inlatch
xlatch_d12 D12 LE LE_N D12_Q D12_QB VDDP VDD VSS ps_inlatch
xlatch_d13 D13 LE LE_N D13_Q D13_QB VDDP VDD VSS ps_inlatch
xlatch_d14 D14 LE LE_N D14_Q D14_QB VDDP VDD VSS ps_inlatch
xlatch_d15 D15 LE LE_N D15_Q D15_QB VDDP VDD VSS ps_inlatch

* write enable, from WLEN so that it drops with the wordline
xwen_nand WE_Q WLEN WEN_N VDDP VDD VSS ps_nand2
xwen_drv WEN_N WEN VDDP VDD VSS ps_wldrv

* rows
xrowdec A0_Q A0_QB A1_Q A1_QB A2_Q A2_QB A3_Q A3_QB WLEN CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS ps_rowdec
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS ps_array

* columns
xcol0 BL0 BLB0 PRE_N SAE WEN D0_Q SA_Q0 VDDP VDD VSS ps_colslice
xcol1 BL1 BLB1 PRE_N SAE WEN D1_Q SA_Q1 VDDP VDD VSS ps_colslice
xcol2 BL2 BLB2 PRE_N SAE WEN D2_Q SA_Q2 VDDP VDD VSS ps_colslice
xcol3 BL3 BLB3 PRE_N SAE WEN D3_Q SA_Q3 VDDP VDD VSS ps_colslice
xcol4 BL4 BLB4 PRE_N SAE WEN D4_Q SA_Q4 VDDP VDD VSS ps_colslice
xcol5 BL5 BLB5 PRE_N SAE WEN D5_Q SA_Q5 VDDP VDD VSS ps_colslice
xcol6 BL6 BLB6 PRE_N SAE WEN D6_Q SA_Q6 VDDP VDD VSS ps_colslice
xcol7 BL7 BLB7 PRE_N SAE WEN D7_Q SA_Q7 VDDP VDD VSS ps_colslice
xcol8 BL8 BLB8 PRE_N SAE WEN D8_Q SA_Q8 VDDP VDD VSS ps_colslice
xcol9 BL9 BLB9 PRE_N SAE WEN D9_Q SA_Q9 VDDP VDD VSS ps_colslice
xcol10 BL10 BLB10 PRE_N SAE WEN D10_Q SA_Q10 VDDP VDD VSS ps_colslice
xcol11 BL11 BLB11 PRE_N SAE WEN D11_Q SA_Q11 VDDP VDD VSS ps_colslice
xcol12 BL12 BLB12 PRE_N SAE WEN D12_Q SA_Q12 VDDP VDD VSS ps_colslice
xcol13 BL13 BLB13 PRE_N SAE WEN D13_Q SA_Q13 VDDP VDD VSS ps_colslice
xcol14 BL14 BLB14 PRE_N SAE WEN D14_Q SA_Q14 VDDP VDD VSS ps_colslice
xcol15 BL15 BLB15 PRE_N SAE WEN D15_Q SA_Q15 VDDP VDD VSS ps_colslice

* output hold, always on; set by CLAMP and cleared by the SAE of the first
* access after it. The arm latch keeps the SAE that the wake-up ramp can make
* before that access from clearing it.
xhold_inv CLAMP CLAMP_N VDD VDD VSS ps_wldrv
xarm_inv WLEN WLEN_N VDD VDD VSS ps_wldrv
xarm_set WLEN_N ARMED_N ARMED VDD VDD VSS ps_nand2
xarm_clear CLAMP_N ARMED ARMED_N VDD VDD VSS ps_nand2
xhold_reset SAE CLAMP_N ARMED RESET_N VDD VDD VSS ps_nand3
xhold_set CLAMP_N HOLD_N HOLD VDD VDD VSS ps_nand2
xhold_clear RESET_N HOLD HOLD_N VDD VDD VSS ps_nand2
xhold0 SA_Q0 HOLD Q0 VDD VSS ps_qhold
xhold1 SA_Q1 HOLD Q1 VDD VSS ps_qhold
xhold2 SA_Q2 HOLD Q2 VDD VSS ps_qhold
xhold3 SA_Q3 HOLD Q3 VDD VSS ps_qhold
xhold4 SA_Q4 HOLD Q4 VDD VSS ps_qhold
xhold5 SA_Q5 HOLD Q5 VDD VSS ps_qhold
xhold6 SA_Q6 HOLD Q6 VDD VSS ps_qhold
xhold7 SA_Q7 HOLD Q7 VDD VSS ps_qhold
xhold8 SA_Q8 HOLD Q8 VDD VSS ps_qhold
xhold9 SA_Q9 HOLD Q9 VDD VSS ps_qhold
xhold10 SA_Q10 HOLD Q10 VDD VSS ps_qhold
xhold11 SA_Q11 HOLD Q11 VDD VSS ps_qhold
xhold12 SA_Q12 HOLD Q12 VDD VSS ps_qhold
xhold13 SA_Q13 HOLD Q13 VDD VSS ps_qhold
xhold14 SA_Q14 HOLD Q14 VDD VSS ps_qhold
xhold15 SA_Q15 HOLD Q15 VDD VSS ps_qhold
.ends
