# Procedures that draw ps_bitcell and its tie strap for the tile and array
# scripts. The cell spans 0 to pitch_x by 0 to pitch_y. The bitline
# contacts on its lower edge, the VSS contacts on its sides and the VDD rail
# on its upper edge are shared with the mirrored neighbours.

# Four columns fill the width of the column slice. The height is set by the
# pull-up gate end caps of two mirrored rows.
set pitch_x 2.40
set pitch_y 2.57

proc um {value} { format %.3fum $value }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# a rectangle and its image mirrored about the cell's vertical centre line
proc both {layer x0 y0 x1 y1} {
    global pitch_x
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$pitch_x - $x0}] $y0 [expr {$pitch_x - $x1}] $y1
}

proc contact {layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# a port, labelled on paint of its own layer in the current cell
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
}

# device widths of the schematic
set pull_down 0.70
set pass_gate 0.32
set pull_up 0.30

# Rows of the cell from the bottom up: bitline contact on the boundary,
# wordline, pull-down band, well edge, pull-up band and its poly end caps.
# Each spacing is the least that "SG13G2 Open Source Layout Rules" allows
# (GatPoly end cap and space in section 5.8, NWell enclosure and space in
# section 5.1).
set nmos_bottom 0.68
set nmos_top [expr {$nmos_bottom + $pull_down}]
set well_edge 1.69
set pmos_bottom 2.00
set pmos_top [expr {$pmos_bottom + $pull_up}]

proc bitcell {} {
    global pitch_x pitch_y pass_gate nmos_bottom nmos_top well_edge pmos_bottom pmos_top
    load ps_bitcell
    snap internal
    set middle [expr {$pitch_x / 2.0}]

    # pull-down band, with the pass-gate strip below its drain
    both ndiff -0.15 $nmos_bottom 0.71 $nmos_top
    both ndiff [expr {0.71 - $pass_gate}] -0.15 0.71 $nmos_bottom
    for {set y [expr {$nmos_bottom + 0.15}]} {$y < $nmos_top - 0.14} {set y [expr {$y + 0.40}]} {
        contact ndc 0.00 $y
        contact ndc $pitch_x $y
        contact ndc 0.51 $y
        contact ndc [expr {$pitch_x - 0.51}] $y
    }
    contact ndc 0.55 0.00
    contact ndc [expr {$pitch_x - 0.55}] 0.00

    # pull-up band, in the well that the mirrored row shares
    both pdiff -0.15 $pmos_bottom 0.66 $pmos_top
    foreach x {0.00 0.51} {
        contact pdc $x [expr {$pmos_bottom + 0.15}]
        contact pdc [expr {$pitch_x - $x}] [expr {$pmos_bottom + 0.15}]
    }
    rect nwell -0.46 $well_edge [expr {$pitch_x + 0.46}] 2.61

    # wordline and inverter gates
    rect poly 0 0.19 $pitch_x 0.32
    both poly 0.19 0.50 0.32 2.48

    # Each gate crosses to the opposite drain through the gap between the
    # two halves, where no diffusion lies under its contact.
    rect poly 0.19 1.45 1.08 1.58
    rect poly 0.78 0.65 1.08 1.58
    contact pc 0.93 0.80
    rect poly 1.32 1.45 2.21 1.58
    rect poly 1.32 1.05 1.62 1.58
    contact pc 1.47 1.20

    # q and qb
    rect metal1 0.43 0.70 0.59 2.28
    rect metal1 0.43 1.12 1.60 1.28
    rect metal1 1.81 0.70 1.97 2.28
    rect metal1 0.80 0.72 1.97 0.88

    # VSS rises to a metal3 rail along the row. Only short metal2 pads sit
    # beside the bitlines, which keeps their capacitance down.
    foreach x [list 0.00 $pitch_x] {
        rect metal1 [expr {$x - 0.105}] 0.70 [expr {$x + 0.105}] 1.36
        via via1 $x 1.03
        rect metal2 [expr {$x - 0.10}] 0.88 [expr {$x + 0.10}] 1.90
        via via2 $x 1.75
    }
    rect metal3 -0.10 1.40 [expr {$pitch_x + 0.10}] 2.10

    # VDD rail
    both metal1 -0.08 2.02 0.08 2.46
    rect metal1 -0.08 2.46 [expr {$pitch_x + 0.08}] 2.68

    # bitlines
    foreach x [list 0.55 [expr {$pitch_x - 0.55}]] {
        rect metal1 [expr {$x - 0.12}] -0.19 [expr {$x + 0.12}] 0.19
        via via1 $x 0.00
        rect metal2 [expr {$x - 0.10}] -0.15 [expr {$x + 0.10}] $pitch_y
    }

    # The wordline strap is contacted in every cell. It keeps 0.9 um from
    # the strap of the mirrored row, whose side coupling at the minimum
    # space would have doubled its wiring capacitance.
    rect poly [expr {$middle - 0.15}] 0.105 [expr {$middle + 0.15}] 0.405
    contact pc $middle 0.255
    rect metal1 [expr {$middle - 0.11}] 0.105 [expr {$middle + 0.11}] 0.52
    via via1 $middle 0.255
    rect metal2 [expr {$middle - 0.10}] 0.105 [expr {$middle + 0.10}] 0.83
    via via2 $middle 0.55
    rect metal3 0 0.45 $pitch_x 0.65

    # ports and storage nodes
    foreach {name layer x0 y0 x1 y1} {
        BL metal2 0.45 0.30 0.65 0.50
        BLB metal2 1.75 0.30 1.95 0.50
        WL metal3 0.20 0.45 0.40 0.65
        VDD metal1 1.10 2.46 1.30 2.68
        VSS metal3 1.10 1.40 1.30 2.10
        Q metal1 0.43 1.50 0.59 1.66
        QB metal1 1.81 1.50 1.97 1.66
    } {
        box [um $x0] [um $y0] [um $x1] [um $y1]
        label $name center $layer
    }
}

# The n-well runs along the rows in bands that two mirrored rows share, so
# the ties sit in a strap at each end of a row, left of x = 0, one row pitch
# high. With a strap at both ends of a 16-column row, every N+ area lies
# within the 20 um of LU.b ("SG13G2 Open Source Layout Rules", section 7.2).
set strap_width 0.95

proc bitstrap {} {
    global pitch_y well_edge strap_width
    load ps_bitstrap
    snap internal
    set left [expr {-$strap_width}]

    # substrate tie
    rect psd -0.71 0 -0.41 1.35
    foreach y {0.23 0.63 1.03} { contact psc -0.56 $y }
    rect metal1 -0.71 0.15 -0.41 1.11
    rect metal1 -0.71 0.93 0 1.13

    # well tie
    rect nwell $left $well_edge 0 2.81
    rect nsd -0.71 1.93 -0.41 2.37
    contact nsc -0.56 2.15
    rect metal1 -0.71 2.07 -0.41 2.68
    rect metal1 $left 2.46 0 2.68

    # the rails of the rows join on metal2
    via via1 -0.76 2.57
    rect metal2 -0.86 0 -0.66 [expr {$pitch_y + 0.15}]
    rect metal2 -0.30 0 -0.10 $pitch_y
}
