drc off
source [file join [file dirname [info script]] ps_bitcell.tcl]
bitcell
bitstrap

load ps_bittile
snap internal
box 0 0 0 0
getcell ps_bitcell child 0 0 parent 0 0
box 0 0 0 0
getcell ps_bitstrap child 0 0 parent 0 0

# ports
pin BL metal2 0.45 -0.15 0.65 0.15
pin BLB metal2 1.75 -0.15 1.95 0.15
pin WL metal3 0 0.45 0.30 0.65
pin VDD metal1 -0.30 2.46 0 2.68
pin VSS metal2 -0.30 0 -0.10 0.30

# Only the GDS is written, as for the column slice.
select clear
gds write ps_bittile.gds
quit -noprompt
