* columns 1 to 15: the cells of rows 0 and 15 (words 0x5555 and 0xaaaa),
* the rest of each bitline lumped
xc0_1 bl1 blb1 wl0 vdd 0 ps_bitcell
xc15_1 bl1 blb1 wl15 vdd 0 ps_bitcell
cl_bl1 bl1 0 {c_lumped}
cl_blb1 blb1 0 {c_lumped}
xc0_2 bl2 blb2 wl0 vdd 0 ps_bitcell
xc15_2 bl2 blb2 wl15 vdd 0 ps_bitcell
cl_bl2 bl2 0 {c_lumped}
cl_blb2 blb2 0 {c_lumped}
xc0_3 bl3 blb3 wl0 vdd 0 ps_bitcell
xc15_3 bl3 blb3 wl15 vdd 0 ps_bitcell
cl_bl3 bl3 0 {c_lumped}
cl_blb3 blb3 0 {c_lumped}
xc0_4 bl4 blb4 wl0 vdd 0 ps_bitcell
xc15_4 bl4 blb4 wl15 vdd 0 ps_bitcell
cl_bl4 bl4 0 {c_lumped}
cl_blb4 blb4 0 {c_lumped}
xc0_5 bl5 blb5 wl0 vdd 0 ps_bitcell
xc15_5 bl5 blb5 wl15 vdd 0 ps_bitcell
cl_bl5 bl5 0 {c_lumped}
cl_blb5 blb5 0 {c_lumped}
xc0_6 bl6 blb6 wl0 vdd 0 ps_bitcell
xc15_6 bl6 blb6 wl15 vdd 0 ps_bitcell
cl_bl6 bl6 0 {c_lumped}
cl_blb6 blb6 0 {c_lumped}
xc0_7 bl7 blb7 wl0 vdd 0 ps_bitcell
xc15_7 bl7 blb7 wl15 vdd 0 ps_bitcell
cl_bl7 bl7 0 {c_lumped}
cl_blb7 blb7 0 {c_lumped}
xc0_8 bl8 blb8 wl0 vdd 0 ps_bitcell
xc15_8 bl8 blb8 wl15 vdd 0 ps_bitcell
cl_bl8 bl8 0 {c_lumped}
cl_blb8 blb8 0 {c_lumped}
xc0_9 bl9 blb9 wl0 vdd 0 ps_bitcell
xc15_9 bl9 blb9 wl15 vdd 0 ps_bitcell
cl_bl9 bl9 0 {c_lumped}
cl_blb9 blb9 0 {c_lumped}
xc0_10 bl10 blb10 wl0 vdd 0 ps_bitcell
xc15_10 bl10 blb10 wl15 vdd 0 ps_bitcell
cl_bl10 bl10 0 {c_lumped}
cl_blb10 blb10 0 {c_lumped}
xc0_11 bl11 blb11 wl0 vdd 0 ps_bitcell
xc15_11 bl11 blb11 wl15 vdd 0 ps_bitcell
cl_bl11 bl11 0 {c_lumped}
cl_blb11 blb11 0 {c_lumped}
xc0_12 bl12 blb12 wl0 vdd 0 ps_bitcell
xc15_12 bl12 blb12 wl15 vdd 0 ps_bitcell
cl_bl12 bl12 0 {c_lumped}
cl_blb12 blb12 0 {c_lumped}
xc0_13 bl13 blb13 wl0 vdd 0 ps_bitcell
xc15_13 bl13 blb13 wl15 vdd 0 ps_bitcell
cl_bl13 bl13 0 {c_lumped}
cl_blb13 blb13 0 {c_lumped}
xc0_14 bl14 blb14 wl0 vdd 0 ps_bitcell
xc15_14 bl14 blb14 wl15 vdd 0 ps_bitcell
cl_bl14 bl14 0 {c_lumped}
cl_blb14 blb14 0 {c_lumped}
xc0_15 bl15 blb15 wl0 vdd 0 ps_bitcell
xc15_15 bl15 blb15 wl15 vdd 0 ps_bitcell
cl_bl15 bl15 0 {c_lumped}
cl_blb15 blb15 0 {c_lumped}
.ic v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc15_1.q)={vdd} v(xc15_1.qb)=0
.ic v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc15_2.q)=0 v(xc15_2.qb)={vdd}
.ic v(xc0_3.q)=0 v(xc0_3.qb)={vdd} v(xc15_3.q)={vdd} v(xc15_3.qb)=0
.ic v(xc0_4.q)={vdd} v(xc0_4.qb)=0 v(xc15_4.q)=0 v(xc15_4.qb)={vdd}
.ic v(xc0_5.q)=0 v(xc0_5.qb)={vdd} v(xc15_5.q)={vdd} v(xc15_5.qb)=0
.ic v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc15_6.q)=0 v(xc15_6.qb)={vdd}
.ic v(xc0_7.q)=0 v(xc0_7.qb)={vdd} v(xc15_7.q)={vdd} v(xc15_7.qb)=0
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0 v(xc15_8.q)=0 v(xc15_8.qb)={vdd}
.ic v(xc0_9.q)=0 v(xc0_9.qb)={vdd} v(xc15_9.q)={vdd} v(xc15_9.qb)=0
.ic v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc15_10.q)=0 v(xc15_10.qb)={vdd}
.ic v(xc0_11.q)=0 v(xc0_11.qb)={vdd} v(xc15_11.q)={vdd} v(xc15_11.qb)=0
.ic v(xc0_12.q)={vdd} v(xc0_12.qb)=0 v(xc15_12.q)=0 v(xc15_12.qb)={vdd}
.ic v(xc0_13.q)=0 v(xc0_13.qb)={vdd} v(xc15_13.q)={vdd} v(xc15_13.qb)=0
.ic v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc15_14.q)=0 v(xc15_14.qb)={vdd}
.ic v(xc0_15.q)=0 v(xc0_15.qb)={vdd} v(xc15_15.q)={vdd} v(xc15_15.qb)=0
