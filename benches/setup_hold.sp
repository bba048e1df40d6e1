periphsense setup and hold of A, WE, D and PD to the CLK rise

.include ../netlist/ps_rowdec.sp
.include ../build/xschem/ps_wdrv.spice
.include ../build/xschem/ps_precharge.spice

* Search x of pin class p (a, we, d, pd) in cycle k is x{4p+k}. Cycles 0 and 1
* test setup with a rising and a falling pin, cycles 2 and 3 hold with a rising
* and a falling pin. Every x is the time from the CLK rise at the pin to the
* pin change, counted before the rise for setup and after it for hold.
.param x0=0 x1=0 x2=0 x3=0 x4=0 x5=0 x6=0 x7=0
+ x8=0 x9=0 x10=0 x11=0 x12=0 x13=0 x14=0 x15=0

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvddp vddp_src 0 {vdd}
rvddp vddp_src vddp 1
vref vref 0 {vdd}
rref vref 0 1meg

* clock: rises at 10, 20, 30 and 40 ns
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_src clk 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k

* pins: 0 to 1 before R0, 1 to 0 before R1, 0 to 1 after R2, 1 to 0 after R3
vaddr addr_src 0 pwl(0 0 {10n-x0-50p} 0 {10n-x0+50p} {vdd} {20n-x1-50p} {vdd} {20n-x1+50p} 0
+ {30n+x2-50p} 0 {30n+x2+50p} {vdd} {40n+x3-50p} {vdd} {40n+x3+50p} 0)
vwe we_src 0 pwl(0 0 {10n-x4-50p} 0 {10n-x4+50p} {vdd} {20n-x5-50p} {vdd} {20n-x5+50p} 0
+ {30n+x6-50p} 0 {30n+x6+50p} {vdd} {40n+x7-50p} {vdd} {40n+x7+50p} 0)
vdata data_src 0 pwl(0 0 {10n-x8-50p} 0 {10n-x8+50p} {vdd} {20n-x9-50p} {vdd} {20n-x9+50p} 0
+ {30n+x10-50p} 0 {30n+x10+50p} {vdd} {40n+x11-50p} {vdd} {40n+x11+50p} 0)
vpd pd_src 0 pwl(0 0 {10n-x12-50p} 0 {10n-x12+50p} {vdd} {20n-x13-50p} {vdd} {20n-x13+50p} 0
+ {30n+x14-50p} 0 {30n+x14+50p} {vdd} {40n+x15-50p} {vdd} {40n+x15+50p} 0)
ra0 addr_src a0 1k
ra1 addr_src a1 1k
ra2 addr_src a2 1k
ra3 addr_src a3 1k
rwe we_src we 1k
rd0 data_src d0 1k
rd1 data_src d1 1k
rd2 data_src d2 1k
rd3 data_src d3 1k
rd4 data_src d4 1k
rd5 data_src d5 1k
rd6 data_src d6 1k
rd7 data_src d7 1k
rd8 data_src d8 1k
rd9 data_src d9 1k
rd10 data_src d10 1k
rd11 data_src d11 1k
rd12 data_src d12 1k
rd13 data_src d13 1k
rd14 data_src d14 1k
rd15 data_src d15 1k
rpd pd_src pd 1k
vawake awake_src 0 0
rawake awake_src awake 1k

* Two copies of the access block on the same clock waveform. The first takes
* A, WE and D with PD low; the second takes PD, so that a blocked access
* leaves the other pins' cycles intact.

* first copy, as in ps_core
vhdr hdr_src 0 0
rhdr hdr_src hdr_off 1k
xlatch_pd awake le le_n pd_q access vdd vdd 0 ps_inlatch
xphase clk clamp access hdr_off wlen pre_n sae le le_n vddp vdd 0 ps_phase

