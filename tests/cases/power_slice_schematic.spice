* stand-in schematic of the slice, as the slice's LVS netlist gives it
.subckt ps_colslice VDDP VDD VSS
xprecharge VDDP VDD ps_precharge
xwrite VDDP VDD VSS ps_wdrv
xsense VDDP VDD VSS ps_senseamp
.ends
.subckt ps_precharge VDDP VDD
r1 VDDP 0 24k
.ends
.subckt ps_wdrv VDDP VDD VSS
r1 VDDP VSS 48k
.ends
.subckt ps_senseamp VDDP VDD VSS
r1 VDDP VSS 12k
.ends
