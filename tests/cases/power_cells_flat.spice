* stand-in cells, slice flat as an extraction gives it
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
r0 VDDP VSS 24k
r1 VDDP VSS 48k
r2 VDDP VSS 12k
c0 VDDP VSS 2f
.ends
