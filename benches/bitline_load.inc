* bitline load of a tier-3 column: 16 idle cells, the wiring of the drawn
* array's BL15 (9.3 fF in its Magic extraction), and the run to tier 3 that
* ps_core types (cw_bl15)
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
cwbl bl 0 9.3f
cwblb blb 0 9.3f
cwtier bl 0 11.28f
cwtierb blb 0 11.28f
