power bench known-answer deck: resistive blocks around a stand-in core

.include power_core.sp
.ic v(xcore.xarray.mid)=0.6

vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1m
vref vref 0 {vdd}
rref vref 0 1meg

* write enable low for the write cycle only
vwe we 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 89.9n 0 90n {vdd})

xcore we vdd 0 ps_core

.include power_measure.inc

.end
