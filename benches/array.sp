periphsense array read: words 0 and 15 through columns 0 and 15

.include ../netlist/ps_colslice.sp
.include ../build/xschem/ps_precharge.spice
.include ../build/xschem/ps_wdrv.spice
.include ../build/xschem/ps_senseamp.spice

* the stored words of the macro benches: word 0 holds 0 in columns 0 and 15,
* word 15 holds 1 in both
.include ../netlist/ps_array_preload.inc

* the array sits in xcore, as in the macro benches, so that their stored
* words reach its cells
.subckt array_holder BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8
+ BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3
+ WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS ps_array
.ends
xcore bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+ wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array_holder

* supplies
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vvddp vddp_in 0 {vdd}
rvddp vddp_in vddp 1
vref vref 0 {vdd}
rref vref 0 1meg

* two 10 ns cycles from 1 ns, word 0 then word 15: precharge off and the
* wordline up at the start, wordline down and SAE up at 5 ns, precharge
* back at 5.5 ns
vpre pre_in 0 pwl(0 0 1n 0 1.1n {vdd} 6.5n {vdd} 6.6n 0 11n 0 11.1n {vdd} 16.5n {vdd} 16.6n 0)
rpre pre_in pre_n 1k
vsae sae_in 0 pulse(0 {vdd} 6n 100p 100p 1.4n 10n)
rsae sae_in sae 1k
vwl0 wl0_in 0 pwl(0 0 1.1n 0 1.2n {vdd} 6n {vdd} 6.1n 0)
rwl0 wl0_in wl0 1k
vwl15 wl15_in 0 pwl(0 0 11.1n 0 11.2n {vdd} 16n {vdd} 16.1n 0)
rwl15 wl15_in wl15 1k

* idle wordlines held low as their drivers hold them
vwloff wloff 0 0
rwl1 wloff wl1 1k
rwl2 wloff wl2 1k
rwl3 wloff wl3 1k
rwl4 wloff wl4 1k
rwl5 wloff wl5 1k
rwl6 wloff wl6 1k
rwl7 wloff wl7 1k
rwl8 wloff wl8 1k
rwl9 wloff wl9 1k
rwl10 wloff wl10 1k
rwl11 wloff wl11 1k
rwl12 wloff wl12 1k
rwl13 wloff wl13 1k
rwl14 wloff wl14 1k

* no write
vwen wen_in 0 0
rwen wen_in wen 1k
vd d_in 0 0
rd d_in d 1k

* read columns, loaded by the hold latch input as in the macro
xcol0 bl0 blb0 pre_n sae wen d q0 vddp vdd 0 ps_colslice
xcol15 bl15 blb15 pre_n sae wen d q15 vddp vdd 0 ps_colslice
cq0 q0 0 10f
cq15 q15 0 10f

* the other columns precharged the same way
xpre1 bl1 blb1 pre_n vddp vdd ps_precharge
xpre2 bl2 blb2 pre_n vddp vdd ps_precharge
xpre3 bl3 blb3 pre_n vddp vdd ps_precharge
xpre4 bl4 blb4 pre_n vddp vdd ps_precharge
xpre5 bl5 blb5 pre_n vddp vdd ps_precharge
xpre6 bl6 blb6 pre_n vddp vdd ps_precharge
xpre7 bl7 blb7 pre_n vddp vdd ps_precharge
xpre8 bl8 blb8 pre_n vddp vdd ps_precharge
xpre9 bl9 blb9 pre_n vddp vdd ps_precharge
xpre10 bl10 blb10 pre_n vddp vdd ps_precharge
xpre11 bl11 blb11 pre_n vddp vdd ps_precharge
xpre12 bl12 blb12 pre_n vddp vdd ps_precharge
xpre13 bl13 blb13 pre_n vddp vdd ps_precharge
xpre14 bl14 blb14 pre_n vddp vdd ps_precharge

.include array_measure.inc
.end
