* ps_bittile: one ps_bitcell with its well strap, the LVS source of the drawn tile
.subckt ps_bittile BL BLB WL VDD VSS
xcell BL BLB WL VDD VSS ps_bitcell
.ends
