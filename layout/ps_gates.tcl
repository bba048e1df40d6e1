# Gate cells of the row decoder and the control block, drawn with the
# procedures of devices.tcl. Every cell is 2.57 um high, one row pitch of the
# array, and is meant to sit in rows mirrored in pairs about their edges.
# The n-well runs over the full height. A cell needs an n-well at least
# 0.31 um past its upper edge (a mirrored row gives it), and ps_wldrv and
# ps_wlclamp rely on a neighbour's substrate tie such as a nand's.

set gate_height 2.57

# one contact cut
proc cut {layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# ps_nand2 and ps_nand3, 4.10 x 2.57 um. Gates run across, the nmos stack
# at left and the parallel pmos at right share them.
#   A, B, C  metal1 pads at x 0.12 to 0.78, centred on y 1.975 (A of the
#            nand3), 1.465 (A of the nand2, B of the nand3) and 0.955
#   Y        metal1 column x 1.95 to 2.15, which also leaves on metal1 at the
#            right edge, y 0.62 to 0.78, where ps_wldrv's A abuts
#   VSS      metal1 over the substrate tie, x 0.85 to 1.75, y 0 to 0.30
#   VDDP     metal1 strap x 3.08 to 3.32, y 1.13 to 1.80 (nand2), 2.31 (nand3)
#   VDD      metal1 over the well tie, x 3.50 to 3.80, y 1.00 to 2.57
proc nand {cell inputs nmos_width} {
    global gate_height
    load $cell
    snap internal
    set count [llength $inputs]
    set pitch 0.51
    set first_row 0.70
    set last_row [expr {$first_row + $count * $pitch}]
    set bottom [expr {$first_row - 0.15}]
    set top [expr {$last_row + 0.15}]

    # wells and ties
    rect nwell 2.11 0 4.10 $gate_height
    # tie cuts keep 0.09 from the edges, clear of a mirrored neighbour's
    rect psd 0.85 0 1.75 0.32
    rect psc 0.92 0.09 1.68 0.25
    rect metal1 0.85 0 1.75 0.30
    rect nsd 3.50 1.00 3.80 $gate_height
    rect nsc 3.57 1.07 3.73 [expr {$gate_height - 0.09}]
    rect metal1 3.50 1.00 3.80 $gate_height

    # diffusions, the pmos alike in both gates
    set nmos_left [expr {1.80 - $nmos_width}]
    rect ndiff $nmos_left $bottom 1.80 $top
    rect pdiff 2.42 $bottom 3.02 $top

    # gates with their pads, the first input nearest the output
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first_row + ($i + 0.5) * $pitch}]
        rect poly 0.50 [expr {$y - 0.065}] 3.20 [expr {$y + 0.065}]
        polycontact 0.65 $y
        set name [lindex $inputs end-$i]
        pin $name metal1 0.12 [expr {$y - 0.08}] 0.78 [expr {$y + 0.08}]
    }

    # nmos ends: VSS at the bottom, Y at the top
    if {$nmos_width >= 0.64} {
        set columns [list [expr {$nmos_left + 0.15}] 1.65]
    } else {
        set columns [list [expr {$nmos_left + $nmos_width / 2.0}]]
    }
    foreach x $columns {
        cut ndc $x $first_row
        cut ndc $x $last_row
    }
    rect metal1 [expr {$nmos_left + 0.07}] 0.20 1.73 [expr {$first_row + 0.13}]
    rect metal1 [expr {$nmos_left + 0.07}] [expr {$last_row - 0.13}] 2.15 [expr {$last_row + 0.13}]

    # pmos rows alternate Y and VDDP
    for {set row 0} {$row <= $count} {incr row} {
        set y [expr {$first_row + $row * $pitch}]
        cut pdc 2.72 $y
        if {$row % 2} {
            rect metal1 2.59 [expr {$y - 0.08}] 3.32 [expr {$y + 0.08}]
        } else {
            rect metal1 1.95 [expr {$y - 0.08}] 2.85 [expr {$y + 0.08}]
        }
    }
    rect metal1 1.95 [expr {$first_row - 0.08}] 4.10 [expr {$first_row + 0.08}]
    set strap_top [expr {max(1.80, $first_row + (($count - 1) | 1) * $pitch + 0.08)}]
    rect metal1 3.08 1.13 3.32 $strap_top

    pin Y metal1 1.95 [expr {$first_row - 0.08}] 2.15 [expr {$last_row + 0.08}]
    pin VSS metal1 0.85 0 1.75 0.30
    pin VDDP metal1 3.08 1.13 3.32 $strap_top
    pin VDD metal1 3.50 1.00 3.80 $gate_height
}

