.control
save v(vref) v(pd) i(vvdd) i(vvdd_seq) v(clamp) v(hdr_off) v(clamp_routed) v(hdr_off_routed) v(xcore.vddp) v(xcore.xcol0.xsense_inp) v(xcore.xcol0.xsense_inn) v(xcore.sae) v(xcore.wl10) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.bl0) v(xcore.blb0)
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

* the run: asleep from 16 ns, clock train from 1 us, wake-up rise R' at
* 1210 ns with word 11, a read of word 5 at R' + 10 ns, PD again before
* R' + 20 ns, and a write to word 10 presented at R' + 20 and R' + 30 ns
tran 50p 1252n 0 2n
let vth = v(vref)[0] / 2
let sample = vector(length(time))
let last = length(time) - 1

* cell states (nodes of the extracted array) at the start, at the end of
* power-down, after the wake-up read and at the end
let after_sleep = time ge 1200n
let at_sleep_end = vecmin(after_sleep * sample + (1 - after_sleep) * last)
let after_wake = time ge 1220n
let at_wake_end = vecmin(after_wake * sample + (1 - after_wake) * last)
let sleep_flips = 0
let wake_flips = 0
let entry_flips = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cell = v(xcore.xarray.xc{$r}_{$c}_q) gt vth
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
compose checks values 1200n 1209.9n 1211n 1251n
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

* the routed sequencer's release delay, PD falling to HDR_OFF falling, which
* t_wake must cover so that the header is closed at R'
meas tran t_pd_release when v(pd)=vth fall=1 td=1000n
meas tran t_hdr_release when v(hdr_off_routed)=vth fall=1 td=1000n
let hdr_release_ps = (t_hdr_release - t_pd_release) * 1e12
print hdr_release_ps
.endc
