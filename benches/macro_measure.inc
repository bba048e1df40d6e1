.control
save v(vref) i(vvdd) v(xcore.sae) v(xcore.vddp) v(xcore.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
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

* bitline fall of the read at 30 ns on the side that falls, in column 0
* (tier 0) and column 15 (tier 3, the longest bitline): t_half from the
* wordline's 50 % point to vdd/2, and the slope between 10 mV and 110 mV
* below the level at the wordline's 10 % point. Each crossing is interpolated
* between samples; one that never comes takes the end of the high phase, so
* that a wordline or bitline that does not move still prints every figure.
let sample = vector(length(time))
let last = length(time) - 1
let up = (v(xcore.wl0) gt vth) * (time ge 20n)
let i1 = vecmin(up * sample + (1 - up) * last)
let i0 = i1 - 1
let step_up = v(xcore.wl0)[i1] - v(xcore.wl0)[i0]
let t_wl0 = time[i0] + (vth - v(xcore.wl0)[i0]) * (time[i1] - time[i0]) / (step_up + (step_up eq 0))
let t_end = 35n
let up = (v(xcore.wl0) gt 0.1 * vsupply) * (time ge 20n)
let w1 = vecmin(up * sample + (1 - up) * last)
let w0 = w1 - 1
let step_up = v(xcore.wl0)[w1] - v(xcore.wl0)[w0]
let t_wl10 = time[w0] + (0.1 * vsupply - v(xcore.wl0)[w0]) * (time[w1] - time[w0]) / (step_up + (step_up eq 0))

foreach col 0 15
  let low_side = v(xcore.blb$col) - (v(xcore.blb$col) gt v(xcore.bl$col)) * (v(xcore.blb$col) - v(xcore.bl$col))
  let v_start = low_side[w0] + (t_wl10 - time[w0]) * (low_side[w1] - low_side[w0]) / (time[w1] - time[w0])

  let level = vth
  let below = (low_side lt level) * (time gt t_wl0) * (time le t_end)
  let j1 = vecmin(below * sample + (1 - below) * last)
  let j0 = j1 - 1
  let step_down = low_side[j0] - low_side[j1]
  let t_cross = time[j0] + (low_side[j0] - level) * (time[j1] - time[j0]) / (step_down + (step_down eq 0))
  let t_at_half = (vecmax(below) gt 0) * t_cross + (vecmax(below) eq 0) * t_end

  let level = v_start - 0.01
  let below = (low_side lt level) * (time gt t_wl10) * (time le t_end)
  let j1 = vecmin(below * sample + (1 - below) * last)
  let j0 = j1 - 1
  let step_down = low_side[j0] - low_side[j1]
  let t_cross = time[j0] + (low_side[j0] - level) * (time[j1] - time[j0]) / (step_down + (step_down eq 0))
  let t_first = (vecmax(below) gt 0) * t_cross + (vecmax(below) eq 0) * t_end

  let level = v_start - 0.11
  let below = (low_side lt level) * (time gt t_wl10) * (time le t_end)
  let j1 = vecmin(below * sample + (1 - below) * last)
  let j0 = j1 - 1
  let step_down = low_side[j0] - low_side[j1]
  let t_cross = time[j0] + (low_side[j0] - level) * (time[j1] - time[j0]) / (step_down + (step_down eq 0))
  let t_second = (vecmax(below) gt 0) * t_cross + (vecmax(below) eq 0) * (t_end + 1)

  let t_half_col{$col}_ns = (t_at_half - t_wl0) * 1e9
  let slope_col{$col}_mv_ns = -100 / ((t_second - t_first) * 1e9)
end

let split_mv = split * 1000
let t_access_ns = access * 1e9
let t_sae_q_ns = sae_to_q * 1e9
let p_active_uw = -i_reads * vsupply * 1e6
let vddp_min_mv = vddp_low * 1000
let t_half_ns = t_half_col0_ns + (t_half_col15_ns gt t_half_col0_ns) * (t_half_col15_ns - t_half_col0_ns)
let slope_mv_ns = slope_col0_mv_ns
print errors split_mv t_access_ns t_sae_q_ns p_active_uw vddp_min_mv t_half_ns t_half_col0_ns t_half_col15_ns slope_mv_ns slope_col15_mv_ns
.endc
