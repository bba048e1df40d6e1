drc off
source [file join [file dirname [info script]] ps_bitcell.tcl]
bitcell
bitstrap

set rows 16
set columns 16
set width [expr {$columns * $pitch_x}]

load ps_array
snap internal

# Odd rows and columns are mirrored, so that neighbours share bitline
# contacts, rails and wells; a mirrored instance is placed by its origin.
proc place {name orientation x y} {
    box 0 0 0 0
    if {$orientation eq ""} {
        getcell $name child 0 0 parent [um $x] [um $y]
    } else {
        getcell $name $orientation child 0 0 parent [um $x] [um $y]
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set flipped [expr {$row % 2}]
    set y [expr {($row + $flipped) * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set turned [expr {$column % 2}]
        set x [expr {($column + $turned) * $pitch_x}]
        place ps_bitcell [lindex {"" v h 180} [expr {$flipped + 2 * $turned}]] $x $y
    }

    # ties at both ends of the row
    place ps_bitstrap [lindex {"" v} $flipped] 0 $y
    place ps_bitstrap [lindex {h 180} $flipped] $width $y
}

# bitline ports at the bottom edge, facing the column slices
for {set column 0} {$column < $columns} {incr column} {
    set left [expr {$column * $pitch_x}]
    set right [expr {$left + $pitch_x}]
    if {$column % 2} {
        lassign [list [expr {$right - 0.55}] [expr {$left + 0.55}]] bl blb
    } else {
        lassign [list [expr {$left + 0.55}] [expr {$right - 0.55}]] bl blb
    }
    pin BL$column metal2 [expr {$bl - 0.10}] -0.15 [expr {$bl + 0.10}] 0.15
    pin BLB$column metal2 [expr {$blb - 0.10}] -0.15 [expr {$blb + 0.10}] 0.15
}

# wordline ports at the left edge, facing the row decoder; the strap runs
# on over the tie column
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        set y0 [expr {($row + 1) * $pitch_y - 0.65}]
        set y1 [expr {($row + 1) * $pitch_y - 0.45}]
    } else {
        set y0 [expr {$row * $pitch_y + 0.45}]
        set y1 [expr {$row * $pitch_y + 0.65}]
    }
    rect metal3 -$strap_width $y0 0.30 $y1
    pin WL$row metal3 -$strap_width $y0 [expr {0.30 - $strap_width}] $y1
}

# supplies on the joining lines of the left tie column
pin VDD metal2 -0.86 0 -0.66 0.30
pin VSS metal2 -0.30 0 -0.10 0.30

# Only the GDS is written, as for the column slice.
select clear
gds write ps_array.gds
quit -noprompt
