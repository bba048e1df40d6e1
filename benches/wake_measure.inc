.control
save v(vref) v(rst_n) v(pd) v(xcore.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.xarray.xc0_0_q) v(xcore.xarray.xc0_1_q) v(xcore.xarray.xc0_2_q) v(xcore.xarray.xc0_3_q) v(xcore.xarray.xc0_4_q) v(xcore.xarray.xc0_5_q) v(xcore.xarray.xc0_6_q) v(xcore.xarray.xc0_7_q) v(xcore.xarray.xc0_8_q) v(xcore.xarray.xc0_9_q) v(xcore.xarray.xc0_10_q) v(xcore.xarray.xc0_11_q) v(xcore.xarray.xc0_12_q) v(xcore.xarray.xc0_13_q) v(xcore.xarray.xc0_14_q) v(xcore.xarray.xc0_15_q)
+ v(xcore.xarray.xc1_0_q) v(xcore.xarray.xc1_1_q) v(xcore.xarray.xc1_2_q) v(xcore.xarray.xc1_3_q) v(xcore.xarray.xc1_4_q) v(xcore.xarray.xc1_5_q) v(xcore.xarray.xc1_6_q) v(xcore.xarray.xc1_7_q) v(xcore.xarray.xc1_8_q) v(xcore.xarray.xc1_9_q) v(xcore.xarray.xc1_10_q) v(xcore.xarray.xc1_11_q) v(xcore.xarray.xc1_12_q) v(xcore.xarray.xc1_13_q) v(xcore.xarray.xc1_14_q) v(xcore.xarray.xc1_15_q)
+ v(xcore.xarray.xc2_0_q) v(xcore.xarray.xc2_1_q) v(xcore.xarray.xc2_2_q) v(xcore.xarray.xc2_3_q) v(xcore.xarray.xc2_4_q) v(xcore.xarray.xc2_5_q) v(xcore.xarray.xc2_6_q) v(xcore.xarray.xc2_7_q) v(xcore.xarray.xc2_8_q) v(xcore.xarray.xc2_9_q) v(xcore.xarray.xc2_10_q) v(xcore.xarray.xc2_11_q) v(xcore.xarray.xc2_12_q) v(xcore.xarray.xc2_13_q) v(xcore.xarray.xc2_14_q) v(xcore.xarray.xc2_15_q)
+ v(xcore.xarray.xc3_0_q) v(xcore.xarray.xc3_1_q) v(xcore.xarray.xc3_2_q) v(xcore.xarray.xc3_3_q) v(xcore.xarray.xc3_4_q) v(xcore.xarray.xc3_5_q) v(xcore.xarray.xc3_6_q) v(xcore.xarray.xc3_7_q) v(xcore.xarray.xc3_8_q) v(xcore.xarray.xc3_9_q) v(xcore.xarray.xc3_10_q) v(xcore.xarray.xc3_11_q) v(xcore.xarray.xc3_12_q) v(xcore.xarray.xc3_13_q) v(xcore.xarray.xc3_14_q) v(xcore.xarray.xc3_15_q)
+ v(xcore.xarray.xc4_0_q) v(xcore.xarray.xc4_1_q) v(xcore.xarray.xc4_2_q) v(xcore.xarray.xc4_3_q) v(xcore.xarray.xc4_4_q) v(xcore.xarray.xc4_5_q) v(xcore.xarray.xc4_6_q) v(xcore.xarray.xc4_7_q) v(xcore.xarray.xc4_8_q) v(xcore.xarray.xc4_9_q) v(xcore.xarray.xc4_10_q) v(xcore.xarray.xc4_11_q) v(xcore.xarray.xc4_12_q) v(xcore.xarray.xc4_13_q) v(xcore.xarray.xc4_14_q) v(xcore.xarray.xc4_15_q)
+ v(xcore.xarray.xc5_0_q) v(xcore.xarray.xc5_1_q) v(xcore.xarray.xc5_2_q) v(xcore.xarray.xc5_3_q) v(xcore.xarray.xc5_4_q) v(xcore.xarray.xc5_5_q) v(xcore.xarray.xc5_6_q) v(xcore.xarray.xc5_7_q) v(xcore.xarray.xc5_8_q) v(xcore.xarray.xc5_9_q) v(xcore.xarray.xc5_10_q) v(xcore.xarray.xc5_11_q) v(xcore.xarray.xc5_12_q) v(xcore.xarray.xc5_13_q) v(xcore.xarray.xc5_14_q) v(xcore.xarray.xc5_15_q)
+ v(xcore.xarray.xc6_0_q) v(xcore.xarray.xc6_1_q) v(xcore.xarray.xc6_2_q) v(xcore.xarray.xc6_3_q) v(xcore.xarray.xc6_4_q) v(xcore.xarray.xc6_5_q) v(xcore.xarray.xc6_6_q) v(xcore.xarray.xc6_7_q) v(xcore.xarray.xc6_8_q) v(xcore.xarray.xc6_9_q) v(xcore.xarray.xc6_10_q) v(xcore.xarray.xc6_11_q) v(xcore.xarray.xc6_12_q) v(xcore.xarray.xc6_13_q) v(xcore.xarray.xc6_14_q) v(xcore.xarray.xc6_15_q)
+ v(xcore.xarray.xc7_0_q) v(xcore.xarray.xc7_1_q) v(xcore.xarray.xc7_2_q) v(xcore.xarray.xc7_3_q) v(xcore.xarray.xc7_4_q) v(xcore.xarray.xc7_5_q) v(xcore.xarray.xc7_6_q) v(xcore.xarray.xc7_7_q) v(xcore.xarray.xc7_8_q) v(xcore.xarray.xc7_9_q) v(xcore.xarray.xc7_10_q) v(xcore.xarray.xc7_11_q) v(xcore.xarray.xc7_12_q) v(xcore.xarray.xc7_13_q) v(xcore.xarray.xc7_14_q) v(xcore.xarray.xc7_15_q)
+ v(xcore.xarray.xc8_0_q) v(xcore.xarray.xc8_1_q) v(xcore.xarray.xc8_2_q) v(xcore.xarray.xc8_3_q) v(xcore.xarray.xc8_4_q) v(xcore.xarray.xc8_5_q) v(xcore.xarray.xc8_6_q) v(xcore.xarray.xc8_7_q) v(xcore.xarray.xc8_8_q) v(xcore.xarray.xc8_9_q) v(xcore.xarray.xc8_10_q) v(xcore.xarray.xc8_11_q) v(xcore.xarray.xc8_12_q) v(xcore.xarray.xc8_13_q) v(xcore.xarray.xc8_14_q) v(xcore.xarray.xc8_15_q)
+ v(xcore.xarray.xc9_0_q) v(xcore.xarray.xc9_1_q) v(xcore.xarray.xc9_2_q) v(xcore.xarray.xc9_3_q) v(xcore.xarray.xc9_4_q) v(xcore.xarray.xc9_5_q) v(xcore.xarray.xc9_6_q) v(xcore.xarray.xc9_7_q) v(xcore.xarray.xc9_8_q) v(xcore.xarray.xc9_9_q) v(xcore.xarray.xc9_10_q) v(xcore.xarray.xc9_11_q) v(xcore.xarray.xc9_12_q) v(xcore.xarray.xc9_13_q) v(xcore.xarray.xc9_14_q) v(xcore.xarray.xc9_15_q)
+ v(xcore.xarray.xc10_0_q) v(xcore.xarray.xc10_1_q) v(xcore.xarray.xc10_2_q) v(xcore.xarray.xc10_3_q) v(xcore.xarray.xc10_4_q) v(xcore.xarray.xc10_5_q) v(xcore.xarray.xc10_6_q) v(xcore.xarray.xc10_7_q) v(xcore.xarray.xc10_8_q) v(xcore.xarray.xc10_9_q) v(xcore.xarray.xc10_10_q) v(xcore.xarray.xc10_11_q) v(xcore.xarray.xc10_12_q) v(xcore.xarray.xc10_13_q) v(xcore.xarray.xc10_14_q) v(xcore.xarray.xc10_15_q)
+ v(xcore.xarray.xc11_0_q) v(xcore.xarray.xc11_1_q) v(xcore.xarray.xc11_2_q) v(xcore.xarray.xc11_3_q) v(xcore.xarray.xc11_4_q) v(xcore.xarray.xc11_5_q) v(xcore.xarray.xc11_6_q) v(xcore.xarray.xc11_7_q) v(xcore.xarray.xc11_8_q) v(xcore.xarray.xc11_9_q) v(xcore.xarray.xc11_10_q) v(xcore.xarray.xc11_11_q) v(xcore.xarray.xc11_12_q) v(xcore.xarray.xc11_13_q) v(xcore.xarray.xc11_14_q) v(xcore.xarray.xc11_15_q)
+ v(xcore.xarray.xc12_0_q) v(xcore.xarray.xc12_1_q) v(xcore.xarray.xc12_2_q) v(xcore.xarray.xc12_3_q) v(xcore.xarray.xc12_4_q) v(xcore.xarray.xc12_5_q) v(xcore.xarray.xc12_6_q) v(xcore.xarray.xc12_7_q) v(xcore.xarray.xc12_8_q) v(xcore.xarray.xc12_9_q) v(xcore.xarray.xc12_10_q) v(xcore.xarray.xc12_11_q) v(xcore.xarray.xc12_12_q) v(xcore.xarray.xc12_13_q) v(xcore.xarray.xc12_14_q) v(xcore.xarray.xc12_15_q)
+ v(xcore.xarray.xc13_0_q) v(xcore.xarray.xc13_1_q) v(xcore.xarray.xc13_2_q) v(xcore.xarray.xc13_3_q) v(xcore.xarray.xc13_4_q) v(xcore.xarray.xc13_5_q) v(xcore.xarray.xc13_6_q) v(xcore.xarray.xc13_7_q) v(xcore.xarray.xc13_8_q) v(xcore.xarray.xc13_9_q) v(xcore.xarray.xc13_10_q) v(xcore.xarray.xc13_11_q) v(xcore.xarray.xc13_12_q) v(xcore.xarray.xc13_13_q) v(xcore.xarray.xc13_14_q) v(xcore.xarray.xc13_15_q)
+ v(xcore.xarray.xc14_0_q) v(xcore.xarray.xc14_1_q) v(xcore.xarray.xc14_2_q) v(xcore.xarray.xc14_3_q) v(xcore.xarray.xc14_4_q) v(xcore.xarray.xc14_5_q) v(xcore.xarray.xc14_6_q) v(xcore.xarray.xc14_7_q) v(xcore.xarray.xc14_8_q) v(xcore.xarray.xc14_9_q) v(xcore.xarray.xc14_10_q) v(xcore.xarray.xc14_11_q) v(xcore.xarray.xc14_12_q) v(xcore.xarray.xc14_13_q) v(xcore.xarray.xc14_14_q) v(xcore.xarray.xc14_15_q)
+ v(xcore.xarray.xc15_0_q) v(xcore.xarray.xc15_1_q) v(xcore.xarray.xc15_2_q) v(xcore.xarray.xc15_3_q) v(xcore.xarray.xc15_4_q) v(xcore.xarray.xc15_5_q) v(xcore.xarray.xc15_6_q) v(xcore.xarray.xc15_7_q) v(xcore.xarray.xc15_8_q) v(xcore.xarray.xc15_9_q) v(xcore.xarray.xc15_10_q) v(xcore.xarray.xc15_11_q) v(xcore.xarray.xc15_12_q) v(xcore.xarray.xc15_13_q) v(xcore.xarray.xc15_14_q) v(xcore.xarray.xc15_15_q)

