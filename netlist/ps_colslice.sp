.subckt ps_colslice BL BLB PRE_N SAE WEN D Q VDDP VDD VSS
xprecharge BL BLB PRE_N VDDP VDD ps_precharge
xwrite BL BLB D WEN VDDP VDD VSS ps_wdrv
xsense BL BLB SAE Q VDDP VDD VSS ps_senseamp
.ends
