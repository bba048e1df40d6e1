periphsense macro bench: checkerboard and inverse written and read back through the pins

.include ../netlist/ps_array.sp
.include ../netlist/ps_rowdec.sp
.include ../netlist/ps_ctrl.sp
.include ../netlist/ps_vddp.sp
.include ../netlist/ps_qholdrow.sp
.include ../netlist/ps_colslice.sp
.include ../netlist/ps_core.sp
* Known stored words at the start. Without them the operating point has to
* settle 256 cells and the latches from nothing, and at tt 1.08 V it did not
* converge (Newton failed and gmin stepping did not end).
.include ../netlist/ps_array_preload.inc
* With the stored words held, the operating point at tt 1.2 V 85 C still ran
* past 20 minutes in gmin stepping. A shunt of 1 TOhm on every node, as in
* the sleep bench, and going straight to gmin stepping found it in 80 s.
* With the extracted array, gmin stepping took 13 minutes at ss 1.08 V 0 C;
* source stepping instead (no gmin steps) finds it in 28 to 128 s at every
* corner of the macro's rows.
.option rshunt=1e12 noopiter gminsteps=0

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vref vref 0 {vdd}
rref vref 0 1meg

* clock: rise R_k at k * 10 ns
vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* address, 0 or 15; the change to cycle 5 comes at the clock fall of cycle 4
vaddr addr_source 0 pwl(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd}
+ 44.95n {vdd} 45.05n 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0)
ra0 addr_source a0 1k
ra1 addr_source a1 1k
ra2 addr_source a2 1k
ra3 addr_source a3 1k

* write enable in cycles 1, 2 and 8
vwe we_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 20.3n {vdd} 20.4n 0 70.3n 0 70.4n {vdd} 80.3n {vdd} 80.4n 0)
rwe we_source we 1k

* data: 0x5555 for cycle 1, 0xaaaa from cycle 2 on
vdeven deven_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 10.3n {vdd} 10.4n 0)
vdodd dodd_source 0 pwl(0 0 10.3n 0 10.4n {vdd})
rd0 deven_source d0 1k
rd1 dodd_source d1 1k
rd2 deven_source d2 1k
rd3 dodd_source d3 1k
rd4 deven_source d4 1k
rd5 dodd_source d5 1k
rd6 deven_source d6 1k
rd7 dodd_source d7 1k
rd8 deven_source d8 1k
rd9 dodd_source d9 1k
rd10 deven_source d10 1k
rd11 dodd_source d11 1k
rd12 deven_source d12 1k
rd13 dodd_source d13 1k
rd14 deven_source d14 1k
rd15 dodd_source d15 1k

* control pins held low: awake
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

.include macro_measure.inc

.end
