read deck of the build check
.include ../build/xschem/cell_a.spice
.include part.inc
.end
