.control
save v(vref) v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
+ v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 10p 14n 0 20p

let vth = v(vref)[0] / 2
let vup = 0.9 * v(vref)[0]
let held = v(vref)[0] / 10

* WLEN 50 % rise to the addressed wordline's 90 % rise, where the cells'
* read current is nearly whole: word 0 at the first WLEN pulse, word 15 at
* the second. A measure that fails keeps the 1 s set here, which fails the
* figure.
let rise0 = 1
let rise15 = 1
meas tran rise0 trig v(wlen) val=$&vth rise=1 targ v(wl0) val=$&vup rise=1
meas tran rise15 trig v(wlen) val=$&vth rise=2 targ v(wl15) val=$&vup rise=1

* every other wordline stays under vdd/2 through each read
let first = (time ge 0.5n) * (time le 4n)
let second = (time ge 4n) * (time le 8n)
let wrong_rows = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let wrong_rows = wrong_rows + (vecmax(v(wl$k) * first) gt vth) + (vecmax(v(wl$k) * second) gt vth)
end
let wrong_rows = wrong_rows + (vecmax(v(wl15) * first) gt vth) + (vecmax(v(wl0) * second) gt vth)

* with CLAMP up, VDDP off and the bitlines swinging, every wordline stays
* under vdd/10
let sleep = (time ge 8.3n) * (time le 13n)
let unclamped = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let unclamped = unclamped + (vecmax(v(wl$k) * sleep) gt held)
end

let errors = wrong_rows + unclamped
let rises = vector(2)
let rises[0] = rise0
let rises[1] = rise15
let wl_rise = 1e9 * vecmax(rises) + 1000 * (errors gt 0)
let rise0_ns = 1e9 * rise0
let rise15_ns = 1e9 * rise15
print wl_rise rise0_ns rise15_ns wrong_rows unclamped
.endc
