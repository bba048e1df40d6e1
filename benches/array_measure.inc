.control
save v(vref) v(q0) v(q15) v(bl0) v(blb0) v(bl15) v(blb15)
+ v(xcore.xarray.xc0_0_q) v(xcore.xarray.xc0_15_q) v(xcore.xarray.xc15_0_q) v(xcore.xarray.xc15_15_q)
tran 20p 21n 0 50p

let vth = v(vref)[0] / 2
let last = length(time) - 1

* word 0 holds 0 and word 15 holds 1 in both columns; read k starts at
* 10k + 1 ns and Q is judged from 10k + 9 to 10k + 10.5 ns
compose expect values 0 1
compose start values 1n 11n
let q_errors = 0
foreach k 0 1
  let late = (time ge start[$k] + 8n) * (time le start[$k] + 9.5n)
  let q_errors = q_errors + vecmax(abs((v(q0) gt vth) - expect[$k]) * late)
  let q_errors = q_errors + vecmax(abs((v(q15) gt vth) - expect[$k]) * late)
end

* a read cell that loses its bit at any time
let cell_flips = vecmax(v(xcore.xarray.xc0_0_q) gt vth) + vecmax(v(xcore.xarray.xc0_15_q) gt vth)
let cell_flips = cell_flips + vecmax(v(xcore.xarray.xc15_0_q) lt vth) + vecmax(v(xcore.xarray.xc15_15_q) lt vth)
let errors = q_errors + cell_flips

* bitline split at each SAE rise, positive in the direction of the stored
* bit; the smallest of the four
meas tran bl0_read0 find v(bl0) at=6n
meas tran blb0_read0 find v(blb0) at=6n
meas tran bl15_read0 find v(bl15) at=6n
meas tran blb15_read0 find v(blb15) at=6n
meas tran bl0_read1 find v(bl0) at=16n
meas tran blb0_read1 find v(blb0) at=16n
meas tran bl15_read1 find v(bl15) at=16n
meas tran blb15_read1 find v(blb15) at=16n
let splits = vector(4)
let splits[0] = blb0_read0 - bl0_read0
let splits[1] = blb15_read0 - bl15_read0
let splits[2] = bl0_read1 - blb0_read1
let splits[3] = bl15_read1 - blb15_read1
let split_mv = 1000 * vecmin(splits)
print errors q_errors cell_flips split_mv
.endc
