periphsense model block run: sense amplifier resolve time and offset, no mismatch

.include bitline_load.inc

.param xa=0 xb=0 small=0.12 history=0.2 common={vdd-0.06}
.csparam half={vdd/2}

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vddp vddp_src 0 {vdd}
rvddp vddp_src vddp 1

* four decisions 3 ns apart: history low, test a, history high, test b
vpre pre_src 0 pulse(0 {vdd} 0.3n 100p 100p 1.2n 3n)
rpre pre_src pre_n 1k
vsae sae_src 0 pulse(0 {vdd} 1.3n 100p 100p 1.1n 3n)
rsae sae_src sae 1k
vwen wen_src 0 0
rwen wen_src wen 1k
vd d_src 0 0
rd d_src d 1k

vbl bl_src 0 pwl(0 {vdd}
+ 0.4n {vdd} 0.5n {common-history/2} 1.7n {common-history/2} 1.8n {vdd}
+ 3.4n {vdd} 3.5n {common+xa/2} 4.7n {common+xa/2} 4.8n {vdd}
+ 6.4n {vdd} 6.5n {common+history/2} 7.7n {common+history/2} 7.8n {vdd}
+ 9.4n {vdd} 9.5n {common+xb/2} 10.7n {common+xb/2} 10.8n {vdd})
rbl bl_src bl 1k
vblb blb_src 0 pwl(0 {vdd}
+ 0.4n {vdd} 0.5n {common+history/2} 1.7n {common+history/2} 1.8n {vdd}
+ 3.4n {vdd} 3.5n {common-xa/2} 4.7n {common-xa/2} 4.8n {vdd}
+ 6.4n {vdd} 6.5n {common-history/2} 7.7n {common-history/2} 7.8n {vdd}
+ 9.4n {vdd} 9.5n {common-xb/2} 10.7n {common-xb/2} 10.8n {vdd})
rblb blb_src blb 1k

xslice bl blb pre_n sae wen d q vddp vdd 0 ps_colslice
cq q 0 10f

.control
save v(sae) v(q)

* resolve time at the smallest split: Q rises in a and falls in b
alterparam xa = 0.12
alterparam xb = -0.12
reset
tran 20p 12.3n 0 20p
wrdata resolve.dat v(sae) v(q)
destroy all

* offset: binary search over +-64 mV from either history
set a_low = -0.064
set a_high = 0.064
set b_low = -0.064
set b_high = 0.064
set threshold = $&half
repeat 6
  let trial = ($a_low + $a_high) / 2
  set trial_a = $&trial
  let trial = ($b_low + $b_high) / 2
  set trial_b = $&trial
  alterparam xa = $trial_a
  alterparam xb = $trial_b
  reset
  tran 20p 12.3n 0 50p
  meas tran q_a find v(q) at=6.2n
  meas tran q_b find v(q) at=12.2n
  if q_a gt $threshold
    set a_high = $trial_a
  else
    set a_low = $trial_a
  end
  if q_b gt $threshold
    set b_high = $trial_b
  else
    set b_low = $trial_b
  end
  destroy all
end
let offset_mv = 250 * ($a_low + $a_high + $b_low + $b_high)
print offset_mv
.endc
.end
