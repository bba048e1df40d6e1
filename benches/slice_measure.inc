.control
save v(vref) v(sae) v(q)
tran 20p 12.3n 0 20p

let vth = v(vref)[0] / 2
compose expect values 1 0 1 0
compose slot values 0 3n 6n 9n
let errors = 0
let sae_to_q = 0

* decision k owns the slot from 3k to 3k + 3 ns; Q is judged at its end
foreach k 0 1 2 3
  let start = slot[$k]
  let finish = start + 3n
  let window = (time ge start) * (time le finish)
  let late = (time ge finish - 0.2n) * (time le finish)
  let wrong = abs((v(q) gt vth) - expect[$k])
  let errors = errors + vecmax(wrong * late)
  let sae_high = (v(sae) gt vth) * window
  let t_sae = vecmin(sae_high * time + (1 - sae_high) * 1)
  let valid = vecmax(wrong * window * time)
  let resolve = valid - t_sae
  let sae_to_q = sae_to_q + (resolve gt sae_to_q) * (resolve - sae_to_q)
end

let t_sae_q_ns = sae_to_q * 1e9
print errors t_sae_q_ns
.endc
