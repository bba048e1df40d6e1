.subckt ps_vddp HDR_OFF VDDP VDD VSS
xheader HDR_OFF VDDP VDD ps_header
* 2025 um2 of MIM, about 3 pF: with the header it holds the dip on the
* precharge peak to tens of millivolts and sets the wake-up ramp. It is drawn
* as six plates of 11.25 by 30 um, because the block is about 20 um wide and
* the kit's generator takes no plate side above 30 um.
xdecap VDDP VSS cap_cmim w=11.25u l=30u m=6
.ends
