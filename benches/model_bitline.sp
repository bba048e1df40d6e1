periphsense model block run: bitline capacitance

vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* 16 idle cells, wire, the slice with precharge off and the isolation
* open, BLB held. The amplifier inputs sit behind the isolation devices, so
* the capacitance that a read sees depends on its rate of fall: the current
* rises to the cell's read current in the time that the wordline takes to
* turn the cell on.
.include bitline_load.inc
vpre pre_src 0 {vdd}
rpre pre_src pre_n 1k
vsae sae_src 0 0
rsae sae_src sae 1k
vwen wen_src 0 0
rwen wen_src wen 1k
vd d_src 0 0
rd d_src d 1k
vblb blb vdd 0
xslice bl blb pre_n sae wen d q vddp vdd 0 ps_colslice
cq q 0 10f
ibl bl 0 pwl(0 0 1n 0 {1n+t_ramp} {i_read} {2n+t_ramp} {i_read} {2.01n+t_ramp} 0)
.ic v(bl)={vdd}

.control
save v(bl)
tran 5p 4.5n 0 5p
wrdata bitline.dat v(bl)
.endc
.end
