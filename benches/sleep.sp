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

.control
save v(vref) i(vvdd) v(xcore.vddp) v(xcore.sae) v(xcore.wl5) v(xcore.wl9) v(xcore.wl10) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.bl0) v(xcore.blb0)
+ v(xcore.xarray.xc0_0.q) v(xcore.xarray.xc0_1.q) v(xcore.xarray.xc0_2.q) v(xcore.xarray.xc0_3.q) v(xcore.xarray.xc0_4.q) v(xcore.xarray.xc0_5.q) v(xcore.xarray.xc0_6.q) v(xcore.xarray.xc0_7.q) v(xcore.xarray.xc0_8.q) v(xcore.xarray.xc0_9.q) v(xcore.xarray.xc0_10.q) v(xcore.xarray.xc0_11.q) v(xcore.xarray.xc0_12.q) v(xcore.xarray.xc0_13.q) v(xcore.xarray.xc0_14.q) v(xcore.xarray.xc0_15.q)
+ v(xcore.xarray.xc1_0.q) v(xcore.xarray.xc1_1.q) v(xcore.xarray.xc1_2.q) v(xcore.xarray.xc1_3.q) v(xcore.xarray.xc1_4.q) v(xcore.xarray.xc1_5.q) v(xcore.xarray.xc1_6.q) v(xcore.xarray.xc1_7.q) v(xcore.xarray.xc1_8.q) v(xcore.xarray.xc1_9.q) v(xcore.xarray.xc1_10.q) v(xcore.xarray.xc1_11.q) v(xcore.xarray.xc1_12.q) v(xcore.xarray.xc1_13.q) v(xcore.xarray.xc1_14.q) v(xcore.xarray.xc1_15.q)
+ v(xcore.xarray.xc2_0.q) v(xcore.xarray.xc2_1.q) v(xcore.xarray.xc2_2.q) v(xcore.xarray.xc2_3.q) v(xcore.xarray.xc2_4.q) v(xcore.xarray.xc2_5.q) v(xcore.xarray.xc2_6.q) v(xcore.xarray.xc2_7.q) v(xcore.xarray.xc2_8.q) v(xcore.xarray.xc2_9.q) v(xcore.xarray.xc2_10.q) v(xcore.xarray.xc2_11.q) v(xcore.xarray.xc2_12.q) v(xcore.xarray.xc2_13.q) v(xcore.xarray.xc2_14.q) v(xcore.xarray.xc2_15.q)
+ v(xcore.xarray.xc3_0.q) v(xcore.xarray.xc3_1.q) v(xcore.xarray.xc3_2.q) v(xcore.xarray.xc3_3.q) v(xcore.xarray.xc3_4.q) v(xcore.xarray.xc3_5.q) v(xcore.xarray.xc3_6.q) v(xcore.xarray.xc3_7.q) v(xcore.xarray.xc3_8.q) v(xcore.xarray.xc3_9.q) v(xcore.xarray.xc3_10.q) v(xcore.xarray.xc3_11.q) v(xcore.xarray.xc3_12.q) v(xcore.xarray.xc3_13.q) v(xcore.xarray.xc3_14.q) v(xcore.xarray.xc3_15.q)
+ v(xcore.xarray.xc4_0.q) v(xcore.xarray.xc4_1.q) v(xcore.xarray.xc4_2.q) v(xcore.xarray.xc4_3.q) v(xcore.xarray.xc4_4.q) v(xcore.xarray.xc4_5.q) v(xcore.xarray.xc4_6.q) v(xcore.xarray.xc4_7.q) v(xcore.xarray.xc4_8.q) v(xcore.xarray.xc4_9.q) v(xcore.xarray.xc4_10.q) v(xcore.xarray.xc4_11.q) v(xcore.xarray.xc4_12.q) v(xcore.xarray.xc4_13.q) v(xcore.xarray.xc4_14.q) v(xcore.xarray.xc4_15.q)
+ v(xcore.xarray.xc5_0.q) v(xcore.xarray.xc5_1.q) v(xcore.xarray.xc5_2.q) v(xcore.xarray.xc5_3.q) v(xcore.xarray.xc5_4.q) v(xcore.xarray.xc5_5.q) v(xcore.xarray.xc5_6.q) v(xcore.xarray.xc5_7.q) v(xcore.xarray.xc5_8.q) v(xcore.xarray.xc5_9.q) v(xcore.xarray.xc5_10.q) v(xcore.xarray.xc5_11.q) v(xcore.xarray.xc5_12.q) v(xcore.xarray.xc5_13.q) v(xcore.xarray.xc5_14.q) v(xcore.xarray.xc5_15.q)
+ v(xcore.xarray.xc6_0.q) v(xcore.xarray.xc6_1.q) v(xcore.xarray.xc6_2.q) v(xcore.xarray.xc6_3.q) v(xcore.xarray.xc6_4.q) v(xcore.xarray.xc6_5.q) v(xcore.xarray.xc6_6.q) v(xcore.xarray.xc6_7.q) v(xcore.xarray.xc6_8.q) v(xcore.xarray.xc6_9.q) v(xcore.xarray.xc6_10.q) v(xcore.xarray.xc6_11.q) v(xcore.xarray.xc6_12.q) v(xcore.xarray.xc6_13.q) v(xcore.xarray.xc6_14.q) v(xcore.xarray.xc6_15.q)
+ v(xcore.xarray.xc7_0.q) v(xcore.xarray.xc7_1.q) v(xcore.xarray.xc7_2.q) v(xcore.xarray.xc7_3.q) v(xcore.xarray.xc7_4.q) v(xcore.xarray.xc7_5.q) v(xcore.xarray.xc7_6.q) v(xcore.xarray.xc7_7.q) v(xcore.xarray.xc7_8.q) v(xcore.xarray.xc7_9.q) v(xcore.xarray.xc7_10.q) v(xcore.xarray.xc7_11.q) v(xcore.xarray.xc7_12.q) v(xcore.xarray.xc7_13.q) v(xcore.xarray.xc7_14.q) v(xcore.xarray.xc7_15.q)
+ v(xcore.xarray.xc8_0.q) v(xcore.xarray.xc8_1.q) v(xcore.xarray.xc8_2.q) v(xcore.xarray.xc8_3.q) v(xcore.xarray.xc8_4.q) v(xcore.xarray.xc8_5.q) v(xcore.xarray.xc8_6.q) v(xcore.xarray.xc8_7.q) v(xcore.xarray.xc8_8.q) v(xcore.xarray.xc8_9.q) v(xcore.xarray.xc8_10.q) v(xcore.xarray.xc8_11.q) v(xcore.xarray.xc8_12.q) v(xcore.xarray.xc8_13.q) v(xcore.xarray.xc8_14.q) v(xcore.xarray.xc8_15.q)
+ v(xcore.xarray.xc9_0.q) v(xcore.xarray.xc9_1.q) v(xcore.xarray.xc9_2.q) v(xcore.xarray.xc9_3.q) v(xcore.xarray.xc9_4.q) v(xcore.xarray.xc9_5.q) v(xcore.xarray.xc9_6.q) v(xcore.xarray.xc9_7.q) v(xcore.xarray.xc9_8.q) v(xcore.xarray.xc9_9.q) v(xcore.xarray.xc9_10.q) v(xcore.xarray.xc9_11.q) v(xcore.xarray.xc9_12.q) v(xcore.xarray.xc9_13.q) v(xcore.xarray.xc9_14.q) v(xcore.xarray.xc9_15.q)
+ v(xcore.xarray.xc10_0.q) v(xcore.xarray.xc10_1.q) v(xcore.xarray.xc10_2.q) v(xcore.xarray.xc10_3.q) v(xcore.xarray.xc10_4.q) v(xcore.xarray.xc10_5.q) v(xcore.xarray.xc10_6.q) v(xcore.xarray.xc10_7.q) v(xcore.xarray.xc10_8.q) v(xcore.xarray.xc10_9.q) v(xcore.xarray.xc10_10.q) v(xcore.xarray.xc10_11.q) v(xcore.xarray.xc10_12.q) v(xcore.xarray.xc10_13.q) v(xcore.xarray.xc10_14.q) v(xcore.xarray.xc10_15.q)
+ v(xcore.xarray.xc11_0.q) v(xcore.xarray.xc11_1.q) v(xcore.xarray.xc11_2.q) v(xcore.xarray.xc11_3.q) v(xcore.xarray.xc11_4.q) v(xcore.xarray.xc11_5.q) v(xcore.xarray.xc11_6.q) v(xcore.xarray.xc11_7.q) v(xcore.xarray.xc11_8.q) v(xcore.xarray.xc11_9.q) v(xcore.xarray.xc11_10.q) v(xcore.xarray.xc11_11.q) v(xcore.xarray.xc11_12.q) v(xcore.xarray.xc11_13.q) v(xcore.xarray.xc11_14.q) v(xcore.xarray.xc11_15.q)
+ v(xcore.xarray.xc12_0.q) v(xcore.xarray.xc12_1.q) v(xcore.xarray.xc12_2.q) v(xcore.xarray.xc12_3.q) v(xcore.xarray.xc12_4.q) v(xcore.xarray.xc12_5.q) v(xcore.xarray.xc12_6.q) v(xcore.xarray.xc12_7.q) v(xcore.xarray.xc12_8.q) v(xcore.xarray.xc12_9.q) v(xcore.xarray.xc12_10.q) v(xcore.xarray.xc12_11.q) v(xcore.xarray.xc12_12.q) v(xcore.xarray.xc12_13.q) v(xcore.xarray.xc12_14.q) v(xcore.xarray.xc12_15.q)
+ v(xcore.xarray.xc13_0.q) v(xcore.xarray.xc13_1.q) v(xcore.xarray.xc13_2.q) v(xcore.xarray.xc13_3.q) v(xcore.xarray.xc13_4.q) v(xcore.xarray.xc13_5.q) v(xcore.xarray.xc13_6.q) v(xcore.xarray.xc13_7.q) v(xcore.xarray.xc13_8.q) v(xcore.xarray.xc13_9.q) v(xcore.xarray.xc13_10.q) v(xcore.xarray.xc13_11.q) v(xcore.xarray.xc13_12.q) v(xcore.xarray.xc13_13.q) v(xcore.xarray.xc13_14.q) v(xcore.xarray.xc13_15.q)
+ v(xcore.xarray.xc14_0.q) v(xcore.xarray.xc14_1.q) v(xcore.xarray.xc14_2.q) v(xcore.xarray.xc14_3.q) v(xcore.xarray.xc14_4.q) v(xcore.xarray.xc14_5.q) v(xcore.xarray.xc14_6.q) v(xcore.xarray.xc14_7.q) v(xcore.xarray.xc14_8.q) v(xcore.xarray.xc14_9.q) v(xcore.xarray.xc14_10.q) v(xcore.xarray.xc14_11.q) v(xcore.xarray.xc14_12.q) v(xcore.xarray.xc14_13.q) v(xcore.xarray.xc14_14.q) v(xcore.xarray.xc14_15.q)
+ v(xcore.xarray.xc15_0.q) v(xcore.xarray.xc15_1.q) v(xcore.xarray.xc15_2.q) v(xcore.xarray.xc15_3.q) v(xcore.xarray.xc15_4.q) v(xcore.xarray.xc15_5.q) v(xcore.xarray.xc15_6.q) v(xcore.xarray.xc15_7.q) v(xcore.xarray.xc15_8.q) v(xcore.xarray.xc15_9.q) v(xcore.xarray.xc15_10.q) v(xcore.xarray.xc15_11.q) v(xcore.xarray.xc15_12.q) v(xcore.xarray.xc15_13.q) v(xcore.xarray.xc15_14.q) v(xcore.xarray.xc15_15.q)

