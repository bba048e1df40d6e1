periphsense bit tile read current: a stored 0 pulls its bitline down from vdd

* one tile holds 0 and reads it on BL, the other holds 1 and reads it on BLB,
* so that a weak pass gate or pull-down on either side is seen

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1

* wordline from a driver of 1 kOhm with a 100 ps edge
vwordline wl_in 0 pulse(0 {vdd} 0.2n 100p 100p 10n 20n)
rwordline wl_in wl 1k

* bitlines held at vdd as the precharge leaves them, fed like a supply;
* 1 kOhm would drop about 0.1 V at the read current
vbit0 bit0_in 0 {vdd}
rbit0 bit0_in bl0 1
vbitb0 bitb0_in 0 {vdd}
rbitb0 bitb0_in blb0 1
vbit1 bit1_in 0 {vdd}
rbit1 bit1_in bl1 1
vbitb1 bitb1_in 0 {vdd}
rbitb1 bitb1_in blb1 1

xtile0 bl0 blb0 wl vdd 0 ps_bittile
xtile1 bl1 blb1 wl vdd 0 ps_bittile

.ic v(xtile0.xcell_q)=0 v(xtile0.xcell_qb)={vdd} v(xtile1.xcell_q)={vdd} v(xtile1.xcell_qb)=0

.include bittile_measure.inc
.end