* the run: reset read of word 12 at R1 (30 ns), read of word 3 at R2
* (40 ns), access blocked at R3 (50 ns) with PD taken, clock stopped after
* its fall, wake-up read of word 12 at R' (355 ns)
tran 50p 365n 0 2n
let vth = v(vref)[0] / 2
let sample = vector(length(time))
let last = length(time) - 1

* A cell counts as changed in a part if it leaves, at any time, the state it
* had at the part's start (0 ns for the reset wake-up, R2 for the sleep).
* Each count is kept only when every cell was read, so that a missing node
* leaves no figure.
let sleep_part = time ge 40n
let reset_part = 1 - sleep_part
let at_r2 = vecmin(sleep_part * sample + reset_part * last)
let reset_flips = 0
let sleep_flips = 0
let cells_read = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell = v(xcore.xarray.xc{$r}_{$c}_q) gt vth
    let reset_flips = reset_flips + vecmax(abs(cell - cell[0]) * reset_part)
    let sleep_flips = sleep_flips + vecmax(abs(cell - cell[at_r2]) * sleep_part)
    let cells_read = cells_read + (length(cell) gt 0)
    unlet cell
  end
end

* Q: word 12 (0x9696) in the reset read, word 3 (0x6969) from R2's read to
* the clock fall of the wake-up read at R' + 5 ns, then word 12
let reset_window = (time ge 37.5n) * (time le 39.9n)
let last_window = (time ge 47.5n) * (time le 49.9n)
let held_window = (time ge 47.5n) * (time le 360n)
let wake_window = (time ge 362.5n) * (time le 364.9n)
let reset_q_wrong = 0
let last_q_wrong = 0
let held_q_lost = 0
let wake_q_wrong = 0
let bits_read = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out = v(q$b) gt vth
  let stored = floor(38550 / 2^$b) - 2 * floor(38550 / 2^($b + 1))
  let held = floor(26985 / 2^$b) - 2 * floor(26985 / 2^($b + 1))
  let reset_q_wrong = reset_q_wrong + vecmax(abs(out - stored) * reset_window)
  let last_q_wrong = last_q_wrong + vecmax(abs(out - held) * last_window)
  let held_q_lost = held_q_lost + vecmax(abs(out - held) * held_window)
  let wake_q_wrong = wake_q_wrong + vecmax(abs(out - stored) * wake_window)
  let bits_read = bits_read + (length(out) gt 0)
  unlet out
end

* VDDP where RST_N and PD cross vdd/2 at their release, and at R1 and R'
meas tran vddp_reset_release find v(xcore.vddp) when v(rst_n)=$&vth rise=1
meas tran vddp_reset_rise find v(xcore.vddp) at=30n
meas tran vddp_wake_release find v(xcore.vddp) when v(pd)=$&vth fall=1
meas tran vddp_wake_rise find v(xcore.vddp) at=355n
let vddp_reset_release_mv = vddp_reset_release * 1000
let vddp_reset_rise_mv = vddp_reset_rise * 1000
let vddp_wake_release_mv = vddp_wake_release * 1000
let vddp_wake_rise_mv = vddp_wake_rise * 1000

if (cells_read eq 256) * (bits_read eq 16)
  let reset_ok = (reset_q_wrong eq 0) * (reset_flips eq 0)
  let sleep_ok = (held_q_lost eq 0) * (wake_q_wrong eq 0) * (sleep_flips eq 0)
  print reset_ok reset_q_wrong reset_flips
  print sleep_ok last_q_wrong held_q_lost wake_q_wrong sleep_flips
end
print vddp_reset_release_mv vddp_reset_rise_mv vddp_wake_release_mv vddp_wake_rise_mv
.endc