* entry: word 5 is read at 10 ns and PD rises at 12 ns; CLAMP follows the
* rise at 20 ns and HDR_OFF comes 0.7 ns later, while a write of 0x0f0f to
* word 10 is presented at 20 ns and 30 ns and must not happen
tran 50p 32n 0 100p
let vth = v(vref)[0] / 2
let last = length(time) - 1
let flips = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell = v(xcore.xarray.xc{$r}_{$c}.q)
    let flips = flips + abs((cell[0] gt vth) - (cell[last] gt vth))
  end
end
let q_wrong = 0
let read_window = (time ge 19.5n) * (time le 19.9n)
let held_window = (time ge 31.5n) * (time le 32n)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = floor(3855 / 2^$b) - 2 * floor(3855 / 2^($b + 1))
  let wrong = abs((v(q$b) gt vth) - bit)
  let q_wrong = q_wrong + vecmax(wrong * read_window) + vecmax(wrong * held_window)
end
let clamped = (time ge 15n)
let wl_peak = vecmax(v(xcore.wl10) * clamped)
let entry_flips = flips
let entry_q_wrong = q_wrong
let entry_wl_peak_mv = wl_peak * 1000
let entry_ok = (flips eq 0) * (q_wrong eq 0) * (wl_peak lt vth / 2)
print entry_ok entry_flips entry_q_wrong entry_wl_peak_mv

