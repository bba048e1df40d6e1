periphsense macro bench: checkerboard and inverse written and read back through the pins

.include ../netlist/ps_array.sp
.include ../netlist/ps_rowdec.sp
.include ../netlist/ps_colslice.sp
.include ../netlist/ps_core.sp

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

.control
save v(vref) i(vvdd) v(clk) v(xcore.sae) v(xcore.vddp) v(xcore.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.bl2) v(xcore.blb2) v(xcore.bl3) v(xcore.blb3) v(xcore.bl4) v(xcore.blb4) v(xcore.bl5) v(xcore.blb5) v(xcore.bl6) v(xcore.blb6) v(xcore.bl7) v(xcore.blb7) v(xcore.bl8) v(xcore.blb8) v(xcore.bl9) v(xcore.blb9) v(xcore.bl10) v(xcore.blb10) v(xcore.bl11) v(xcore.blb11) v(xcore.bl12) v(xcore.blb12) v(xcore.bl13) v(xcore.blb13) v(xcore.bl14) v(xcore.blb14) v(xcore.bl15) v(xcore.blb15)
tran 50p 100n

let vsupply = v(vref)[0]
let vth = vsupply / 2
compose rise values 10n 20n 30n 40n 50n 60n 70n 80n 90n
compose expect values 21845 43690 21845 43690 21845 43690 21845 43690 43690
compose isread values 0 0 1 1 1 1 1 0 1
let errors = 0
let access = 0
let sae_to_q = 0
let split = 10

foreach k 0 1 2 3 4 5 6 7 8
  let start = rise[$k]
  let finish = start + 9.9n
  let window = (time ge start) * (time le finish)
  let late = (time ge finish - 0.2n) * (time le finish)
  let sae_high = (v(xcore.sae) gt vth) * window
  let t_sae = vecmin(sae_high * time + (1 - sae_high) * 1)
  let near_sae = (time ge t_sae - 50p) * (time le t_sae + 50p)
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor(expect[$k] / 2^$b) - 2 * floor(expect[$k] / 2^($b + 1))
    let wrong = abs((v(q$b) gt vth) - bit)
    let errors = errors + vecmax(wrong * late)
    let valid = vecmax(wrong * window * time) - start
    if isread[$k] > 0
      let access = access + (valid gt access) * (valid - access)
      let resolve = valid + start - t_sae
      let sae_to_q = sae_to_q + (resolve gt sae_to_q) * (resolve - sae_to_q)
      let signed = vecmin(((v(xcore.bl$b) - v(xcore.blb$b)) * (2 * bit - 1)) * near_sae + (1 - near_sae) * 10)
      let split = split + (signed lt split) * (signed - split)
    end
  end
end

meas tran i_reads avg i(vvdd) from=30n to=70n
meas tran vddp_low min v(xcore.vddp) from=10n to=100n
meas tran t_wl0 when v(xcore.wl0)=$&vth rise=2
let t_before = t_wl0 + 0.45n
let t_after = t_wl0 + 0.55n
meas tran blb_before find v(xcore.blb0) at=$&t_before
meas tran blb_after find v(xcore.blb0) at=$&t_after

let split_mv = split * 1000
let t_access_ns = access * 1e9
let t_sae_q_ns = sae_to_q * 1e9
let p_active_uw = -i_reads * vsupply * 1e6
let vddp_min_mv = vddp_low * 1000
let bl_slope_mv_ns = (blb_after - blb_before) / 0.1n * 1e-6
print errors split_mv t_access_ns t_sae_q_ns p_active_uw vddp_min_mv bl_slope_mv_ns
.endc
.end
