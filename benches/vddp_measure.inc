.control
save v(vddp) v(vref)
tran 5p 15n 0 5p

* settled level before the load at 5 ns, lowest level after it
meas tran vddp_settled avg v(vddp) from=3.5n to=4.5n
meas tran vddp_low min v(vddp) from=4.5n to=15n
let dip_mv = 1000 * (vddp_settled - vddp_low)
let vddp_low_mv = 1000 * vddp_low
print dip_mv vddp_low_mv
.endc
