periphsense model block run: row path, phases, sense timing and read energy with lumped bitlines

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

* column 0 lumped like the others
xc0_0 bl0 blb0 wl0 vdd 0 ps_bitcell
xc15_0 bl0 blb0 wl15 vdd 0 ps_bitcell
cl_bl0 bl0 0 {c_lumped}
cl_blb0 blb0 0 {c_lumped}
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc15_0.q)=0 v(xc15_0.qb)={vdd}

.control
save v(clk) v(wl0) v(wl15) v(sae) v(pre_n) v(q0) v(bl0) v(blb0) v(vddp) i(vvdd)
tran 50p 31n 0 50p
wrdata path.dat v(clk) v(wl0) v(wl15) v(sae) v(pre_n) v(q0) v(bl0) v(blb0) v(vddp) i(vvdd)
.endc
.end
