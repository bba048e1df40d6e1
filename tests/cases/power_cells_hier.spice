* stand-in cells, slice as its schematic hierarchy
.subckt ps_header VDDP VDD
r1 VDD VDDP 100
.ends
.subckt ps_array VDD VSS
r1 VDD mid 6k
r2 mid VSS 6k
.ends
.subckt ps_phase VDDP VSS
r1 VDDP VSS 6k
.ends
.subckt ps_wen VDD WE
r1 VDD WE 1.2k
.ends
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
