periphsense bitcell read and write n-curves, in its tile

* header dip below vdd on the wordline for the write sweep: the lowest vddp of
* the macro bench with the extracted slice is 65.8 mV below vdd (ff 1.32 V,
* signoff sim of the macro bench at its corners), so 80 mV is taken, the same
* as in the write-margin bench
.param dip=0.08
.param wlsel=0

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1

vwordline wl_in 0 {vdd - wlsel*dip}
rwordline wl_in wl 1k

* bitlines are clamped at vdd in both sweeps, so they are fed like a supply;
* 1 kOhm would drop about 0.1 V at the read current and distort the curve
vbitline bl_in 0 {vdd}
rbitline bl_in bl 1
vbitlineb blb_in 0 {vdd}
rbitlineb blb_in blb 1

xtile bl blb wl vdd 0 ps_bittile

* the sweep source lands on the storage node q of the extracted tile;
* iin is the current it drives into q
vsweep xtile.xcell_q 0 0

.dc vsweep 0 {vdd} 2m
.save i(vsweep)

.control
set wr_singlescale
set wr_vecnames

* read sweep, wordline at vdd
run
let iin = -i(vsweep)
wrdata read.dat iin

* write-trip sweep, wordline at the lowest vddp
alterparam wlsel=1
reset
run
let iin = -i(vsweep)
wrdata write.dat iin
.endc

.end
