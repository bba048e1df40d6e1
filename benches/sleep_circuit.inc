.include ../netlist/ps_array.sp
.include ../netlist/ps_rowdec.sp
.include ../netlist/ps_ctrl.sp
.include ../netlist/ps_vddp.sp
.include ../netlist/ps_qholdrow.sp
.include ../netlist/ps_colslice.sp
.include ../netlist/ps_core.sp
.include ../netlist/ps_array_preload.inc
.include ../build/flow/ps_pmseq.cdl
.include ../build/flow/sg13g2_stdcell.spice

* A shunt of 1 TOhm on every node lets the collapsed operating point converge
* at ss, where it otherwise falls back to a transient op that loses the .ic
* states. It adds about 2 nA to the power-down current.
.option rshunt=1e12

* collapsed state: periphery rail and bitlines at 0 V
.ic v(xcore.vddp)=0
.ic v(xcore.bl0)=0 v(xcore.blb0)=0 v(xcore.bl1)=0 v(xcore.blb1)=0 v(xcore.bl2)=0 v(xcore.blb2)=0 v(xcore.bl3)=0 v(xcore.blb3)=0 v(xcore.bl4)=0 v(xcore.blb4)=0 v(xcore.bl5)=0 v(xcore.blb5)=0 v(xcore.bl6)=0 v(xcore.blb6)=0 v(xcore.bl7)=0 v(xcore.blb7)=0
.ic v(xcore.bl8)=0 v(xcore.blb8)=0 v(xcore.bl9)=0 v(xcore.blb9)=0 v(xcore.bl10)=0 v(xcore.blb10)=0 v(xcore.bl11)=0 v(xcore.blb11)=0 v(xcore.bl12)=0 v(xcore.blb12)=0 v(xcore.bl13)=0 v(xcore.blb13)=0 v(xcore.bl14)=0 v(xcore.blb14)=0 v(xcore.bl15)=0 v(xcore.blb15)=0

* hold latches start with 0x0f0f on Q, the word of an earlier read
.ic v(q0)={vdd*1} v(xcore.xqhold.xhold0_x)={vdd*0} v(q1)={vdd*1} v(xcore.xqhold.xhold1_x)={vdd*0} v(q2)={vdd*1} v(xcore.xqhold.xhold2_x)={vdd*0} v(q3)={vdd*1} v(xcore.xqhold.xhold3_x)={vdd*0} v(q4)={vdd*0} v(xcore.xqhold.xhold4_x)={vdd*1} v(q5)={vdd*0} v(xcore.xqhold.xhold5_x)={vdd*1} v(q6)={vdd*0} v(xcore.xqhold.xhold6_x)={vdd*1} v(q7)={vdd*0} v(xcore.xqhold.xhold7_x)={vdd*1}
.ic v(q8)={vdd*1} v(xcore.xqhold.xhold8_x)={vdd*0} v(q9)={vdd*1} v(xcore.xqhold.xhold9_x)={vdd*0} v(q10)={vdd*1} v(xcore.xqhold.xhold10_x)={vdd*0} v(q11)={vdd*1} v(xcore.xqhold.xhold11_x)={vdd*0} v(q12)={vdd*0} v(xcore.xqhold.xhold12_x)={vdd*1} v(q13)={vdd*0} v(xcore.xqhold.xhold13_x)={vdd*1} v(q14)={vdd*0} v(xcore.xqhold.xhold14_x)={vdd*1} v(q15)={vdd*0} v(xcore.xqhold.xhold15_x)={vdd*1}

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vref vref 0 {vdd}
rref vref 0 1meg

* CLK, RST_N, PD, A0 to A3, WE and D0 to D15 are driven by the including
* deck, each through 1 kOhm

* power-mode sequencer: its logic runs in Icarus through d_cosim and hands
* over to kit inverters in transistors of the drive that the routed netlist
* gives each output (inv_1 on CLAMP, the output stage of buf_8 on HDR_OFF)
apins [rst_n pd clk] [rst_n_logic pd_logic clk_logic] pin_bridge
.model pin_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p
asequencer [rst_n_logic pd_logic clk_logic] [clamp_n_logic hdr_n_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ps_pmseq_cosim.vvp"] delay=1p
ahandover [clamp_n_logic hdr_n_logic] [clamp_n hdr_n] handover_bridge
.model handover_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p
xclamp_out clamp clamp_n vdd 0 sg13g2_inv_1
xhdr_out hdr_off hdr_n vdd 0 sg13g2_inv_8

* The routed sequencer in the kit's standard-cell transistors, on its own
* supply, loaded as the core loads the outputs above. The power-down current
* counts its supply with the core's.
vvdd_seq vdd_seq_source 0 {vdd}
rvdd_seq vdd_seq_source vdd_seq 1
xsequencer clamp_routed clk hdr_off_routed pd rst_n vdd_seq 0 ps_pmseq
cclamp_routed clamp_routed 0 50f
chdr_routed hdr_off_routed 0 350f

xcore clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd hdr_off clamp vdd 0 ps_core

* output loads
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
