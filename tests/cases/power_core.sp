.subckt ps_core WE VDD VSS
xheader VDDP VDD ps_header
xdecap VDDP VSS kitcap
xarray VDD VSS ps_array
xphase VDDP VSS ps_phase
xwen_gate VDD WE ps_wen
xcol0 VDDP VDD VSS ps_colslice
xcol1 VDDP VDD VSS ps_colslice
cwire VDDP VSS 1p
rtie VDD VSS 120k
rkeep VSS VDDP 240k
.ends

* stands in for the netlist's slice, which replaces it
.subckt ps_colslice VDDP VDD VSS
r1 VDDP VSS 1k
.ends
