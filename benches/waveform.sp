periphsense read waveform: one column read through the phases, for the datasheet

.include ../netlist/ps_colslice.sp

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvddp vddp_src 0 {vdd}
rvddp vddp_src vddp 1
vref vref 0 {vdd}
rref vref 0 1meg

* one access at the rise at 10 ns, its decision at the fall at 15 ns
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_src clk 1k
vclamp clamp_src 0 0
rclamp clamp_src clamp 1k
vpd pd_src 0 0
rpd pd_src pd 1k
vwe we_src 0 0
rwe we_src we 1k
vd d_src 0 0
rd d_src d 1k
vhold hold_src 0 0
rhold hold_src hold 1k

* phases and the write enable, as in ps_core
vhdr hdr_src 0 0
rhdr hdr_src hdr_off 1k
xlatch_pd pd le le_n pd_q access vdd vdd 0 ps_inlatch
xphase clk clamp access hdr_off wlen pre_n sae le le_n vddp vdd 0 ps_phase
xlatch_we we le le_n we_q we_qb vdd vdd 0 ps_inlatch
xlatch_d d le le_n d_q d_qb vdd vdd 0 ps_inlatch
xwen_nand we_q wlen wen_n vddp vdd 0 ps_nand2
xwen_drv wen_n wen vddp vdd 0 ps_wldrv

* the selected row: its NAND3 with both predecode lines up, driver and clamp
xsel wlen vddp vddp wlb vddp vdd 0 ps_nand3
xdrv wlb wl vddp vdd 0 ps_wldrv
xclamp wl clamp 0 ps_wlclamp

* the read cell holds 0 on the BL side; the other 15 cells of the row sit on
* precharged bitlines of other columns
xcell bl blb wl vdd 0 ps_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
vrowbl rowbl_src 0 {vdd}
rrowbl rowbl_src rowbl 1
xrow1 rowbl rowbl wl vdd 0 ps_bitcell
xrow2 rowbl rowbl wl vdd 0 ps_bitcell
xrow3 rowbl rowbl wl vdd 0 ps_bitcell
xrow4 rowbl rowbl wl vdd 0 ps_bitcell
xrow5 rowbl rowbl wl vdd 0 ps_bitcell
xrow6 rowbl rowbl wl vdd 0 ps_bitcell
xrow7 rowbl rowbl wl vdd 0 ps_bitcell
xrow8 rowbl rowbl wl vdd 0 ps_bitcell
xrow9 rowbl rowbl wl vdd 0 ps_bitcell
xrow10 rowbl rowbl wl vdd 0 ps_bitcell
xrow11 rowbl rowbl wl vdd 0 ps_bitcell
xrow12 rowbl rowbl wl vdd 0 ps_bitcell
xrow13 rowbl rowbl wl vdd 0 ps_bitcell
xrow14 rowbl rowbl wl vdd 0 ps_bitcell
xrow15 rowbl rowbl wl vdd 0 ps_bitcell

* the column: 15 idle cells and the wire on its bitlines
xslice bl blb pre_n sae wen d_q sa_q vddp vdd 0 ps_colslice
xidle1 bl blb 0 vdd 0 ps_bitcell
xidle2 bl blb 0 vdd 0 ps_bitcell
xidle3 bl blb 0 vdd 0 ps_bitcell
xidle4 bl blb 0 vdd 0 ps_bitcell
xidle5 bl blb 0 vdd 0 ps_bitcell
xidle6 bl blb 0 vdd 0 ps_bitcell
xidle7 bl blb 0 vdd 0 ps_bitcell
xidle8 bl blb 0 vdd 0 ps_bitcell
xidle9 bl blb 0 vdd 0 ps_bitcell
xidle10 bl blb 0 vdd 0 ps_bitcell
xidle11 bl blb 0 vdd 0 ps_bitcell
xidle12 bl blb 0 vdd 0 ps_bitcell
xidle13 bl blb 0 vdd 0 ps_bitcell
xidle14 bl blb 0 vdd 0 ps_bitcell
xidle15 bl blb 0 vdd 0 ps_bitcell
cwbl bl 0 5f
cwblb blb 0 5f

* output hold open, Q pin loaded as in the macro bench
xhold sa_q hold q vdd 0 ps_qhold
cq q 0 10f

* the output starts at 1, so that the read of 0 shows on Q
.ic v(xslice.xsense_qib)=0

.control
save v(vref) v(clk) v(wl) v(bl) v(blb) v(sae) v(xslice.xsense_inp) v(xslice.xsense_inn) v(q)
tran 10p 20n 0 10p

let vth = v(vref)[0] / 2
meas tran t_sae when v(sae)=vth rise=1
meas tran t_q when v(q)=vth fall=1 from=15n
meas tran inp_low min v(xslice.xsense_inp) from=15n to=17.5n
meas tran inn_low min v(xslice.xsense_inn) from=15n to=17.5n
meas tran inp_peak max v(xslice.xsense_inp) from=15n to=20n
meas tran inn_peak max v(xslice.xsense_inn) from=15n to=20n
meas tran bl_at_sae find v(bl) when v(sae)=vth rise=1
meas tran blb_at_sae find v(blb) when v(sae)=vth rise=1

let q_read = v(q)[length(q) - 1] gt vth
let sae_to_q_ns = (t_q - t_sae) * 1e9
let split_mv = (blb_at_sae - bl_at_sae) * 1000
print q_read split_mv sae_to_q_ns inp_low inn_low inp_peak inn_peak

set wr_singlescale
set wr_vecnames
wrdata waveform.dat v(clk) v(wl) v(bl) v(blb) v(sae) v(xslice.xsense_inp) v(xslice.xsense_inn) v(q)
.endc

.end
