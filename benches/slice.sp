periphsense column slice: four decisions at the smallest read split

.include ../netlist/ps_colslice.sp
.include ../build/xschem/ps_bitcell.spice

* inputs 60 mV below the rail, the common mode of a 120 mV split
.param split=0.12 common={vdd-0.06}

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vddp vddp_src 0 {vdd}
rvddp vddp_src vddp 1
vref vref 0 {vdd}
rref vref 0 1meg

* one decision every 3 ns: BL high, low, high, low
vpre pre_src 0 pulse(0 {vdd} 0.3n 100p 100p 1.2n 3n)
rpre pre_src pre_n 1k
vsae sae_src 0 pulse(0 {vdd} 1.3n 100p 100p 1.1n 3n)
rsae sae_src sae 1k
vwen wen_src 0 0
rwen wen_src wen 1k
vd d_src 0 0
rd d_src d 1k

vbl bl_src 0 pwl(0 {vdd}
+ 0.4n {vdd} 0.5n {common+split/2} 1.7n {common+split/2} 1.8n {vdd}
+ 3.4n {vdd} 3.5n {common-split/2} 4.7n {common-split/2} 4.8n {vdd}
+ 6.4n {vdd} 6.5n {common+split/2} 7.7n {common+split/2} 7.8n {vdd}
+ 9.4n {vdd} 9.5n {common-split/2} 10.7n {common-split/2} 10.8n {vdd})
rbl bl_src bl 1k
vblb blb_src 0 pwl(0 {vdd}
+ 0.4n {vdd} 0.5n {common-split/2} 1.7n {common-split/2} 1.8n {vdd}
+ 3.4n {vdd} 3.5n {common+split/2} 4.7n {common+split/2} 4.8n {vdd}
+ 6.4n {vdd} 6.5n {common-split/2} 7.7n {common-split/2} 7.8n {vdd}
+ 9.4n {vdd} 9.5n {common+split/2} 10.7n {common+split/2} 10.8n {vdd})
rblb blb_src blb 1k

xslice bl blb pre_n sae wen d q vddp vdd 0 ps_colslice
cq q 0 10f

.include bitline_load.inc

.include slice_measure.inc
.end
