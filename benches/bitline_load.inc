* bitline load: 16 idle cells and 26 um of Metal2
xc0 bl blb 0 vdd 0 ps_bitcell
xc1 bl blb 0 vdd 0 ps_bitcell
xc2 bl blb 0 vdd 0 ps_bitcell
xc3 bl blb 0 vdd 0 ps_bitcell
xc4 bl blb 0 vdd 0 ps_bitcell
xc5 bl blb 0 vdd 0 ps_bitcell
xc6 bl blb 0 vdd 0 ps_bitcell
xc7 bl blb 0 vdd 0 ps_bitcell
xc8 bl blb 0 vdd 0 ps_bitcell
xc9 bl blb 0 vdd 0 ps_bitcell
xc10 bl blb 0 vdd 0 ps_bitcell
xc11 bl blb 0 vdd 0 ps_bitcell
xc12 bl blb 0 vdd 0 ps_bitcell
xc13 bl blb 0 vdd 0 ps_bitcell
xc14 bl blb 0 vdd 0 ps_bitcell
xc15 bl blb 0 vdd 0 ps_bitcell
cwbl bl 0 5f
cwblb blb 0 5f