# nmos 0.6/0.13 and 0.9/0.13 in series and pmos 0.6/0.13, as drawn in
# the schematics
proc nand2 {} { nand ps_nand2 {A B} 0.6 }
proc nand3 {} { nand ps_nand3 {A B C} 0.9 }

# ps_wldrv, 4.40 x 2.57 um. Gates run up from a strap along the bottom. The
# pull-up fingers sit left in the well, the pull-down right of it.
#   A     metal1 pad x 0 to 0.43, y 0.56 to 0.84, abutting a nand's Y
#   Y     metal1 bar y 0.22 to 0.38, x 1.10 to the right edge
#   VDDP  metal1 bar x 0.59 to 2.79, y 1.92 to 2.08
#   VDD   metal1 over the well tie, x 0.24 to 2.93, y 2.30 to the top edge
#   VSS   metal1 column x 4.06 to 4.22, y 1.21 to the top edge
proc wldrv {} {
    global gate_height
    load ps_wldrv
    snap internal

    # pull-up 4 x 1.0/0.13 and pull-down 1.0/0.13, as in the schematic
    set fingers 4
    set width 1.0
    set bottom 0.85
    set top [expr {$bottom + $width}]

    # The well tie keeps 0.40 um above the pull-up: the kit's pSD grows
    # 0.30 um around a pmos gate (pSD.i) and must stay off the tie.
    rect nwell 0 0 3.17 $gate_height
    rect nsd 0.24 2.25 2.93 $gate_height
    rect nsc 0.31 2.32 2.86 2.48
    rect metal1 0.24 2.30 2.93 $gate_height

    # input pad and the gate strap
    polycontact 0.30 0.70
    rect poly 0.15 0.52 3.95 0.67
    pin A metal1 0 0.56 0.43 0.84

    # pull-up: VDDP columns contacted high, Y columns low
    rect pdiff 0.52 $bottom [expr {0.82 + 0.51 * $fingers}] $top
    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {0.86 + 0.51 * $j}]
        rect poly $x 0.52 [expr {$x + 0.13}] [expr {$top + 0.18}]
    }
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {0.67 + 0.51 * $j}]
        if {$j % 2} {
            cut pdc $x 1.00
            cut pdc $x 1.34
            rect metal1 [expr {$x - 0.08}] 0.22 [expr {$x + 0.08}] 1.47
        } else {
            cut pdc $x 1.34
            cut pdc $x 1.68
            rect metal1 [expr {$x - 0.08}] 1.21 [expr {$x + 0.08}] 2.08
        }
    }
    rect metal1 0.59 1.92 2.79 2.08
    rect metal1 1.10 0.22 4.40 0.38

    # pull-down
    rect ndiff 3.48 $bottom 4.29 $top
    rect poly 3.82 0.52 3.95 [expr {$top + 0.18}]
    cut ndc 3.63 1.00
    cut ndc 3.63 1.34
    rect metal1 3.55 0.22 3.71 1.47
    cut ndc 4.14 1.34
    cut ndc 4.14 1.68
    rect metal1 4.06 1.21 4.22 $gate_height

    pin Y metal1 1.20 0.22 4.40 0.38
    pin VDDP metal1 0.59 1.92 2.79 2.08
    pin VDD metal1 0.24 2.30 2.93 $gate_height
    pin VSS metal1 4.06 2.00 4.22 $gate_height
}

# ps_wlclamp, 1.30 x 2.57 um, nmos 0.6/0.13 as in the schematic
#   WL     metal1 bar y 0.22 to 0.38 across the cell
#   CLAMP  metal1 pad x 0.72 to 1.16, y 2.17 to 2.43
#   VSS    metal1 column x 0.27 to 0.43, y 1.13 to the top edge
proc wlclamp {} {
    global gate_height
    load ps_wlclamp
    snap internal

    rect ndiff 0.20 0.96 1.01 1.56
    rect poly 0.54 0.78 0.67 2.45
    rect poly 0.54 2.15 1.10 2.45
    polycontact 0.95 2.30
    cut ndc 0.35 1.26
    rect metal1 0.27 1.13 0.43 $gate_height
    cut ndc 0.86 1.26
    rect metal1 0.78 0.22 0.94 1.39
    rect metal1 0 0.22 1.30 0.38

    pin WL metal1 0 0.22 1.30 0.38
    pin CLAMP metal1 0.72 2.17 1.16 2.43
    pin VSS metal1 0.27 2.00 0.43 $gate_height
}
