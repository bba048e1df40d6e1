periphsense sense amplifier input-referred noise, estimated from .noise at the decision

.include netlist/ps_colslice.sp

* KLU breaks .noise
.option sparse

* inputs at the common mode of the smallest read split, as in the offset bench
.param common={vdd-0.06} split=0.12

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvddp vddp_src 0 {vdd}
rvddp vddp_src vddp 1
vpre pre_src 0 {vdd}
rpre pre_src pre_n 1k
vwen wen_src 0 0
rwen wen_src wen 1k
vd d_src 0 0
rd d_src d 1k

* noise copy: SAE held high, so the isolation is off and the tail on. The
* isolated inputs are held at the common mode by sources, as the input
* referral of .noise assumes. The drains of the input pair are held at their
* mean level over the integration of the timing copy, and the outputs at vdd,
* their level when SAE rises. The drain currents are read as voltages through
* unit transresistances.
vsae sae_src 0 {vdd}
rsae sae_src sae 1k
vbl bl_src 0 {common}
rbl bl_src bl 1k
vblb blb_src 0 {common}
rblb blb_src blb 1k
xslice bl blb pre_n sae wen d q vddp vdd 0 ps_colslice
cq q 0 10f
vinp xslice.xsense_inp 0 dc {common} ac 1
vinn xslice.xsense_inn 0 dc {common}
vdrainp xslice.xsense_xp 0 {vdd}
vdrainn xslice.xsense_xn 0 {vdd}
voutp xslice.xsense_outp 0 {vdd}
voutn xslice.xsense_outn 0 {vdd}
hcurrentp currentp 0 vdrainp 1
hcurrentn currentn 0 vdrainn 1

* timing copy: one decision at the smallest read split, SAE from 1 ns
vsae_t sae_t_src 0 pulse(0 {vdd} 0.95n 100p 100p 1.4n 5n)
rsae_t sae_t_src sae_t 1k
vbl_t bl_t_src 0 {common+split/2}
rbl_t bl_t_src bl_t 1k
vblb_t blb_t_src 0 {common-split/2}
rblb_t blb_t_src blb_t 1k
xdecide bl_t blb_t pre_n sae_t wen d q_t vddp vdd 0 ps_colslice
cq_t q_t 0 10f

.control
* integration time: SAE at vdd/2 to the output common mode at vdd/2, where
* the cross-coupled pair takes over
tran 2p 3n 0 2p
let vth = v(vdd)[0] / 2
let out_common = (v(xdecide.xsense_outp) + v(xdecide.xsense_outn)) / 2
let drain_common = (v(xdecide.xsense_xp) + v(xdecide.xsense_xn)) / 2
meas tran t_sae when v(sae_t)=vth rise=1
meas tran t_regen when out_common=vth fall=1
set from = $&t_sae
set to = $&t_regen
meas tran drain_mean avg drain_common from=$from to=$to
let t_int_ps = (t_regen - t_sae) * 1e12
let enbw = 1 / (2 * t_int_ps * 1e-12)
let enbw_ghz = enbw * 1e-9
let drain_mv = drain_mean * 1000
print t_int_ps enbw_ghz drain_mv
set enbw = $&enbw
set drain = $&drain_mean

alter vdrainp dc = $drain
alter vdrainn dc = $drain
op
let pair_source_mv = v(xslice.xsense_tail) * 1000
let pair_ua = abs(i(vdrainp)) * 1e6
print pair_source_mv pair_ua

noise v(currentp, currentn) vinp dec 50 1k 100g
setplot noise1
let f = real(frequency)
let density = real(inoise_spectrum)
let band = f le $enbw
let power = integ(density ^ 2)
let sa_noise_uv_rms = sqrt(vecmax(power * band)) * 1e6
let thermal = (f ge 1e9) * (f lt 1e9 * 10 ^ (1 / 50))
let density_nv_rthz = vecmax(density * thermal) * 1e9
let low = (f ge 1e6) * (f lt 1e6 * 10 ^ (1 / 50))
let density_1meg_nv_rthz = vecmax(density * low) * 1e9
print density_nv_rthz density_1meg_nv_rthz sa_noise_uv_rms
.endc

.end
