periphsense sleep bench: power-down entry, wake-up read from the collapsed state, power-down current

.include ../netlist/ps_array.sp
.include ../netlist/ps_rowdec.sp
.include ../netlist/ps_colslice.sp
.include ../netlist/ps_core.sp
.include ../netlist/ps_array_preload.inc

* run settings, changed by alterparam between the three runs
.param collapsed=0 clock_on=1 t_change=10.3n t_pd=12n t_clamp=20.3n t_hdr=21n
.param a0_first=1 a1_first=0 a2_first=1 a3_first=0 a0_second=0 a1_second=1 a2_second=0 a3_second=1
.param we_first=0 we_second=1 pd_first=0 pd_second=1 hdr_first=0 hdr_second=1 clamp_first=0 clamp_second=1

* A shunt of 1 TOhm on every node lets the collapsed operating point converge
* at ss, where it otherwise falls back to a transient op that loses the .ic
* states. It adds about 2 nA to the power-down current.
.option rshunt=1e12

* collapsed state: periphery rail and bitlines at 0 V
.ic v(xcore.vddp)={vdd*(1-collapsed)}
.ic v(xcore.bl0)={vdd*(1-collapsed)} v(xcore.blb0)={vdd*(1-collapsed)} v(xcore.bl1)={vdd*(1-collapsed)} v(xcore.blb1)={vdd*(1-collapsed)} v(xcore.bl2)={vdd*(1-collapsed)} v(xcore.blb2)={vdd*(1-collapsed)} v(xcore.bl3)={vdd*(1-collapsed)} v(xcore.blb3)={vdd*(1-collapsed)} v(xcore.bl4)={vdd*(1-collapsed)} v(xcore.blb4)={vdd*(1-collapsed)} v(xcore.bl5)={vdd*(1-collapsed)} v(xcore.blb5)={vdd*(1-collapsed)} v(xcore.bl6)={vdd*(1-collapsed)} v(xcore.blb6)={vdd*(1-collapsed)} v(xcore.bl7)={vdd*(1-collapsed)} v(xcore.blb7)={vdd*(1-collapsed)}
.ic v(xcore.bl8)={vdd*(1-collapsed)} v(xcore.blb8)={vdd*(1-collapsed)} v(xcore.bl9)={vdd*(1-collapsed)} v(xcore.blb9)={vdd*(1-collapsed)} v(xcore.bl10)={vdd*(1-collapsed)} v(xcore.blb10)={vdd*(1-collapsed)} v(xcore.bl11)={vdd*(1-collapsed)} v(xcore.blb11)={vdd*(1-collapsed)} v(xcore.bl12)={vdd*(1-collapsed)} v(xcore.blb12)={vdd*(1-collapsed)} v(xcore.bl13)={vdd*(1-collapsed)} v(xcore.blb13)={vdd*(1-collapsed)} v(xcore.bl14)={vdd*(1-collapsed)} v(xcore.blb14)={vdd*(1-collapsed)} v(xcore.bl15)={vdd*(1-collapsed)} v(xcore.blb15)={vdd*(1-collapsed)}

* hold latches start with 0x0f0f on Q, the word of an earlier read
.ic v(q0)={vdd*1} v(xcore.xhold0.x)={vdd*0} v(q1)={vdd*1} v(xcore.xhold1.x)={vdd*0} v(q2)={vdd*1} v(xcore.xhold2.x)={vdd*0} v(q3)={vdd*1} v(xcore.xhold3.x)={vdd*0} v(q4)={vdd*0} v(xcore.xhold4.x)={vdd*1} v(q5)={vdd*0} v(xcore.xhold5.x)={vdd*1} v(q6)={vdd*0} v(xcore.xhold6.x)={vdd*1} v(q7)={vdd*0} v(xcore.xhold7.x)={vdd*1}
.ic v(q8)={vdd*1} v(xcore.xhold8.x)={vdd*0} v(q9)={vdd*1} v(xcore.xhold9.x)={vdd*0} v(q10)={vdd*1} v(xcore.xhold10.x)={vdd*0} v(q11)={vdd*1} v(xcore.xhold11.x)={vdd*0} v(q12)={vdd*0} v(xcore.xhold12.x)={vdd*1} v(q13)={vdd*0} v(xcore.xhold13.x)={vdd*1} v(q14)={vdd*0} v(xcore.xhold14.x)={vdd*1} v(q15)={vdd*0} v(xcore.xhold15.x)={vdd*1}

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vref vref 0 {vdd}
rref vref 0 1meg

* clock: rise R_k at k * 10 ns
vclk clk_source 0 pulse(0 {vdd*clock_on} 9.95n 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* address and write enable, each changing once at t_change
va0 a0_source 0 pwl(0 {vdd*a0_first} {t_change} {vdd*a0_first} {t_change+0.1n} {vdd*a0_second})
ra0 a0_source a0 1k
va1 a1_source 0 pwl(0 {vdd*a1_first} {t_change} {vdd*a1_first} {t_change+0.1n} {vdd*a1_second})
ra1 a1_source a1 1k
va2 a2_source 0 pwl(0 {vdd*a2_first} {t_change} {vdd*a2_first} {t_change+0.1n} {vdd*a2_second})
ra2 a2_source a2 1k
va3 a3_source 0 pwl(0 {vdd*a3_first} {t_change} {vdd*a3_first} {t_change+0.1n} {vdd*a3_second})
ra3 a3_source a3 1k
vwe we_source 0 pwl(0 {vdd*we_first} {t_change} {vdd*we_first} {t_change+0.1n} {vdd*we_second})
rwe we_source we 1k

* data 0x0f0f in every run
vdone d_one_source 0 {vdd}
vdzero d_zero_source 0 0
rd0 d_one_source d0 1k
rd1 d_one_source d1 1k
rd2 d_one_source d2 1k
rd3 d_one_source d3 1k
rd4 d_zero_source d4 1k
rd5 d_zero_source d5 1k
rd6 d_zero_source d6 1k
rd7 d_zero_source d7 1k
rd8 d_one_source d8 1k
rd9 d_one_source d9 1k
rd10 d_one_source d10 1k
rd11 d_one_source d11 1k
rd12 d_zero_source d12 1k
rd13 d_zero_source d13 1k
rd14 d_zero_source d14 1k
rd15 d_zero_source d15 1k

* power-mode controls, driven in the order of the power-mode table
vpd pd_source 0 pwl(0 {vdd*pd_first} {t_pd} {vdd*pd_first} {t_pd+0.1n} {vdd*pd_second})
rpd pd_source pd 1k
vhdr hdr_source 0 pwl(0 {vdd*hdr_first} {t_hdr} {vdd*hdr_first} {t_hdr+0.1n} {vdd*hdr_second})
rhdr hdr_source hdr_off 1k
vclamp clamp_source 0 pwl(0 {vdd*clamp_first} {t_clamp} {vdd*clamp_first} {t_clamp+0.1n} {vdd*clamp_second})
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

.include sleep_runs.inc

.end
