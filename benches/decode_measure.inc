.control
save v(vref) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* Steps of up to 200 ps, since only the words at the end of each cycle are
* judged: 7.8 min at tt, against 9.2 min with steps of up to 50 ps.
tran 50p 170n 0 200p

let vth = v(vref)[0] / 2
* the words of ps_array_preload.inc, (w * 0x1111) xor 0x5a5a
compose expect values 23130 19275 30840 26985 7710 3855 15420 11565 53970 50115 61680 57825 38550 34695 46260 42405
let errors = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let finish = ($k + 1) * 10n + 9.9n
  let late = (time ge finish - 0.2n) * (time le finish)
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor(expect[$k] / 2^$b) - 2 * floor(expect[$k] / 2^($b + 1))
    let errors = errors + vecmax(abs((v(q$b) gt vth) - bit) * late)
  end
end
print errors
.endc
