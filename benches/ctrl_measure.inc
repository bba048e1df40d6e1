.control
save v(vref) v(wlen) v(sae) v(a0_q) v(a0_qb) v(a1_q) v(a1_qb) v(a2_q) v(a2_qb) v(a3_q) v(a3_qb)
+ v(xctrl.we_q) v(xctrl.pd_q) v(d0_q) v(d1_q) v(d2_q) v(d3_q) v(d4_q) v(d5_q) v(d6_q) v(d7_q)
+ v(d8_q) v(d9_q) v(d10_q) v(d11_q) v(d12_q) v(d13_q) v(d14_q) v(d15_q)
tran 10p 40n 0 50p

let vth = v(vref)[0] / 2

* hold: while the clock is high, every latched output keeps the word taken
* at the rising edge although the inputs changed 0.3 ns after it. Outputs
* that follow the first word are high after the edges at 10 and 30 ns and
* low after the one at 20 ns; the others the other way round.
let first = (time ge 10.3n) * (time le 14.8n) + (time ge 30.3n) * (time le 34.8n)
let second = (time ge 20.3n) * (time le 24.8n)
let elsewhere = 1 - first - second
let hold_margin = 2
foreach node a0_q a1_qb a2_q a3_qb xctrl.we_q d0_q d2_q d4_q d6_q d8_q d10_q d12_q d14_q
  let level = 0 * time - 1
  let level = v($node) / v(vref)[0]
  let margin = vecmin(level * first + (1 - level) * second + 2 * elsewhere)
  let hold_margin = (margin lt hold_margin) * margin + (margin ge hold_margin) * hold_margin
end
foreach node a0_qb a1_q a2_qb a3_q xctrl.pd_q d1_q d3_q d5_q d7_q d9_q d11_q d13_q d15_q
  let level = 0 * time + 2
  let level = v($node) / v(vref)[0]
  let margin = vecmin((1 - level) * first + level * second + 2 * elsewhere)
  let hold_margin = (margin lt hold_margin) * margin + (margin ge hold_margin) * hold_margin
end
let hold_ok = hold_margin ge 0.8

* SAE pulse after the clock falls at 15 and at 35 ns. The window is set
* around the pulse that the core was designed with, the schematic delay
* chain without wiring and with a 0.15/1.4 d7 pull-down: 1745 ps at ff_hot
* to 2478 ps at ss_cold. It spans 0.7 times the narrowest to 1.2 times the
* widest, because a longer pulse delays the reopening of the sense
* amplifier's isolation into the next precharge.
let sae_width_min_ps = 1220
let sae_width_max_ps = 2970
let t_rise_first = 1
let t_fall_first = -1
let t_rise_third = 1
let t_fall_third = -1
meas tran t_rise_first when v(sae)=vth rise=1 td=10n
meas tran t_fall_first when v(sae)=vth fall=1 td=10n
meas tran t_rise_third when v(sae)=vth rise=1 td=30n
meas tran t_fall_third when v(sae)=vth fall=1 td=30n
let sae_width_first_ps = 1e12 * (t_fall_first - t_rise_first) * (t_fall_first lt 20n) - 1e6 * (t_fall_first ge 20n)
let sae_width_third_ps = 1e12 * (t_fall_third - t_rise_third)
let pulse_ok = (sae_width_first_ps ge sae_width_min_ps) * (sae_width_first_ps le sae_width_max_ps)
let pulse_ok = pulse_ok * (sae_width_third_ps ge sae_width_min_ps) * (sae_width_third_ps le sae_width_max_ps)

* sense after the wordline, third cycle: WLEN up and down, SAE up. The
* times start far off, so a measure that finds nothing leaves the figure
* failing.
let late = time ge 30n
let wlen_high = vecmax(v(wlen) * late) gt vth
let sae_low = vecmin(v(sae) + vth * (1 - late)) lt vth
let t_wlen_fall = 1
let t_sae_rise = -1
meas tran t_wlen_fall when v(wlen)=vth fall=1 td=30n
meas tran t_sae_rise when v(sae)=vth rise=1 td=30n
let events = wlen_high * sae_low * (t_wlen_fall lt 1) * (t_sae_rise gt 0)
let sae_after_wlen_ps = 1e12 * (t_sae_rise - t_wlen_fall) * events - 1e6 * (1 - events)

let valid = events * hold_ok * pulse_ok
let timing_ps = sae_after_wlen_ps * valid - 1e6 * (1 - valid)
print hold_margin sae_width_first_ps sae_width_third_ps sae_after_wlen_ps timing_ps
.endc