* wake: from the collapsed state, PD released at the clock fall + 0.2 ns,
* HDR_OFF falls with it and CLAMP 0.5 ns later; word 9 is read at 20 ns, and Q
* must keep the earlier word until the clock fall at 25 ns
alterparam collapsed=1
alterparam t_pd=15.2n
alterparam pd_first=1
alterparam pd_second=0
alterparam t_hdr=15.2n
alterparam t_clamp=15.7n
alterparam hdr_first=1
alterparam hdr_second=0
alterparam clamp_first=1
alterparam clamp_second=0
alterparam a0_first=1
alterparam a1_first=0
alterparam a2_first=0
alterparam a3_first=1
alterparam a0_second=1
alterparam a1_second=0
alterparam a2_second=0
alterparam a3_second=1
alterparam we_first=0
alterparam we_second=0
reset
tran 50p 30n 0 100p
let vth = v(vref)[0] / 2
let last = length(time) - 1
let flips = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell = v(xcore.xarray.xc{$r}_{$c}.q)
    let flips = flips + abs((cell[0] gt vth) - (cell[last] gt vth))
  end
end
let q_wrong = 0
let q_lost = 0
let read_window = (time ge 29.5n) * (time le 30n)
let kept_window = (time ge 1n) * (time le 25n)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = floor(50115 / 2^$b) - 2 * floor(50115 / 2^($b + 1))
  let wrong = abs((v(q$b) gt vth) - bit)
  let q_wrong = q_wrong + vecmax(wrong * read_window)
  let old_bit = floor(3855 / 2^$b) - 2 * floor(3855 / 2^($b + 1))
  let q_lost = q_lost + vecmax(abs((v(q$b) gt vth) - old_bit) * kept_window)
