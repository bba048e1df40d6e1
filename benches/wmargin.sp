periphsense bitcell write margin, in its tile: BL ramped down against BLB at vdd

* the wordline driver runs on vddp, which dips while the header supplies
* precharge; the macro bench with the extracted slice showed 65.8 mV at ff
* 1.32 V (signoff sim of the macro bench at its corners), so 80 mV is taken
.param dip=0.08

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1

vwordline wl_in 0 {vdd - dip}
rwordline wl_in wl 1k

* bitlines are fed like a supply, as a write driver holds them
vbitline bl_in 0 pwl(0 {vdd} 1n {vdd} 101n 0)
rbitline bl_in bl 1
vbitlineb blb_in 0 {vdd}
rbitlineb blb_in blb 1

xtile bl blb wl vdd 0 ps_bittile

* storage nodes as named in the extracted tile
.ic v(xtile.xcell_q)={vdd} v(xtile.xcell_qb)=0

.control
save v(bl) v(xtile.xcell_q) v(xtile.xcell_qb)
tran 50p 102n 0 50p

* no value is set before the measure, so a cell that never flips leaves
* flip_bl undefined and the margin line stops the run with an error
meas tran flip_bl find v(bl) when v(xtile.xcell_q)=v(xtile.xcell_qb) cross=1
let margin_mv = 1000 * flip_bl
print margin_mv
.endc

.end
