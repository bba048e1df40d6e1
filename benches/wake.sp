periphsense late wake-up bench: reads after a reset release and after a power-down release t_wake before the clock rise

* asleep from reset until the first rise R1 at 30 ns, PD taken at R1 + 20 ns,
* clock stopped for 300 ns after that cycle's fall, wake-up rise R' at 355 ns
.param t_first=30n t_wake_rise=355n

* release of RST_N before R1 and of PD before R'
.param t_wake=1n

.include sleep_circuit.inc

* Clock: one pulse from 10 to 15 ns so that the reset spans a clock fall,
* three cycles from R1, then stopped low until R'
vclk clk_source 0 pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ {t_first-0.05n} 0 {t_first+0.05n} {vdd} {t_first+4.95n} {vdd} {t_first+5.05n} 0
+ {t_first+9.95n} 0 {t_first+10.05n} {vdd} {t_first+14.95n} {vdd} {t_first+15.05n} 0
+ {t_first+19.95n} 0 {t_first+20.05n} {vdd} {t_first+24.95n} {vdd} {t_first+25.05n} 0
+ {t_wake_rise-0.05n} 0 {t_wake_rise+0.05n} {vdd} {t_wake_rise+4.95n} {vdd} {t_wake_rise+5.05n} 0)
rclk clk_source clk 1k

* sequencer reset, released with PD low t_wake before R1
vrst rst_source 0 pwl(0 0 {t_first-t_wake} 0 {t_first-t_wake+0.1n} {vdd})
rrst rst_source rst_n 1k

* power-down request: taken in the low phase after R1 + 10 ns, released
* t_wake before R'
vpd pd_source 0 pwl(0 0 {t_first+16n} 0 {t_first+16.1n} {vdd} {t_wake_rise-t_wake} {vdd} {t_wake_rise-t_wake+0.1n} 0)
rpd pd_source pd 1k

* address: word 12 for the reset read, word 3 from just after R1, word 12
* again 10 ns before R'
.param t_next={t_first+0.3n} t_back={t_wake_rise-10n}
va0 a0_source 0 pwl(0 0 {t_next} 0 {t_next+0.1n} {vdd} {t_back} {vdd} {t_back+0.1n} 0)
ra0 a0_source a0 1k
va1 a1_source 0 pwl(0 0 {t_next} 0 {t_next+0.1n} {vdd} {t_back} {vdd} {t_back+0.1n} 0)
ra1 a1_source a1 1k
va2 a2_source 0 pwl(0 {vdd} {t_next} {vdd} {t_next+0.1n} 0 {t_back} 0 {t_back+0.1n} {vdd})
ra2 a2_source a2 1k
va3 a3_source 0 pwl(0 {vdd} {t_next} {vdd} {t_next+0.1n} 0 {t_back} 0 {t_back+0.1n} {vdd})
ra3 a3_source a3 1k

* reads only: WE low, data 0x0000
vwe we_source 0 0
rwe we_source we 1k
vdzero d_zero_source 0 0
rd0 d_zero_source d0 1k
rd1 d_zero_source d1 1k
rd2 d_zero_source d2 1k
rd3 d_zero_source d3 1k
rd4 d_zero_source d4 1k
rd5 d_zero_source d5 1k
rd6 d_zero_source d6 1k
rd7 d_zero_source d7 1k
rd8 d_zero_source d8 1k
rd9 d_zero_source d9 1k
rd10 d_zero_source d10 1k
rd11 d_zero_source d11 1k
rd12 d_zero_source d12 1k
rd13 d_zero_source d13 1k
rd14 d_zero_source d14 1k
rd15 d_zero_source d15 1k

.include wake_measure.inc

.end
