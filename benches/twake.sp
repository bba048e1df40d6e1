periphsense wake-up sweep bench: read at the first rise after a power-down release t_wake before it

* asleep from 16 ns, clock train from 20 ns, wake-up rise at 30 ns; t_wake
* comes from the sweep
.param t_train=20n t_wake_rise=30n

.include sleep_circuit.inc
.include sleep_stimuli.inc

.control
save v(vref) v(clamp) v(hdr_off) v(xcore.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 50p 40n 0 100p
let vth = v(vref)[0] / 2

* Q keeps 0x0f0f until the clock fall at 35 ns, then shows word 11 (0xe1e1)
let kept_window = (time ge 1n) * (time le 35n)
let read_window = (time ge 39.5n) * (time le 39.9n)
let q_wrong = 0
let q_lost = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = floor(57825 / 2^$b) - 2 * floor(57825 / 2^($b + 1))
  let q_wrong = q_wrong + vecmax(abs((v(q$b) gt vth) - bit) * read_window)
  let old_bit = floor(3855 / 2^$b) - 2 * floor(3855 / 2^($b + 1))
  let q_lost = q_lost + vecmax(abs((v(q$b) gt vth) - old_bit) * kept_window)
end
meas tran vddp_wake find v(xcore.vddp) at=30n
let vddp_wake_mv = vddp_wake * 1000
let wake_ok = (q_wrong eq 0) * (q_lost eq 0)
print wake_ok q_wrong q_lost vddp_wake_mv
.endc

.end