xlatch_a0 a0 le le_n a0_q a0_qb vdd vdd 0 ps_inlatch
xlatch_a1 a1 le le_n a1_q a1_qb vdd vdd 0 ps_inlatch
xlatch_a2 a2 le le_n a2_q a2_qb vdd vdd 0 ps_inlatch
xlatch_a3 a3 le le_n a3_q a3_qb vdd vdd 0 ps_inlatch
xlatch_we we le le_n we_q we_qb vdd vdd 0 ps_inlatch
xlatch_d0 d0 le le_n d0_q d0_qb vdd vdd 0 ps_inlatch
xlatch_d1 d1 le le_n d1_q d1_qb vdd vdd 0 ps_inlatch
xlatch_d2 d2 le le_n d2_q d2_qb vdd vdd 0 ps_inlatch
xlatch_d3 d3 le le_n d3_q d3_qb vdd vdd 0 ps_inlatch
xlatch_d4 d4 le le_n d4_q d4_qb vdd vdd 0 ps_inlatch
xlatch_d5 d5 le le_n d5_q d5_qb vdd vdd 0 ps_inlatch
xlatch_d6 d6 le le_n d6_q d6_qb vdd vdd 0 ps_inlatch
xlatch_d7 d7 le le_n d7_q d7_qb vdd vdd 0 ps_inlatch
xlatch_d8 d8 le le_n d8_q d8_qb vdd vdd 0 ps_inlatch
xlatch_d9 d9 le le_n d9_q d9_qb vdd vdd 0 ps_inlatch
xlatch_d10 d10 le le_n d10_q d10_qb vdd vdd 0 ps_inlatch
xlatch_d11 d11 le le_n d11_q d11_qb vdd vdd 0 ps_inlatch
xlatch_d12 d12 le le_n d12_q d12_qb vdd vdd 0 ps_inlatch
xlatch_d13 d13 le le_n d13_q d13_qb vdd vdd 0 ps_inlatch
xlatch_d14 d14 le le_n d14_q d14_qb vdd vdd 0 ps_inlatch
xlatch_d15 d15 le le_n d15_q d15_qb vdd vdd 0 ps_inlatch

xwen_nand we_q wlen wen_n vddp vdd 0 ps_nand2
xwen_drv wen_n wen vddp vdd 0 ps_wldrv
xarm_inv wlen wlen_n vdd vdd 0 ps_wldrv

xrowdec a0_q a0_qb a1_q a1_qb a2_q a2_qb a3_q a3_qb wlen clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 ps_rowdec

* Rows 0 and 15 carry their 16 cells, bitlines held at vdd. The other rows
* are left bare, which makes a glitch on them larger, not smaller.
vbitline bitline_src 0 {vdd}
rbitline bitline_src bitline 1
xrow0c0 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c1 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c2 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c3 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c4 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c5 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c6 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c7 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c8 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c9 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c10 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c11 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c12 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c13 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c14 bitline bitline wl0 vdd 0 ps_bitcell
xrow0c15 bitline bitline wl0 vdd 0 ps_bitcell
xrow15c0 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c1 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c2 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c3 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c4 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c5 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c6 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c7 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c8 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c9 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c10 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c11 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c12 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c13 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c14 bitline bitline wl15 vdd 0 ps_bitcell
xrow15c15 bitline bitline wl15 vdd 0 ps_bitcell
* cells start with 0 on q, not at their balanced point
.ic v(xrow0c0.q)=0 v(xrow0c1.q)=0 v(xrow0c2.q)=0 v(xrow0c3.q)=0 v(xrow0c4.q)=0 v(xrow0c5.q)=0 v(xrow0c6.q)=0 v(xrow0c7.q)=0
.ic v(xrow0c8.q)=0 v(xrow0c9.q)=0 v(xrow0c10.q)=0 v(xrow0c11.q)=0 v(xrow0c12.q)=0 v(xrow0c13.q)=0 v(xrow0c14.q)=0 v(xrow0c15.q)=0
.ic v(xrow15c0.q)=0 v(xrow15c1.q)=0 v(xrow15c2.q)=0 v(xrow15c3.q)=0 v(xrow15c4.q)=0 v(xrow15c5.q)=0 v(xrow15c6.q)=0 v(xrow15c7.q)=0
.ic v(xrow15c8.q)=0 v(xrow15c9.q)=0 v(xrow15c10.q)=0 v(xrow15c11.q)=0 v(xrow15c12.q)=0 v(xrow15c13.q)=0 v(xrow15c14.q)=0 v(xrow15c15.q)=0

