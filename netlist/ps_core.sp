.subckt ps_core CLK A0 A1 A2 A3 WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD HDR_OFF CLAMP VDD VSS

* periphery rail
xvddp HDR_OFF VDDP VDD VSS ps_vddp

* input latches, phases, write enable and the always-on output hold control
xctrl CLK PD CLAMP HDR_OFF A0 A1 A2 A3 WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A0_Q A0_QB A1_Q A1_QB A2_Q A2_QB A3_Q A3_QB WLEN PRE_N SAE WEN HOLD
+ D0_Q D1_Q D2_Q D3_Q D4_Q D5_Q D6_Q D7_Q D8_Q D9_Q D10_Q D11_Q D12_Q D13_Q D14_Q D15_Q VDDP VDD VSS ps_ctrl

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

* output hold, always on
xqhold SA_Q0 SA_Q1 SA_Q2 SA_Q3 SA_Q4 SA_Q5 SA_Q6 SA_Q7 SA_Q8 SA_Q9 SA_Q10 SA_Q11 SA_Q12 SA_Q13 SA_Q14 SA_Q15 HOLD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS ps_qholdrow

* Wiring between blocks, typed until the core is drawn. Lengths come from the
* floorplan of the drawn core, at 0.2 fF/um on Metal2 and Metal3. The wiring
* inside the drawn blocks is in their extractions.

* bitlines from the array's edge to the slices: 5 um down the jog channel and
* 2.4 um across for each tier at 0.2 fF/um, then 20.6 um of Metal5 over the
* grounded Metal4 sheet for each tier passed; column c sits in tier c mod 4.
* The passing lines spread over the 9.6 um of a slice at the widest pitch its
* tier leaves: six lines at 1.6 um over tier 0 (3.24 fF a line), four at 2.4
* um over tier 1 (2.89 fF) and two at 4.8 um over tier 2 (2.71 fF), each the
* Magic extraction of 20.6 um of 0.2 um Metal5 lines over the sheet with
* their neighbours; at the 0.8 um pitch of a bunched bundle a tier cost 4.66
* fF, and tier 3's 16.41 fF slowed the fall of its bitlines past the 0.3 ns
* of bitline_fall
cw_bl0 BL0 VSS 1.00f
cw_blb0 BLB0 VSS 1.00f
cw_bl1 BL1 VSS 4.72f
cw_blb1 BLB1 VSS 4.72f
cw_bl2 BL2 VSS 8.09f
cw_blb2 BLB2 VSS 8.09f
cw_bl3 BL3 VSS 11.28f
cw_blb3 BLB3 VSS 11.28f
cw_bl4 BL4 VSS 1.00f
cw_blb4 BLB4 VSS 1.00f
cw_bl5 BL5 VSS 4.72f
cw_blb5 BLB5 VSS 4.72f
cw_bl6 BL6 VSS 8.09f
cw_blb6 BLB6 VSS 8.09f
cw_bl7 BL7 VSS 11.28f
cw_blb7 BLB7 VSS 11.28f
cw_bl8 BL8 VSS 1.00f
cw_blb8 BLB8 VSS 1.00f
cw_bl9 BL9 VSS 4.72f
cw_blb9 BLB9 VSS 4.72f
cw_bl10 BL10 VSS 8.09f
cw_blb10 BLB10 VSS 8.09f
cw_bl11 BL11 VSS 11.28f
cw_blb11 BLB11 VSS 11.28f
cw_bl12 BL12 VSS 1.00f
cw_blb12 BLB12 VSS 1.00f
cw_bl13 BL13 VSS 4.72f
cw_blb13 BLB13 VSS 4.72f
cw_bl14 BL14 VSS 8.09f
cw_blb14 BLB14 VSS 8.09f
cw_bl15 BL15 VSS 11.28f
cw_blb15 BLB15 VSS 11.28f

* The slices' full-width Metal3 tracks of SAE, PRE_N and WEN abut within a
* tier, so each run is the spine down the tiers' edge and 10 um from the
* control block, 71.8 um.
cw_sae SAE VSS 14.36f
cw_pre PRE_N VSS 14.36f
cw_wen WEN VSS 14.36f

* WLEN and CLAMP from the control block to the row decoder, 10 um; their runs
* along the row slices are in the row decoder's extraction. HOLD from the
* control block to the hold row, 10 um; its run along the row is in the hold
* row's extraction.
cw_wlen WLEN VSS 2.00f
cw_clamp CLAMP VSS 2.00f
cw_hold HOLD VSS 2.00f

* address latches in the control block to the predecoders in the row
* decoder above it, 15 um
cw_a0 A0_Q VSS 3.00f
cw_a0b A0_QB VSS 3.00f
cw_a1 A1_Q VSS 3.00f
cw_a1b A1_QB VSS 3.00f
cw_a2 A2_Q VSS 3.00f
cw_a2b A2_QB VSS 3.00f
cw_a3 A3_Q VSS 3.00f
cw_a3b A3_QB VSS 3.00f

* data from the latches to each slice's D pin: 10 um out of the control block,
* across to the slice (9.6 um a slice and 9.4 um to its pin), then up 20.6 um
* for each tier below it
cw_d0 D0_Q VSS 16.24f
cw_d1 D1_Q VSS 12.12f
cw_d2 D2_Q VSS 8.00f
cw_d3 D3_Q VSS 3.88f
cw_d4 D4_Q VSS 18.16f
cw_d5 D5_Q VSS 14.04f
cw_d6 D6_Q VSS 9.92f
cw_d7 D7_Q VSS 5.80f
cw_d8 D8_Q VSS 20.08f
cw_d9 D9_Q VSS 15.96f
cw_d10 D10_Q VSS 11.84f
cw_d11 D11_Q VSS 7.72f
cw_d12 D12_Q VSS 22.00f
cw_d13 D13_Q VSS 17.88f
cw_d14 D14_Q VSS 13.76f
cw_d15 D15_Q VSS 9.64f

* amplifier outputs down to the hold latches below the tiers: 20.6 um for each
* tier below the slice, 3 um into the hold row and the jog to the column
cw_q0 SA_Q0 VSS 13.02f
cw_q1 SA_Q1 VSS 9.26f
cw_q2 SA_Q2 VSS 5.62f
cw_q3 SA_Q3 VSS 1.98f
cw_q4 SA_Q4 VSS 13.02f
cw_q5 SA_Q5 VSS 9.26f
cw_q6 SA_Q6 VSS 5.62f
cw_q7 SA_Q7 VSS 1.98f
cw_q8 SA_Q8 VSS 13.02f
cw_q9 SA_Q9 VSS 9.26f
cw_q10 SA_Q10 VSS 5.62f
cw_q11 SA_Q11 VSS 1.98f
cw_q12 SA_Q12 VSS 13.02f
cw_q13 SA_Q13 VSS 9.26f
cw_q14 SA_Q14 VSS 5.62f
cw_q15 SA_Q15 VSS 1.98f
.ends
