periphsense row decoder: wordline rise of rows 0 and 15 into the array's load, and the sleep clamp

.include ../build/xschem/ps_bitcell.spice

* One wordline of the array: the 16 cells of its row on precharged
* bitlines, and the wiring that an extraction of ps_array gives its strap
* (12.0 fF on the outer rows, 14.2 fF on the others, 3.3 fF of it to the
* bitlines). The other wordlines are held low by their own drivers.
.subckt wl_load wl bl vdd vss cwire=14.2f
x0 bl bl wl vdd vss ps_bitcell
x1 bl bl wl vdd vss ps_bitcell
x2 bl bl wl vdd vss ps_bitcell
x3 bl bl wl vdd vss ps_bitcell
x4 bl bl wl vdd vss ps_bitcell
x5 bl bl wl vdd vss ps_bitcell
x6 bl bl wl vdd vss ps_bitcell
x7 bl bl wl vdd vss ps_bitcell
x8 bl bl wl vdd vss ps_bitcell
x9 bl bl wl vdd vss ps_bitcell
x10 bl bl wl vdd vss ps_bitcell
x11 bl bl wl vdd vss ps_bitcell
x12 bl bl wl vdd vss ps_bitcell
x13 bl bl wl vdd vss ps_bitcell
x14 bl bl wl vdd vss ps_bitcell
x15 bl bl wl vdd vss ps_bitcell
cbitline wl bl 3.3f
cwiring wl vss {cwire-3.3f}
.ends

xdut a0 a0b a1 a1b a2 a2b a3 a3b wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vddp vdd 0 ps_rowdec

xload0 wl0 bl vdd 0 wl_load cwire=12.0f
xload1 wl1 bl vdd 0 wl_load
xload2 wl2 bl vdd 0 wl_load
xload3 wl3 bl vdd 0 wl_load
xload4 wl4 bl vdd 0 wl_load
xload5 wl5 bl vdd 0 wl_load
xload6 wl6 bl vdd 0 wl_load
xload7 wl7 bl vdd 0 wl_load
xload8 wl8 bl vdd 0 wl_load
xload9 wl9 bl vdd 0 wl_load
xload10 wl10 bl vdd 0 wl_load
xload11 wl11 bl vdd 0 wl_load
xload12 wl12 bl vdd 0 wl_load
xload13 wl13 bl vdd 0 wl_load
xload14 wl14 bl vdd 0 wl_load
xload15 wl15 bl vdd 0 wl_load cwire=12.0f

* supplies, with the gated VDDP off from 8.5 to 11 ns
vvdd vdd 0 {vdd}
vvddp vddp_src 0 pwl(0 {vdd} 8.5n {vdd} 9n 0 11n 0 11.5n {vdd})
rvddp vddp_src vddp 1
vref vref 0 {vdd}
rref vref 0 1meg

* bitlines precharged, sagging to ground in sleep and precharged again at
* wake while CLAMP still holds the wordlines
vbl bl_src 0 pwl(0 {vdd} 9n {vdd} 10n 0 11.5n 0 11.7n {vdd})
rbl bl_src bl 10

* word 0 read from 1 ns, word 15 from 5 ns, asleep from 8 to 13 ns
vwlen wlen 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
vclamp clamp 0 pwl(0 0 8n 0 8.1n {vdd} 13n {vdd} 13.1n 0)
vaddr addr 0 pwl(0 0 3.5n 0 3.6n {vdd})
vaddrb addrb 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
ra0 addr a0 10
ra1 addr a1 10
ra2 addr a2 10
ra3 addr a3 10
ra0b addrb a0b 10
ra1b addrb a1b 10
ra2b addrb a2b 10
ra3b addrb a3b 10

.include rowdec_measure.inc
.end
