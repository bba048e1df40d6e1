.control
save i(vbit0) i(vbitb0) i(vbit1) i(vbitb1) v(xtile0.xcell_q) v(xtile1.xcell_qb)
tran 10p 1.5n 0 10p

* read currents with the wordline settled high, drawn from the bitline on
* the side of the stored 0
meas tran i_bit0 avg i(vbit0) from=1n to=1.5n
meas tran i_bitb1 avg i(vbitb1) from=1n to=1.5n
meas tran low0 max v(xtile0.xcell_q) from=1n to=1.5n
meas tran low1 max v(xtile1.xcell_qb) from=1n to=1.5n
let i_read0_ua = -i_bit0 * 1e6
let i_read1_ua = -i_bitb1 * 1e6
let i_read_ua = i_read0_ua + (i_read1_ua lt i_read0_ua) * (i_read1_ua - i_read0_ua)

* the stored 0 rises while it is read
let read_bump_mv = 1000 * (low0 + (low1 gt low0) * (low1 - low0))
print i_read_ua i_read0_ua i_read1_ua read_bump_mv
.endc
