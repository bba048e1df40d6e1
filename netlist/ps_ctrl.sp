.subckt ps_ctrl CLK PD CLAMP HDR_OFF A0 A1 A2 A3 WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A0_Q A0_QB A1_Q A1_QB A2_Q A2_QB A3_Q A3_QB WLEN PRE_N SAE WEN HOLD
+ D0_Q D1_Q D2_Q D3_Q D4_Q D5_Q D6_Q D7_Q D8_Q D9_Q D10_Q D11_Q D12_Q D13_Q D14_Q D15_Q VDDP VDD VSS

* The latches sit on VDD and are open while CLK and WLEN are low, and all
* through power-down, so that the read at the first rise after a release
* takes its address and data however late VDDP comes back. PD taken while
* CLK is low stops the next access but lets SAE finish the one before, so
* CLAMP can follow the next rising edge.
xlatch_pd PD LE LE_N PD_Q ACCESS VDD VDD VSS ps_inlatch

* phases; the access waits in precharge until VDDP is up
xphase CLK CLAMP ACCESS HDR_OFF WLEN PRE_N SAE LE LE_N VDDP VDD VSS ps_phase

* input latches
xlatch_a0 A0 LE LE_N A0_Q A0_QB VDD VDD VSS ps_inlatch
xlatch_a1 A1 LE LE_N A1_Q A1_QB VDD VDD VSS ps_inlatch
xlatch_a2 A2 LE LE_N A2_Q A2_QB VDD VDD VSS ps_inlatch
xlatch_a3 A3 LE LE_N A3_Q A3_QB VDD VDD VSS ps_inlatch
xlatch_we WE LE LE_N WE_Q WE_QB VDD VDD VSS ps_inlatch
xlatch_d0 D0 LE LE_N D0_Q D0_QB VDD VDD VSS ps_inlatch
xlatch_d1 D1 LE LE_N D1_Q D1_QB VDD VDD VSS ps_inlatch
xlatch_d2 D2 LE LE_N D2_Q D2_QB VDD VDD VSS ps_inlatch
xlatch_d3 D3 LE LE_N D3_Q D3_QB VDD VDD VSS ps_inlatch
xlatch_d4 D4 LE LE_N D4_Q D4_QB VDD VDD VSS ps_inlatch
xlatch_d5 D5 LE LE_N D5_Q D5_QB VDD VDD VSS ps_inlatch
xlatch_d6 D6 LE LE_N D6_Q D6_QB VDD VDD VSS ps_inlatch
xlatch_d7 D7 LE LE_N D7_Q D7_QB VDD VDD VSS ps_inlatch
xlatch_d8 D8 LE LE_N D8_Q D8_QB VDD VDD VSS ps_inlatch
xlatch_d9 D9 LE LE_N D9_Q D9_QB VDD VDD VSS ps_inlatch
xlatch_d10 D10 LE LE_N D10_Q D10_QB VDD VDD VSS ps_inlatch
xlatch_d11 D11 LE LE_N D11_Q D11_QB VDD VDD VSS ps_inlatch
xlatch_d12 D12 LE LE_N D12_Q D12_QB VDD VDD VSS ps_inlatch
xlatch_d13 D13 LE LE_N D13_Q D13_QB VDD VDD VSS ps_inlatch
xlatch_d14 D14 LE LE_N D14_Q D14_QB VDD VDD VSS ps_inlatch
xlatch_d15 D15 LE LE_N D15_Q D15_QB VDD VDD VSS ps_inlatch

* write enable, from WLEN so that it drops with the wordline
xwen_nand WE_Q WLEN WEN_N VDDP VDD VSS ps_nand2
xwen_drv WEN_N WEN VDDP VDD VSS ps_wldrv

* output hold, always on; set by CLAMP and cleared by the SAE of the first
* access after it. The arm latch keeps the SAE that the wake-up ramp can make
* before that access from clearing it.
xhold_inv CLAMP CLAMP_N VDD VDD VSS ps_wldrv
xarm_inv WLEN WLEN_N VDD VDD VSS ps_wldrv
xarm_set WLEN_N ARMED_N ARMED VDD VDD VSS ps_nand2
xarm_clear CLAMP_N ARMED ARMED_N VDD VDD VSS ps_nand2
xhold_reset SAE CLAMP_N ARMED RESET_N VDD VDD VSS ps_nand3
xhold_set CLAMP_N HOLD_N HOLD_I VDD VDD VSS ps_nand2
xhold_clear RESET_N HOLD_I HOLD_N VDD VDD VSS ps_nand2
* HOLD has a driver of its own: with the latch's NAND2 driving the sixteen
* hold latches and their line, the held word let go of Q 1.5 ns after SAE at
* ss, past the wake-up read's window
xhold_drv HOLD_N HOLD VDD VDD VSS ps_wldrv
.ends
