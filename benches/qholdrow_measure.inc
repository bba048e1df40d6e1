.control
save v(vref) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 20n 0 20p

* 0x5a5a, bit 0 first; taken while HOLD is low (3.4 to 3.9 ns), then held
* from 5 ns to the end, through the VDDP collapse
let vth = v(vref)[0] / 2
compose expect values 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0
let taken = (time ge 3.4n) * (time le 3.9n)
let held = time ge 5n
let taken_errors = 0
let held_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wrong = abs((v(q$bit) gt vth) - expect[$bit])
  let taken_errors = taken_errors + vecmax(wrong * taken)
  let held_errors = held_errors + vecmax(wrong * held)
end

* a run in which VDDP never fell counts as one more error
meas tran vddp_end find v(vddp) at=19n
let not_collapsed = vddp_end gt 0.1 * v(vref)[0]
let errors = taken_errors + held_errors + not_collapsed
print errors taken_errors held_errors not_collapsed
.endc
