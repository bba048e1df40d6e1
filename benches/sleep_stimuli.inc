* Clock: one pulse from 10 to 15 ns so that the reset spans a clock fall,
* then stopped until the train that starts at t_train. The including deck
* sets t_train, the wake-up rise t_wake_rise and t_wake.
vclk_once clk_source clk_train pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0)
vclk clk_train 0 pulse(0 {vdd} {t_train-0.05n} 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* sequencer reset, released asleep at 16 ns
vrst rst_source 0 pwl(0 0 16n 0 16.1n {vdd})
rrst rst_source rst_n 1k

* power-down request: released t_wake before the wake-up rise, asserted again
* in the low phase of the second cycle after it
vpd pd_source 0 pwl(0 {vdd} {t_wake_rise-t_wake} {vdd} {t_wake_rise-t_wake+0.1n} 0 {t_wake_rise+16n} 0 {t_wake_rise+16.1n} {vdd})
rpd pd_source pd 1k

* address: word 11 for the wake-up read, word 5 for the next read, then word
* 10 with WE for the writes that the entry must block
.param t_next={t_wake_rise+0.3n} t_last={t_wake_rise+10.3n}
va0 a0_source 0 pwl(0 {vdd} {t_last} {vdd} {t_last+0.1n} 0)
ra0 a0_source a0 1k
va1 a1_source 0 pwl(0 {vdd} {t_next} {vdd} {t_next+0.1n} 0 {t_last} 0 {t_last+0.1n} {vdd})
ra1 a1_source a1 1k
va2 a2_source 0 pwl(0 0 {t_next} 0 {t_next+0.1n} {vdd} {t_last} {vdd} {t_last+0.1n} 0)
ra2 a2_source a2 1k
va3 a3_source 0 pwl(0 {vdd} {t_next} {vdd} {t_next+0.1n} 0 {t_last} 0 {t_last+0.1n} {vdd})
ra3 a3_source a3 1k
vwe we_source 0 pwl(0 0 {t_last} 0 {t_last+0.1n} {vdd})
rwe we_source we 1k

* data 0x0f0f
vdone d_one_source 0 {vdd}
vdzero d_zero_source 0 0
rd0 d_one_source d0 1k
rd1 d_one_source d1 1k
rd2 d_one_source d2 1k
rd3 d_one_source d3 1k
rd4 d_zero_source d4 1k
rd5 d_zero_source d5 1k
rd6 d_zero_source d6 1k
rd7 d_zero_source d7 1k
rd8 d_one_source d8 1k
rd9 d_one_source d9 1k
rd10 d_one_source d10 1k
rd11 d_one_source d11 1k
rd12 d_zero_source d12 1k
rd13 d_zero_source d13 1k
rd14 d_zero_source d14 1k
rd15 d_zero_source d15 1k
