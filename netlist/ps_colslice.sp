.subckt ps_colslice BL BLB PRE_N SAE WEN D Q VDDP VDD VSS
xprecharge BL BLB PRE_N VDDP VDD ps_precharge
xwrite BL BLB D WEN VDDP VDD VSS ps_wdrv
xsense BL BLB SAE Q VDDP VDD VSS ps_senseamp

* bitline across the slice, about 10 um of Metal2
cbl BL VSS 2f
cblb BLB VSS 2f
.ends
