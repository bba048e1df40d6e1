.control
save v(vref) i(vvdd) i(vvdd_seq) v(clamp) v(hdr_off) v(clamp_routed) v(hdr_off_routed) v(xcore.vddp) v(xcore.xcol0.xsense_inp) v(xcore.xcol0.xsense_inn) v(xcore.sae) v(xcore.wl10) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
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

* the run: asleep from 16 ns, clock train from 1 us, wake-up rise R' at
* 1210 ns with word 11, a read of word 5 at R' + 10 ns, PD again before
* R' + 20 ns, and a write to word 10 presented at R' + 20 and R' + 30 ns
tran 50p 1252n 0 2n
let vth = v(vref)[0] / 2
let sample = vector(length(time))
let last = length(time) - 1

* cell states at the start, at the end of power-down, after the wake-up
* read and at the end
let after_sleep = time ge 1200n
let at_sleep_end = vecmin(after_sleep * sample + (1 - after_sleep) * last)
let after_wake = time ge 1220n
let at_wake_end = vecmin(after_wake * sample + (1 - after_wake) * last)
let sleep_flips = 0
let wake_flips = 0
let entry_flips = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell = v(xcore.xarray.xc{$r}_{$c}.q) gt vth
    let sleep_flips = sleep_flips + abs(cell[0] - cell[at_sleep_end])
    let wake_flips = wake_flips + abs(cell[at_sleep_end] - cell[at_wake_end])
    let entry_flips = entry_flips + abs(cell[at_wake_end] - cell[last])
  end
end

* power-down current over the twenty clock periods
meas tran i_core avg i(vvdd) from=1000n to=1200n
meas tran i_sequencer avg i(vvdd_seq) from=1000n to=1200n
meas tran vddp_settled find v(xcore.vddp) at=1200n
let i_pd_ua = -(i_core + i_sequencer) * 1e6
let i_sequencer_na = -i_sequencer * 1e9
let vddp_pd_mv = vddp_settled * 1000
let retained = sleep_flips eq 0
print i_pd_ua i_sequencer_na vddp_pd_mv retained sleep_flips

* wake-up: Q keeps 0x0f0f until the clock fall at R' + 5 ns, then shows
* word 11 (0xe1e1)
let kept_window = (time ge 1n) * (time le 1215n)
let read_window = (time ge 1217.5n) * (time le 1219.9n)
let q_wrong = 0
let q_lost = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = floor(57825 / 2^$b) - 2 * floor(57825 / 2^($b + 1))
  let q_wrong = q_wrong + vecmax(abs((v(q$b) gt vth) - bit) * read_window)
  let old_bit = floor(3855 / 2^$b) - 2 * floor(3855 / 2^($b + 1))
  let q_lost = q_lost + vecmax(abs((v(q$b) gt vth) - old_bit) * kept_window)
end
meas tran vddp_wake find v(xcore.vddp) at=1210n
meas tran bl_wake find v(xcore.bl0) at=1210n
meas tran sa_in_wake find v(xcore.xcol0.xsense_inp) at=1210n
meas tran sa_inb_wake find v(xcore.xcol0.xsense_inn) at=1210n
let wake_q_wrong = q_wrong
let vddp_wake_mv = vddp_wake * 1000
let bl_wake_mv = bl_wake * 1000
let sa_in_wake_mv = sa_in_wake * 1000
let sa_inb_wake_mv = sa_inb_wake * 1000
let wake_ok = (wake_flips eq 0) * (q_wrong eq 0)
let q_held = q_lost eq 0
print wake_ok q_held wake_flips wake_q_wrong vddp_wake_mv bl_wake_mv sa_in_wake_mv sa_inb_wake_mv

* entry: word 5 (0x0f0f) read at R' + 10 ns stays on Q to the end, no
* wordline rises after PD is taken and no cell changes
let read_window = (time ge 1227.5n) * (time le 1229.9n)
let held_window = (time ge 1249.5n) * (time le 1252n)
let q_wrong = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = floor(3855 / 2^$b) - 2 * floor(3855 / 2^($b + 1))
  let wrong = abs((v(q$b) gt vth) - bit)
  let q_wrong = q_wrong + vecmax(wrong * read_window) + vecmax(wrong * held_window)
end
let blocked = time ge 1225n
let wl_peak = vecmax(v(xcore.wl10) * blocked)
let entry_q_wrong = q_wrong
let entry_wl_peak_mv = wl_peak * 1000
let entry_ok = (entry_flips eq 0) * (q_wrong eq 0) * (wl_peak lt vth / 2)
print entry_ok entry_flips entry_q_wrong entry_wl_peak_mv

* the routed sequencer in transistors against its logic in Icarus: asleep
* at the end of power-down, header closed after the release, both released
* after R', both asleep again at the end
compose checks values 1200n 1209.5n 1211n 1251n
let routed_wrong = 0
foreach k 0 1 2 3
  let after_check = time ge checks[$k]
  let i1 = vecmin(after_check * sample + (1 - after_check) * last)
  let i0 = i1 - 1
  let share = (checks[$k] - time[i0]) / (time[i1] - time[i0])
  let at_clamp = v(clamp)[i0] + share * (v(clamp)[i1] - v(clamp)[i0])
  let at_clamp_copy = v(clamp_routed)[i0] + share * (v(clamp_routed)[i1] - v(clamp_routed)[i0])
  let at_hdr = v(hdr_off)[i0] + share * (v(hdr_off)[i1] - v(hdr_off)[i0])
  let at_hdr_copy = v(hdr_off_routed)[i0] + share * (v(hdr_off_routed)[i1] - v(hdr_off_routed)[i0])
  let routed_wrong = routed_wrong + abs((at_clamp gt vth) - (at_clamp_copy gt vth))
  let routed_wrong = routed_wrong + abs((at_hdr gt vth) - (at_hdr_copy gt vth))
end
print routed_wrong
.endc
