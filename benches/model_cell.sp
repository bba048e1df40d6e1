periphsense model block runs: cell current, array bitline, header and rail

* cell current: one read cell for each wordline level, Q storing 0, BL
* ramped down from vdd slowly enough to be a sweep
vramp ramp 0 pwl(0 {vdd} 1n {vdd} 25n 0)
vwl3 wl3 0 {0.3*vdd}
vwl4 wl4 0 {0.4*vdd}
vwl5 wl5 0 {0.5*vdd}
vwl6 wl6 0 {0.6*vdd}
vwl7 wl7 0 {0.7*vdd}
vwl8 wl8 0 {0.8*vdd}
vwl9 wl9 0 {0.9*vdd}
vwl10 wl10 0 {vdd}
vcell3 ramp bl3 0
vcell4 ramp bl4 0
vcell5 ramp bl5 0
vcell6 ramp bl6 0
vcell7 ramp bl7 0
vcell8 ramp bl8 0
vcell9 ramp bl9 0
vcell10 ramp bl10 0
xcell3 bl3 vdd wl3 vdd 0 ps_bitcell
xcell4 bl4 vdd wl4 vdd 0 ps_bitcell
xcell5 bl5 vdd wl5 vdd 0 ps_bitcell
xcell6 bl6 vdd wl6 vdd 0 ps_bitcell
xcell7 bl7 vdd wl7 vdd 0 ps_bitcell
xcell8 bl8 vdd wl8 vdd 0 ps_bitcell
xcell9 bl9 vdd wl9 vdd 0 ps_bitcell
xcell10 bl10 vdd wl10 vdd 0 ps_bitcell
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)=0 v(xcell10.qb)={vdd}

* supply
vvdd vdd 0 {vdd}

* the same bitline without the slice, for the lumped columns
xa0 array_bl array_blb 0 vdd 0 ps_bitcell
xa1 array_bl array_blb 0 vdd 0 ps_bitcell
xa2 array_bl array_blb 0 vdd 0 ps_bitcell
xa3 array_bl array_blb 0 vdd 0 ps_bitcell
xa4 array_bl array_blb 0 vdd 0 ps_bitcell
xa5 array_bl array_blb 0 vdd 0 ps_bitcell
xa6 array_bl array_blb 0 vdd 0 ps_bitcell
xa7 array_bl array_blb 0 vdd 0 ps_bitcell
xa8 array_bl array_blb 0 vdd 0 ps_bitcell
xa9 array_bl array_blb 0 vdd 0 ps_bitcell
xa10 array_bl array_blb 0 vdd 0 ps_bitcell
xa11 array_bl array_blb 0 vdd 0 ps_bitcell
xa12 array_bl array_blb 0 vdd 0 ps_bitcell
xa13 array_bl array_blb 0 vdd 0 ps_bitcell
xa14 array_bl array_blb 0 vdd 0 ps_bitcell
xa15 array_bl array_blb 0 vdd 0 ps_bitcell
cwa_bl array_bl 0 9.3f
cwa_blb array_blb 0 9.3f
varray_blb array_blb vdd 0
iarray array_bl 0 pwl(0 0 1n 0 1.01n 20u 2.5n 20u 2.51n 0)
.ic v(array_bl)={vdd}

* header on-resistance at 2 mA
vhdr hdr_src 0 0
rhdr hdr_src hdr_off 1k
vhsupply hsupply 0 {vdd}
xheader hdr_off hrail hsupply ps_header
ihrail hrail 0 2m

* rail capacitance: the decap charged at 1 mA
xdecap crail 0 cap_cmim w=45u l=45u
icrail 0 crail pwl(0 0 1n 0 1.1n 1m 3.1n 1m 3.2n 0)
.ic v(crail)=0

.control
save v(ramp) i(vcell3) i(vcell4) i(vcell5) i(vcell6) i(vcell7) i(vcell8) i(vcell9) i(vcell10) v(array_bl) v(hrail) v(hsupply) v(crail)
tran 20p 25n 0 50p
wrdata cell_current.dat v(ramp) i(vcell3) i(vcell4) i(vcell5) i(vcell6) i(vcell7) i(vcell8) i(vcell9) i(vcell10)
wrdata rail.dat v(crail)
wrdata array.dat v(array_bl)
meas tran v_header find v(hrail) at=20n
meas tran v_supply find v(hsupply) at=20n
let r_header_ohm = (v_supply - v_header) / 2m
print r_header_ohm
.endc
.end
