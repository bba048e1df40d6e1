periphsense decode bench: sixteen stored words read back at their sixteen addresses

.include ../netlist/ps_array.sp
.include ../netlist/ps_rowdec.sp
.include ../netlist/ps_ctrl.sp
.include ../netlist/ps_vddp.sp
.include ../netlist/ps_qholdrow.sp
.include ../netlist/ps_colslice.sp
.include ../netlist/ps_core.sp
.include ../netlist/ps_array_preload.inc

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vref vref 0 {vdd}
rref vref 0 1meg

* clock: rise R_k at k * 10 ns; cycle k reads word k - 1
vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* address counts up, each change at the previous rise + 0.3 ns
va0 a0_source 0 pwl(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0 70.3n 0 70.4n {vdd} 80.3n {vdd} 80.4n 0 90.3n 0 90.4n {vdd} 100.3n {vdd} 100.4n 0 110.3n 0 110.4n {vdd} 120.3n {vdd} 120.4n 0 130.3n 0 130.4n {vdd} 140.3n {vdd} 140.4n 0 150.3n 0 150.4n {vdd})
ra0 a0_source a0 1k
va1 a1_source 0 pwl(0 0 20.3n 0 20.4n {vdd} 40.3n {vdd} 40.4n 0 60.3n 0 60.4n {vdd} 80.3n {vdd} 80.4n 0 100.3n 0 100.4n {vdd} 120.3n {vdd} 120.4n 0 140.3n 0 140.4n {vdd})
ra1 a1_source a1 1k
va2 a2_source 0 pwl(0 0 40.3n 0 40.4n {vdd} 80.3n {vdd} 80.4n 0 120.3n 0 120.4n {vdd})
ra2 a2_source a2 1k
va3 a3_source 0 pwl(0 0 80.3n 0 80.4n {vdd})
ra3 a3_source a3 1k

* reads only
vwe we_source 0 0
rwe we_source we 1k
vdata d_source 0 0
rd0 d_source d0 1k
rd1 d_source d1 1k
rd2 d_source d2 1k
rd3 d_source d3 1k
rd4 d_source d4 1k
rd5 d_source d5 1k
rd6 d_source d6 1k
rd7 d_source d7 1k
rd8 d_source d8 1k
rd9 d_source d9 1k
rd10 d_source d10 1k
rd11 d_source d11 1k
rd12 d_source d12 1k
rd13 d_source d13 1k
rd14 d_source d14 1k
rd15 d_source d15 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vhdr hdr_source 0 0
rhdr hdr_source hdr_off 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k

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

.include decode_measure.inc

.end
