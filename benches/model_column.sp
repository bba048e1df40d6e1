periphsense model comparison: one column of 16 cells in transistors

* clock: rises at 2, 12 and 22 ns
vclk clk_source 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* reads of word 0, word 15 and word 0
vaddr addr_source 0 pwl(0 0 2.3n 0 2.4n {vdd} 12.3n {vdd} 12.4n 0)

.include model_periphery.inc
.include model_lumped.inc

* The operating point of the latches and cells did not converge at ss
* (gmin stepping failed); a 1 TOhm shunt on every node and going straight
* to gmin stepping find it.
.option rshunt=1e12 noopiter

* a tier-3 column whole: 16 cells, the array's bitline wire and the run to
* tier 3, as in bitline_load.inc; rows 1 to 14 idle
xc0_0 bl0 blb0 wl0 vdd 0 ps_bitcell
xc1_0 bl0 blb0 0 vdd 0 ps_bitcell
xc2_0 bl0 blb0 0 vdd 0 ps_bitcell
xc3_0 bl0 blb0 0 vdd 0 ps_bitcell
xc4_0 bl0 blb0 0 vdd 0 ps_bitcell
xc5_0 bl0 blb0 0 vdd 0 ps_bitcell
xc6_0 bl0 blb0 0 vdd 0 ps_bitcell
xc7_0 bl0 blb0 0 vdd 0 ps_bitcell
xc8_0 bl0 blb0 0 vdd 0 ps_bitcell
xc9_0 bl0 blb0 0 vdd 0 ps_bitcell
xc10_0 bl0 blb0 0 vdd 0 ps_bitcell
xc11_0 bl0 blb0 0 vdd 0 ps_bitcell
xc12_0 bl0 blb0 0 vdd 0 ps_bitcell
xc13_0 bl0 blb0 0 vdd 0 ps_bitcell
xc14_0 bl0 blb0 0 vdd 0 ps_bitcell
xc15_0 bl0 blb0 wl15 vdd 0 ps_bitcell
cw_bl0 bl0 0 9.3f
cw_blb0 blb0 0 9.3f
cw_tier bl0 0 11.28f
cw_tierb blb0 0 11.28f
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc15_0.q)=0 v(xc15_0.qb)={vdd}
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc2_0.q)=0 v(xc2_0.qb)={vdd}
.ic v(xc3_0.q)={vdd} v(xc3_0.qb)=0 v(xc4_0.q)=0 v(xc4_0.qb)={vdd}
.ic v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc6_0.q)=0 v(xc6_0.qb)={vdd}
.ic v(xc7_0.q)={vdd} v(xc7_0.qb)=0 v(xc8_0.q)=0 v(xc8_0.qb)={vdd}
.ic v(xc9_0.q)={vdd} v(xc9_0.qb)=0 v(xc10_0.q)=0 v(xc10_0.qb)={vdd}
.ic v(xc11_0.q)={vdd} v(xc11_0.qb)=0 v(xc12_0.q)=0 v(xc12_0.qb)={vdd}
.ic v(xc13_0.q)={vdd} v(xc13_0.qb)=0 v(xc14_0.q)=0 v(xc14_0.qb)={vdd}

.control
save v(clk) v(wl0) v(wl15) v(sae) v(q0) v(bl0) v(blb0)
tran 50p 30n 0 50p
wrdata column.dat v(clk) v(wl0) v(wl15) v(sae) v(q0) v(bl0) v(blb0)
.endc
.end