* data latches drive the precharge and write driver of their column
xpre0 bl0 blb0 pre_n vddp vdd ps_precharge
xpre1 bl1 blb1 pre_n vddp vdd ps_precharge
xpre2 bl2 blb2 pre_n vddp vdd ps_precharge
xpre3 bl3 blb3 pre_n vddp vdd ps_precharge
xpre4 bl4 blb4 pre_n vddp vdd ps_precharge
xpre5 bl5 blb5 pre_n vddp vdd ps_precharge
xpre6 bl6 blb6 pre_n vddp vdd ps_precharge
xpre7 bl7 blb7 pre_n vddp vdd ps_precharge
xpre8 bl8 blb8 pre_n vddp vdd ps_precharge
xpre9 bl9 blb9 pre_n vddp vdd ps_precharge
xpre10 bl10 blb10 pre_n vddp vdd ps_precharge
xpre11 bl11 blb11 pre_n vddp vdd ps_precharge
xpre12 bl12 blb12 pre_n vddp vdd ps_precharge
xpre13 bl13 blb13 pre_n vddp vdd ps_precharge
xpre14 bl14 blb14 pre_n vddp vdd ps_precharge
xpre15 bl15 blb15 pre_n vddp vdd ps_precharge
xwrite0 bl0 blb0 d0_q wen vddp vdd 0 ps_wdrv
xwrite1 bl1 blb1 d1_q wen vddp vdd 0 ps_wdrv
xwrite2 bl2 blb2 d2_q wen vddp vdd 0 ps_wdrv
xwrite3 bl3 blb3 d3_q wen vddp vdd 0 ps_wdrv
xwrite4 bl4 blb4 d4_q wen vddp vdd 0 ps_wdrv
xwrite5 bl5 blb5 d5_q wen vddp vdd 0 ps_wdrv
xwrite6 bl6 blb6 d6_q wen vddp vdd 0 ps_wdrv
xwrite7 bl7 blb7 d7_q wen vddp vdd 0 ps_wdrv
xwrite8 bl8 blb8 d8_q wen vddp vdd 0 ps_wdrv
xwrite9 bl9 blb9 d9_q wen vddp vdd 0 ps_wdrv
xwrite10 bl10 blb10 d10_q wen vddp vdd 0 ps_wdrv
xwrite11 bl11 blb11 d11_q wen vddp vdd 0 ps_wdrv
xwrite12 bl12 blb12 d12_q wen vddp vdd 0 ps_wdrv
xwrite13 bl13 blb13 d13_q wen vddp vdd 0 ps_wdrv
xwrite14 bl14 blb14 d14_q wen vddp vdd 0 ps_wdrv
xwrite15 bl15 blb15 d15_q wen vddp vdd 0 ps_wdrv

* second copy: PD latch, phases and the decoder on word 0
rclk_p clk_src p_clk 1k
xp_latch_pd pd p_le p_le_n p_pd_q p_access vdd vdd 0 ps_inlatch
xp_phase p_clk clamp p_access hdr_off p_wlen p_pre_n p_sae p_le p_le_n vddp vdd 0 ps_phase
xp_wen_nand 0 p_wlen p_wen_n vddp vdd 0 ps_nand2
xp_arm_inv p_wlen p_wlen_n vdd vdd 0 ps_wldrv
xp_rowdec 0 vddp 0 vddp 0 vddp 0 vddp p_wlen clamp
+ p_wl0 p_wl1 p_wl2 p_wl3 p_wl4 p_wl5 p_wl6 p_wl7 p_wl8 p_wl9 p_wl10 p_wl11 p_wl12 p_wl13 p_wl14 p_wl15
+ vddp vdd 0 ps_rowdec

.control
save v(vref) v(wlen) v(a0_q) v(a0_qb) v(a1_q) v(a1_qb) v(a2_q) v(a2_qb) v(a3_q) v(a3_qb)
+ v(we_q) v(wen) v(d0_q) v(p_access) v(p_wlen) v(p_wl0)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11)
+ v(wl12) v(wl13) v(wl14) v(wl15)

