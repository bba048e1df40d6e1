periphsense VDDP rail: dip on the precharge peak of a read

.include ../netlist/ps_vddp.sp
.include ../build/xschem/ps_header.spice

* The load stands for the precharge at the end of a read: 16 bitlines, each
* recharged from near 0 to vdd. A triangle rising in 100 ps (the PRE_N edge)
* to 2.8 mA at 1.2 V carries their charge. 55 fF a bitline, the top of the
* 40 to 55 fF range with the typed wiring, gives 1.06 pC and a 0.75 ns base.
* Charge and peak both scale with vdd.
.param columns=16 cbitline=55f
.param charge={columns*cbitline*vdd} ipeak={2.8m*vdd/1.2}
.param trise=100p tfall={2*charge/ipeak-trise}

vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vhdr hdr_in 0 0
rhdr hdr_in hdr_off 1k
vref vref 0 {vdd}
rref vref 0 1meg

xdut hdr_off vddp vdd 0 ps_vddp

iprecharge vddp 0 pwl(0 0 5n 0 {5n+trise} {ipeak} {5n+trise+tfall} 0)

.include vddp_measure.inc
.end