end
meas tran vddp_wake find v(xcore.vddp) at=20n
meas tran bl_wake find v(xcore.bl0) at=20n
meas tran sa_in_wake find v(xcore.xcol0.xsense.inp) at=20n
meas tran sa_inb_wake find v(xcore.xcol0.xsense.inn) at=20n
let wake_flips = flips
let wake_q_wrong = q_wrong
let vddp_wake_mv = vddp_wake * 1000
let bl_wake_mv = bl_wake * 1000
let sa_in_wake_mv = sa_in_wake * 1000
let sa_inb_wake_mv = sa_inb_wake * 1000
let wake_ok = (flips eq 0) * (q_wrong eq 0)
let q_held = q_lost eq 0
print wake_ok q_held wake_flips wake_q_wrong vddp_wake_mv bl_wake_mv sa_in_wake_mv sa_inb_wake_mv

* power-down current: collapsed and settled, clock stopped, eleven input pins high
alterparam clock_on=0
alterparam pd_first=1
alterparam pd_second=1
alterparam hdr_first=1
alterparam clamp_first=1
alterparam t_hdr=2u
alterparam t_clamp=2u
alterparam hdr_second=1
alterparam clamp_second=1
alterparam a0_first=0
alterparam a1_first=1
alterparam a2_first=0
alterparam a3_first=1
alterparam a0_second=0
alterparam a1_second=1
alterparam a2_second=0
alterparam a3_second=1
alterparam we_first=1
alterparam we_second=1
reset
tran 1n 1u 0 5n
let vth = v(vref)[0] / 2
let last = length(time) - 1
let flips = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell = v(xcore.xarray.xc{$r}_{$c}.q)
    let flips = flips + abs((cell[0] gt vth) - (cell[last] gt vth))
  end
end
meas tran i_settled avg i(vvdd) from=0.5u to=1u
meas tran vddp_settled find v(xcore.vddp) at=1u
let i_pd_ua = -i_settled * 1e6
let vddp_pd_mv = vddp_settled * 1000
let retained = flips eq 0
print i_pd_ua vddp_pd_mv retained
.endc
.end