* Every search must pass at its upper end and fail at its lower end. Step 0
* runs all searches at the lower end and step 1 at the upper end, and a search
* whose ends do not give opposite outcomes counts in bracket_errors. Steps 2
* to 9 bisect. The search state lives in the constants plot, which each
* transient leaves untouched.
let low = vector(16) * 0 - 500p
let high = vector(16) * 0 + 500p
let trial = low
let passed = vector(16) * 0
let bracket_errors = 0

foreach search_step 0 1 2 3 4 5 6 7 8 9
  setplot const
  let step = $search_step
  let trial = (step eq 0) * low + (step eq 1) * high + (step gt 1) * (low + high) / 2
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = trial[$i]
    set value = $&value
    alterparam x$i = $value
  end
  reset
  tran 5p 45.6n 0 20p

  let vth = v(vref)[0] / 2
  let pass = vector(16) * 0
  foreach k 0 1 2 3
    let rise = ($k + 1) * 10n
    let fall = rise + 5n
    * the pin carries 1 into the access of cycles 0 and 3
    let e = ($k eq 0) + ($k eq 3)
    let cycle = (time ge rise) * (time le fall + 1n)
    let late = (time ge fall - 0.1n) * (time le fall)

    * access starts where WLEN crosses vdd/2; from there to the CLK fall
    * every judged latch output must sit on its expected side
    let up = (v(wlen) gt vth) * (time ge rise) * (time le fall)
    let t_wlen = vecmin(up * time + (1 - up) * 1)
    let missing = t_wlen gt fall
    let judged = (time ge t_wlen) * (time le fall)

    * address: all four latches, the addressed row up and every other row
    * low. Each check is one expression, so that a missing net leaves its
    * searches failed rather than summed without it.
    let bad_a = missing
    + + vecmax(abs((v(a0_q) gt vth) - e) * judged) + vecmax(abs((v(a0_qb) gt vth) - 1 + e) * judged)
    + + vecmax(abs((v(a1_q) gt vth) - e) * judged) + vecmax(abs((v(a1_qb) gt vth) - 1 + e) * judged)
    + + vecmax(abs((v(a2_q) gt vth) - e) * judged) + vecmax(abs((v(a2_qb) gt vth) - 1 + e) * judged)
    + + vecmax(abs((v(a3_q) gt vth) - e) * judged) + vecmax(abs((v(a3_qb) gt vth) - 1 + e) * judged)
    + + vecmax(((e * v(wl15) + (1 - e) * v(wl0)) lt vth) * late)
    + + vecmax(((e * v(wl0) + (1 - e) * v(wl15)) gt vth) * cycle)
    + + vecmax((v(wl1) gt vth) * cycle) + vecmax((v(wl2) gt vth) * cycle) + vecmax((v(wl3) gt vth) * cycle)
    + + vecmax((v(wl4) gt vth) * cycle) + vecmax((v(wl5) gt vth) * cycle) + vecmax((v(wl6) gt vth) * cycle)
    + + vecmax((v(wl7) gt vth) * cycle) + vecmax((v(wl8) gt vth) * cycle) + vecmax((v(wl9) gt vth) * cycle)
    + + vecmax((v(wl10) gt vth) * cycle) + vecmax((v(wl11) gt vth) * cycle) + vecmax((v(wl12) gt vth) * cycle)
    + + vecmax((v(wl13) gt vth) * cycle) + vecmax((v(wl14) gt vth) * cycle)
    let pass[$k] = bad_a eq 0

    * write enable: WEN up through the CLK fall, or never up
    let bad_we = missing + vecmax(abs((v(we_q) gt vth) - e) * judged)
    + + e * vecmax((v(wen) lt vth) * late) + (1 - e) * vecmax((v(wen) gt vth) * cycle)
    let pass[4 + $k] = bad_we eq 0

    let bad_d = missing + vecmax(abs((v(d0_q) gt vth) - e) * judged)
    let pass[8 + $k] = bad_d eq 0

    * power-down: a taken PD leaves WLEN and the row of the second copy low
    let bad_pd = missing + vecmax(abs((v(p_access) gt vth) - 1 + e) * judged)
    + + e * (vecmax((v(p_wlen) gt vth) * cycle) + vecmax((v(p_wl0) gt vth) * cycle))
    + + (1 - e) * vecmax((v(p_wl0) lt vth) * late)
    let pass[12 + $k] = bad_pd eq 0
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let const.passed[$i] = pass[$i]
  end
  echo step $search_step passes $&pass
  destroy all

  setplot const
  let bracket_errors = bracket_errors + (step eq 0) * 16 * mean(passed) + (step eq 1) * 16 * (1 - mean(passed))
  let moving = passed * (step gt 1)
  let high = moving * trial + (1 - moving) * high
  let moving = (1 - passed) * (step gt 1)
  let low = moving * trial + (1 - moving) * low
