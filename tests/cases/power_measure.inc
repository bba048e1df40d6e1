.control
save i(vvdd) v(vref)
tran 0.1n 100n
meas tran i_reads avg i(vvdd) from=30n to=70n
let errors = 0
let p_active_uw = -i_reads * v(vref)[0] * 1e6
print errors p_active_uw
.endc