end

* each figure is the upper end: the smallest time found to pass
print bracket_errors
if bracket_errors eq 0
  let setup_a_rise_ps = high[0] * 1e12
  let setup_a_fall_ps = high[1] * 1e12
  let hold_a_rise_ps = high[2] * 1e12
  let hold_a_fall_ps = high[3] * 1e12
  let setup_we_rise_ps = high[4] * 1e12
  let setup_we_fall_ps = high[5] * 1e12
  let hold_we_rise_ps = high[6] * 1e12
  let hold_we_fall_ps = high[7] * 1e12
  let setup_d_rise_ps = high[8] * 1e12
  let setup_d_fall_ps = high[9] * 1e12
  let hold_d_rise_ps = high[10] * 1e12
  let hold_d_fall_ps = high[11] * 1e12
  let setup_pd_rise_ps = high[12] * 1e12
  let setup_pd_fall_ps = high[13] * 1e12
  let hold_pd_rise_ps = high[14] * 1e12
  let hold_pd_fall_ps = high[15] * 1e12
  let setup_a_ps = setup_a_rise_ps + (setup_a_fall_ps gt setup_a_rise_ps) * (setup_a_fall_ps - setup_a_rise_ps)
  let hold_a_ps = hold_a_rise_ps + (hold_a_fall_ps gt hold_a_rise_ps) * (hold_a_fall_ps - hold_a_rise_ps)
  let setup_we_ps = setup_we_rise_ps + (setup_we_fall_ps gt setup_we_rise_ps) * (setup_we_fall_ps - setup_we_rise_ps)
  let hold_we_ps = hold_we_rise_ps + (hold_we_fall_ps gt hold_we_rise_ps) * (hold_we_fall_ps - hold_we_rise_ps)
  let setup_d_ps = setup_d_rise_ps + (setup_d_fall_ps gt setup_d_rise_ps) * (setup_d_fall_ps - setup_d_rise_ps)
  let hold_d_ps = hold_d_rise_ps + (hold_d_fall_ps gt hold_d_rise_ps) * (hold_d_fall_ps - hold_d_rise_ps)
  let setup_pd_ps = setup_pd_rise_ps + (setup_pd_fall_ps gt setup_pd_rise_ps) * (setup_pd_fall_ps - setup_pd_rise_ps)
  let hold_pd_ps = hold_pd_rise_ps + (hold_pd_fall_ps gt hold_pd_rise_ps) * (hold_pd_fall_ps - hold_pd_rise_ps)
  print setup_a_ps hold_a_ps setup_we_ps hold_we_ps setup_d_ps hold_d_ps setup_pd_ps hold_pd_ps
  print setup_a_rise_ps setup_a_fall_ps hold_a_rise_ps hold_a_fall_ps
  print setup_we_rise_ps setup_we_fall_ps hold_we_rise_ps hold_we_fall_ps
  print setup_d_rise_ps setup_d_fall_ps hold_d_rise_ps hold_d_fall_ps
  print setup_pd_rise_ps setup_pd_fall_ps hold_pd_rise_ps hold_pd_fall_ps
end
if bracket_errors gt 0
  echo setup_hold: a search bracket does not give opposite outcomes at its ends, no figure printed
end
.endc

.end
