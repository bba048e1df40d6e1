drc off
set here [file dirname [info script]]
source [file join $here devices.tcl]
source [file join $here ps_gates.tcl]

# Cells of the control block are drawn on a grid of columns 0.51 um apart,
# each a diffusion contact or a gate, so that every column can take a poly
# contact, a metal1 line or a metal2 line of its own. Rows are 3.85 um tall:
# VSS on the lower edge, VDDP above the pmos, and VDD with the well tie on
# the upper edge. Straps on metal3 run across a cell and are reached from
# metal4 trunks.

set column_pitch 0.51
set row_height 3.85
set nmos_edge 0.50
set pmos_edge 2.90

proc column {k} { expr {0.35 + $k * $::column_pitch} }

# A diffusion strip along the row, grown up (nmos, from the lower edge) or
# down (pmos, from the upper edge). Items are {c k} or {g k w l}; gates
# between two contacts are in series and share their diffusion.
proc strip {type edge items} {
    set direction [expr {$type eq "n" ? 1 : -1}]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set x [column [lindex $item 1]]
        if {[lindex $item 0] eq "c"} {
            set height 0.30
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                set other [lindex $items $j]
                if {[lindex $other 0] eq "g"} { set height [expr {max($height, [lindex $other 2])}] }
            }
            rect $diffusion [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + $direction * $height}]
            rect $contact [expr {$x - 0.08}] [expr {$edge + $direction * 0.07}] [expr {$x + 0.08}] [expr {$edge + $direction * ($height - 0.07)}]
            rect metal1 [expr {$x - 0.08}] [expr {$edge + $direction * 0.02}] [expr {$x + 0.08}] [expr {$edge + $direction * ($height - 0.02)}]
        } else {
            lassign $item kind k width length
            if {$i + 1 < $count} {
                set next [column [lindex $items $i+1 1]]
                rect $diffusion $x $edge $next [expr {$edge + $direction * $width}]
            }
            if {$i > 0} {
                set previous [column [lindex $items $i-1 1]]
                rect $diffusion $previous $edge $x [expr {$edge + $direction * $width}]
            }
        }
    }
    foreach item $items {
        if {[lindex $item 0] eq "g"} {
            lassign $item kind k width length
            set x [column $k]
            rect poly [expr {$x - $length / 2.0}] [expr {$edge - $direction * 0.18}] [expr {$x + $length / 2.0}] [expr {$edge + $direction * ($width + 0.18)}]
        }
    }
}

# poly from a strip to a contact in the channel
proc gatecontact {k y0 y} {
    set x [column $k]
    rect poly [expr {$x - 0.065}] [expr {min($y0, $y)}] [expr {$x + 0.065}] [expr {max($y0, $y)}]
    polycontact $x $y
}

# metal1 from a contact column to a rail
proc railstrap {k y0 y1} {
    set x [column $k]
    rect metal1 [expr {$x - 0.08}] [expr {min($y0, $y1)}] [expr {$x + 0.08}] [expr {max($y0, $y1)}]
}

# Rails and well of one row; VDDP runs just above the pmos. The ties under
# VSS and VDD are drawn by the block along whole rows, since flipped
# neighbours share them.
proc rails {width {height 3.85} {top 2.90} {well 1.99} {vddp_end ""}} {
    if {$vddp_end eq ""} { set vddp_end $width }
    rect metal1 0 -0.20 $width 0.20
    rect metal1 0 [expr {$top + 0.20}] $vddp_end [expr {$top + 0.50}]
    rect metal1 0 [expr {$height - 0.20}] $width [expr {$height + 0.20}]
    rect nwell -0.15 $well [expr {$width + 0.15}] [expr {$height + 0.45}]
}

# a strap across the cell on metal3
proc strap {y width} {
    rect metal3 0.11 [expr {$y - 0.10}] [expr {$width - 0.11}] [expr {$y + 0.10}]
}

proc via3 {x y {bottom h} {top h}} {
    pad metal3 $x $y $bottom 0.15 0.1
    pad metal4 $x $y $top 0.15 0.1
    pad via3 $x $y h 0.1 0.1
}

# a metal4 trunk tied to the straps at the given heights
proc trunk {x y0 y1 taps} {
    vwire metal4 $x $y0 $y1
    foreach y $taps { via3 $x $y }
}

# a contact column taken straight up to a metal3 strap
proc drop {k y} {
    set x [column $k]
    pad metal1 $x $y v 0.155 0.105
    pad via1 $x $y h 0.1 0.1
    pad metal2 $x $y v 0.25 0.15
    via2 $x $y v h
}

# a metal3 strap over columns
proc bus {y k0 k1} {
    hwire metal3 $y [expr {[column $k0] - 0.05}] [expr {[column $k1] + 0.05}]
}

# a poly contact taken to a metal3 strap through a metal2 jog
proc jog {k y strap} {
    set x [column $k]
    via1 $x $y h v
    pad metal1 $x $y h 0.20 0.12
    set low [expr {min($y, $strap)}]
    set high [expr {max($y, $strap)}]
    if {$high - $low < 0.55} {
        if {$strap < $y} { set high [expr {$low + 0.55}] } else { set low [expr {$high - 0.55}] }
    }
    vwire metal2 $x $low $high
    via2 $x $strap h h
}

# Input latch: a clocked inverter into X, the inverter to Q, and a clocked
# feedback inverter from Q. Straps, bottom to top: LE, QB, D, Q, LE_N; the
# top track is free for wires that cross the cell. LE and LE_N are kept on
# the outer straps, far apart, because the two complementary lines side by
# side load each other twice over as they switch and let the latch close
# late.
set latch_width 5.80
set latch_straps {LE 0.21 QB 1.11 D 1.56 Q 2.01 LE_N 2.91}
set latch_free 3.36

proc inlatch {} {
    global latch_width nmos_edge pmos_edge
    load ps_inlatch
    snap internal
    rails $latch_width

    # sizes of the ps_inlatch schematic; the clock gates sit at columns 4 and 6
    strip n $nmos_edge {{c 0} {g 1 0.3 0.13} {c 2} {g 3 0.3 0.13} {g 4 0.3 0.13} {c 5} {g 6 0.15 0.13} {g 7 0.15 0.13} {c 8} {g 9 0.3 0.13} {c 10}}
    strip p $pmos_edge {{c 0} {g 1 0.6 0.13} {c 2} {g 3 0.45 0.13} {g 4 0.45 0.13} {c 5} {g 6 0.15 0.13} {g 7 0.15 0.13} {c 8} {g 9 0.6 0.13} {c 10}}
    foreach k {2 8} {
        railstrap $k 0 0.60
        railstrap $k 2.50 3.20
    }

    # gates shared by both strips
    foreach k {1 3 7 9} { vwire poly [column $k] $nmos_edge $pmos_edge 0.13 }
    polycontact [column 1] 2.01
    polycontact [column 3] 1.56
    polycontact [column 7] 1.80
    polycontact [column 9] 1.45

    # QB, X and Q across the channel
    foreach k {0 5 10} { railstrap $k 0.50 2.80 }
    hwire metal1 1.45 [column 5] [column 9] 0.16
    hwire metal1 1.80 [column 7] [column 10] 0.16
    pad metal1 [column 10] 1.96 h 0.155 0.16

    # clock gates, split between the strips
    gatecontact 4 0.80 1.05
    gatecontact 6 0.80 1.05
    gatecontact 4 2.45 2.05
    gatecontact 6 2.75 2.05
    jog 4 1.05 0.21
    jog 4 2.05 2.91

    # the feedback gates cross over: LE_N up beside column 7, LE down
    # beside column 5
    set right [column 7]
    set left [expr {[column 5] + 0.05}]
    foreach {y strap x} [list 1.05 2.91 $right 2.05 0.21 $left] {
        via1 [column 6] $y h v
        pad metal1 [column 6] $y h 0.20 0.12
        hwire metal2 $y [column 6] $x
        vwire metal2 $x $y $strap
        via2 $x $strap h h
    }

    # straps and their stacks
    foreach {name y} $::latch_straps { strap $y $latch_width }
    stack [column 3] 1.56 h h
    pad metal1 [column 3] 1.56 h 0.20 0.12
    stack [column 0] 1.11 h h
    stack [column 1] 2.01 h h
    pad metal1 [column 1] 2.01 h 0.20 0.12
    stack [column 10] 2.01 h h
    select clear
}

# Phase generator in three rows on the same grid. The front and output rows
# are 6.95 um tall for the wide drivers, with their gate contacts at 3.25 um;
# the delay row has the height of a latch.

set phase_height 6.95
set wake_top 21.60

# the HDR_OFF trunk, track 7 over the right latch column
set hdr_off_x 15.52
set phase_pmos 6.00
set phase_well 3.69

# strap heights in the two tall rows
set clk_n_track 2.05
set clk_track 2.50
set clamp_n_track 2.05
set clamp_track 2.50

# poly contacts at one height
proc pads {y args} {
    foreach k $args { polycontact [column $k] $y }
}

# gates that run on from the nmos strip to the pmos strip
proc shared {args} {
    global nmos_edge
    set top [expr {[info exists ::row_top] ? $::row_top : 2.90}]
    foreach k $args { vwire poly [column $k] $nmos_edge $top 0.13 }
}

# clock and clamp inverters, wordline enable and its inverter on VDDP; latch
# enable and its inverter on VDD, right of a break in the VDDP rail
proc phase_front {} {
    global phase_height phase_pmos phase_well nmos_edge clamp_track clamp_n_track
    load ps_phase_front
    snap internal
    set ::row_top $phase_pmos
    rails 17.40 $phase_height $phase_pmos $phase_well [expr {[column 16] + 0.30}]

    # Sizes of the ps_phase schematic. The WLEN pull-down (2.5) and pull-up
    # (2.0) are split into two fingers each to fit the row, and so is the
    # LE_N pull-up (4.0).
    strip n $nmos_edge {{c 0} {g 1 1.0 0.13} {c 2} {g 3 0.15 0.13} {c 4}}
    strip p $phase_pmos {{c 0} {g 1 2.0 0.13} {c 2} {g 3 0.3 0.13} {c 4}}
    strip n $nmos_edge {{c 6} {g 7 2.0 0.13} {g 9 2.0 0.13} {g 11 2.0 0.13} {c 12} {g 13 1.25 0.13} {c 14} {g 15 1.25 0.13} {c 16}}
    strip p $phase_pmos {{c 6} {g 7 1.5 0.13} {c 8} {g 9 1.5 0.13} {c 10} {g 11 1.5 0.13} {c 12} {g 13 1.0 0.13} {c 14} {g 15 1.0 0.13} {c 16}}
    strip n $nmos_edge {{c 18} {g 19 1.5 0.13} {c 20} {g 21 2.5 0.13} {g 23 2.5 0.13} {c 24}}
    strip p $phase_pmos {{c 18} {g 19 1.5 0.13} {c 20} {g 21 0.3 0.13} {c 22} {g 23 1.5 0.13} {c 24}}
    strip n $nmos_edge {{c 26} {g 27 1.0 0.13} {c 28}}
    strip n $nmos_edge {{c 30} {g 31 0.15 0.13} {c 32}}
    strip p $phase_pmos {{c 26} {g 27 2.0 0.13} {c 28} {g 29 2.0 0.13} {c 30} {g 31 0.3 0.13} {c 32}}

    # rails: VDDP up to column 16, VDD to its right
    foreach k {2 12 16 18 24 28 30} { railstrap $k 0 1.00 }
    foreach k {2 8 12 16} { railstrap $k 5.50 6.30 }
    foreach k {18 26 30} { railstrap $k 5.50 [expr {$phase_height + 0.20}] }
    foreach k {0 4 6 14 32} { railstrap $k 0.55 5.95 }

    shared 1 3 7 9 11 13 15 19 21 23 27 31
    pads 3.25 1 3 7 9 11 13 15 19 21 23 27 31

    # second finger of the LE_N pull-up
    hwire poly 3.45 [column 27] [column 29] 0.13
    vwire poly [column 29] 3.45 3.90 0.13

    # CLK_N in, gated by RDY in the wake row; the wordline gate takes its
    # inverse CLKP, and the latch enable takes CLK itself
    jog 1 3.25 0.70
    jog 7 3.25 2.95
    drop 0 2.95
    bus 2.95 0 7
    jog 23 3.25 2.95
    bus 2.95 23 23
    jog 3 3.25 $clamp_track
    bus $clamp_track 3 9

    # the wordline enable gate takes CLAMP_N on both of its clamp transistors
    drop 4 $clamp_n_track
    jog 9 3.25 $clamp_n_track
    bus $clamp_n_track 4 9
    jog 11 3.25 3.85
    bus 3.85 11 11

    # WLEN_N and WLEN
    drop 6 4.75
    drop 10 4.75
    jog 13 3.25 4.75
    jog 15 3.25 4.75
    bus 4.75 6 15
    drop 14 4.30
    jog 19 3.25 4.30
    bus 4.30 14 19

    # LE: the pull-downs meet at column 20, the pull-ups at column 22, and
    # the two halves of l1 join on metal2
    drop 20 1.15
    jog 22 4.75 1.15
    jog 27 3.25 1.15
    bus 1.15 20 27
    foreach k {20 24} { via1 [column $k] 5.50 h h }
    hwire metal2 5.50 [column 20] [column 24]

    # LE_N from the pull-down at column 26 and the pull-ups at column 28
    drop 26 1.60
    jog 28 5.00 1.60
    bus 1.60 26 28

    # HDR_ON for the latch-enable gate
    jog 31 3.25 3.85
    hwire metal3 3.85 $::hdr_off_x [column 31]
    drop 32 2.05
    jog 21 3.25 2.05
    bus 2.05 21 32
    select clear
}

# delay chain from CLK_N: d1 to d7; RDY holds d4 high through the wake-up
proc phase_delay {} {
    global nmos_edge
    load ps_phase_delay
    snap internal
    set ::row_top 2.90
    rails 17.40

    # long gates take two columns on each side
    strip n $nmos_edge {{c 0} {g 2 0.15 0.6} {c 4} {g 5 0.3 0.13} {c 6}}
    strip p 2.90 {{c 0} {g 2 0.15 0.6} {c 4} {g 5 0.3 0.13} {c 6}}
    strip n $nmos_edge {{c 8} {g 10 0.15 0.9} {c 12}}
    strip p 2.90 {{c 8} {g 10 0.15 0.9} {c 12}}
    strip n $nmos_edge {{c 13} {g 14 0.3 0.13} {g 16 0.3 0.13} {c 17}}
    strip p 2.90 {{c 13} {g 14 0.3 0.13} {c 15} {g 16 0.3 0.13} {c 17}}
    strip n $nmos_edge {{c 18} {g 20 0.15 1.4} {c 22} {g 23 0.15 0.13} {g 24 0.15 0.13} {c 26}}
    strip p 2.90 {{c 18} {g 20 0.15 0.13} {c 22} {g 24 0.15 1.4} {c 26} {g 27 0.15 0.13} {c 28} {g 30 0.3 0.13} {c 32}}
    strip n $nmos_edge {{c 28} {g 30 0.15 0.6} {c 32}}

    foreach k {4 8 22 28} {
        railstrap $k 0 0.60
        railstrap $k 2.50 3.20
    }
    railstrap 17 0 0.60
    railstrap 15 2.50 3.20
    foreach k {0 6 12 13 18 26 32} { railstrap $k 0.55 2.85 }
    shared 2 5 10 14 16 20 24 30

    # d4 from its second pull-up, over to the strap landing at column 13
    rect metal1 [expr {[column 17] - 0.15}] 2.45 [expr {[column 17] + 0.15}] 2.88
    via1 [column 17] 2.70 h h
    hwire metal2 2.70 [column 13] [column 17]

    # d1, d5 and d6 to the next gate, and d3 over d4 on metal2
    pads 1.05 5 24 30
    rect poly [expr {[column 30] - 0.15}] 0.80 [expr {[column 30] + 0.15}] 1.05
    hwire metal1 1.05 [column 0] [column 5] 0.16
    pads 1.30 14
    foreach k {12 14} { via1 [column $k] 1.30 h h }
    pad metal1 [column 14] 1.30 h 0.20 0.12
    hwire metal2 1.30 [column 12] [column 14]
    hwire metal1 1.05 [column 18] [column 24] 0.16
    hwire metal1 1.05 [column 26] [column 30] 0.16

    # CLK_N, d2, d4, d7 and RDY on straps
    pads 1.55 2 10 16 20
    jog 2 1.55 0.21
    bus 0.21 1 3
    drop 6 2.01
    jog 10 1.55 2.01
    bus 2.01 6 10
    drop 13 2.46
    jog 20 1.55 2.46
    bus 2.46 13 20
    drop 32 0.66
    bus 0.66 32 32
    jog 16 1.55 0.21

    # RDY into the d6 gate, which it holds high too, so that SAE stays low
    # and the amplifier inputs precharge with the bitlines
    gatecontact 23 [expr {$nmos_edge + 0.33}] 1.55
    rect poly [expr {[column 27] - 0.065}] 1.55 [expr {[column 27] + 0.065}] 2.60
    polycontact [column 27] 1.55
    jog 23 1.55 0.21
    jog 27 1.55 0.21
    bus 0.21 16 28
    select clear
}

# SAE and PRE_N gates and the SAE driver
proc phase_output {} {
    global phase_height phase_pmos phase_well nmos_edge clk_track clk_n_track
    load ps_phase_output
    snap internal
    set ::row_top $phase_pmos
    rails 17.40 $phase_height $phase_pmos $phase_well

    # The SAE driver (3.0 and 6.0) is split into two and three fingers. The
    # PRE_N stack (3.0) folds into two halves of 1.5 joined at p1, and its
    # pull-ups (3.0 each) into two fingers each.
    strip n $nmos_edge {{c 0} {g 1 1.8 0.13} {g 3 1.8 0.13} {c 4} {g 5 1.5 0.13} {c 6} {g 7 1.5 0.13} {c 8}}
    strip p $phase_pmos {{c 0} {g 1 1.8 0.13} {c 2} {g 3 1.8 0.13} {c 4} {g 5 2.0 0.13} {c 6} {g 7 2.0 0.13} {c 8} {g 9 2.0 0.13} {c 10}}
    strip n $nmos_edge {{c 12} {g 13 1.5 0.13} {c 14} {g 15 1.5 0.13} {c 16} {g 17 1.5 0.13} {c 18} {g 19 1.5 0.13} {c 20}}
    strip p $phase_pmos {{c 12} {g 13 1.5 0.13} {c 14} {g 15 1.5 0.13} {c 16} {g 17 1.5 0.13} {c 18} {g 19 1.5 0.13} {c 20}}

    foreach k {4 8 16} { railstrap $k 0 1.00 }
    foreach k {0 4 8 14 18} { railstrap $k 5.50 6.30 }
    foreach k {6 12 20} { railstrap $k 0.55 5.95 }
    shared 1 3 5 7 13 15 17 19
    vwire poly [column 9] 3.70 4.20 0.13
    hwire poly 3.70 [column 5] [column 9] 0.13

    # SAE_N to the driver gates
    railstrap 0 0.55 2.83
    railstrap 2 2.67 5.90
    hwire metal1 2.75 [column 0] [column 5] 0.16
    pads 2.75 5

    # SAE, and p1 between the two folds of the PRE_N stack
    railstrap 10 3.47 5.90
    hwire metal1 3.55 [column 6] [column 10] 0.16
    railstrap 14 0.55 2.83
    railstrap 18 0.55 2.83
    hwire metal1 2.75 [column 14] [column 18] 0.16

    pads 3.25 1 3 13 15 17 19
    jog 1 3.25 1.15
    bus 1.15 1 1
    jog 3 3.25 0.70
    bus 0.70 3 3
    jog 15 3.25 1.60
    jog 17 3.25 1.60
    bus 1.60 15 17

    # the precharge gate takes CLK_N on both of its clock transistors
    jog 13 3.25 $clk_n_track
    jog 19 3.25 $clk_n_track
    bus $clk_n_track 13 19
    bus $clk_track 12 20

    drop 6 4.30
    bus 4.30 6 6
    foreach k {12 16 20} { drop $k 5.20 }
    bus 5.20 12 20
    select clear
}

# Wake-up gating on VDD, in a row of latch height: WAIT stays high while
# VDDP is below about half of VDD after the header closes, RDY follows it
# down, and CLK_N, the clock of the phase generator, is held high until RDY
# rises. VDDP reaches the row only as a gate, on a stub of its rail.
proc phase_wake {} {
    global nmos_edge
    load ps_phase_wake
    snap internal
    set ::row_top 2.90
    rails 17.40 3.85 2.90 1.79 [expr {[column 3] + 0.15}]

    strip n $nmos_edge {{c 0} {g 2 0.15 1.4} {c 4} {g 5 0.15 0.13} {c 6}}
    strip p 2.90 {{c 0} {g 2 0.6 0.13} {g 5 0.6 0.13} {c 6}}
    strip n $nmos_edge {{c 8} {g 9 0.3 0.13} {c 10} {g 11 0.3 0.13} {c 12}}
    strip p 2.90 {{c 8} {g 9 0.3 0.13} {g 11 0.3 0.13} {c 12}}
    strip n $nmos_edge {{c 14} {g 15 0.8 0.13} {c 16} {g 17 0.8 0.13} {c 18} {g 19 0.8 0.13} {c 20} {g 21 0.8 0.13} {c 22}}
    strip p 2.90 {{c 14} {g 15 0.3 0.13} {c 16} {g 17 0.8 0.13} {c 18} {g 19 0.8 0.13} {c 20} {g 21 0.3 0.13} {c 22}}

    foreach k {4 10 18} { railstrap $k 0 0.60 }
    foreach k {6 12 14 18 22} { railstrap $k 2.50 4.05 }
    foreach k {0 8} { railstrap $k 0.55 2.85 }
    foreach k {6 12} { railstrap $k 0.55 [expr {$k == 6 ? 1.11 : 1.56}] }
    foreach k {14 22} { railstrap $k 0.55 2.01 }
    foreach k {16 20} { railstrap $k 2.01 2.85 }
    shared 2 5 9 11 15 17 19 21

    # the middle node of the two nand fingers
    foreach k {16 20} { via1 [column $k] 0.90 h h }
    hwire metal2 0.90 [column 16] [column 20]

    # VDDP into the trip gate from the stub of its rail
    vwire poly [column 2] 2.90 3.25 0.13
    polycontact [column 2] 3.25

    # HDR_OFF, WAIT, RDY, CLK_N and CLK on straps
    pads 1.60 5 9 11 15 17 19 21
    jog 5 1.60 0.21
    jog 11 1.60 0.21
    hwire metal3 0.21 [expr {[column 5] - 0.05}] $::hdr_off_x
    jog 17 1.60 2.46
    jog 19 1.60 2.46
    bus 2.46 17 33
    drop 0 1.11
    drop 6 1.11
    jog 9 1.60 1.11
    bus 1.11 0 9
    drop 8 1.56
    drop 12 1.56
    jog 15 1.60 1.56
    jog 21 1.60 1.56
    bus 1.56 8 28
    foreach k {14 16 20 22} { drop $k 2.01 }
    bus 2.01 11 22
    select clear
}

# The rows are stacked with the delay row turned over, so that it shares
# VDD with the front row and VSS with the output row, and the wake row
# turned over on top, sharing VDD with the output row.
proc phase {} {
    phase_front
    phase_delay
    phase_output
    phase_wake
    load ps_phase
    snap internal
    box 0 0 0 0
    getcell ps_phase_front child 0 0 parent 0 0
    box 0 0 0 0
    getcell ps_phase_delay v child 0 0 parent 0 [um 10.80]
    box 0 0 0 0
    getcell ps_phase_output child 0 0 parent 0 [um 10.80]
    box 0 0 0 0
    getcell ps_phase_wake v child 0 0 parent 0 [um $::wake_top]

    # CLK_N, CLKP and the delay taps between the rows
    set delay 10.80
    set output 10.80
    bus 0.70 1 11
    bus [expr {$output + $::clk_n_track}] 2 13
    trunk [column 2] 0.70 [expr {$output + $::clk_n_track}] [list 0.70 [expr {$delay - 0.21}] [expr {$output + $::clk_n_track}]]
    bus [expr {$output + $::clk_track}] 4 12
    trunk [column 4] 2.95 [expr {$output + $::clk_track}] [list 2.95 [expr {$output + $::clk_track}]]
    bus [expr {$output + 1.15}] 1 6
    trunk [column 6] [expr {$delay - 2.01}] [expr {$output + 1.15}] [list [expr {$delay - 2.01}] [expr {$output + 1.15}]]
    bus [expr {$output + 1.60}] 14 15
    trunk [column 14] [expr {$delay - 2.46}] [expr {$output + 1.60}] [list [expr {$delay - 2.46}] [expr {$output + 1.60}]]
    bus [expr {$delay - 0.66}] 8 32
    bus [expr {$output + 0.70}] 3 8
    trunk [column 8] [expr {$delay - 0.66}] [expr {$output + 0.70}] [list [expr {$delay - 0.66}] [expr {$output + 0.70}]]

    # RDY down to the delay row, CLK_N down to the front row
    bus [expr {$delay - 0.21}] 16 28
    trunk [column 28] [expr {$delay - 0.21}] [expr {$::wake_top - 1.56}] [list [expr {$delay - 0.21}] [expr {$::wake_top - 1.56}]]
    trunk [column 11] 0.70 [expr {$::wake_top - 2.01}] [list 0.70 [expr {$::wake_top - 2.01}]]
    select clear
}

nand2
nand3
wldrv
inlatch
phase

load ps_ctrl
snap internal

# Eight rows of three latches at the bottom, odd rows turned over; the
# phase generator above them, then a column of gate cells with its signal
# bus on the left. Supplies come up three metal2 straps left of the rows.
set width 17.40
set right_edge 17.50
set wire_end [expr {$right_edge - 0.10}]
set latch_rows 8
set phase_base [expr {$latch_rows * $row_height}]
set gate_base 55.40
set vss_strap -0.30
set vddp_strap -0.80
set vdd_strap -1.30
set pin_low -0.80
set pin_high -0.30
set pin_end [expr {$pin_low + 0.10}]

proc place {name flipped x y height} {
    box 0 0 0 0
    if {$flipped} {
        getcell $name v child 0 0 parent [um $x] [um [expr {$y + $height}]]
    } else {
        getcell $name child 0 0 parent [um $x] [um $y]
    }
}

# a place in latch row r, given in the row's own y
proc latch_y {r y} {
    global row_height
    if {$r % 2} { return [expr {($r + 1) * $row_height - $y}] }
    return [expr {$r * $row_height + $y}]
}

# trunk tracks over latch column c
proc track {c t} { expr {5.80 * $c + 0.35 + 0.51 * $t} }

proc strap_y {name r} {
    set heights {}
    foreach {strap y} $::latch_straps {
        if {$strap eq $name} { lappend heights [latch_y $r $y] }
    }
    return $heights
}

# latch names by row, left to right
set latches {
    0 {D0 D1 D2} 1 {D3 D4 D5} 2 {D6 D7 D8} 3 {D9 D10 D11}
    4 {D12 D13 D14} 5 {D15} 6 {WE A0 A1} 7 {A2 A3 PD}
}
foreach {r names} $latches {
    set c 0
    foreach name $names {
        place ps_inlatch [expr {$r % 2}] [expr {5.80 * $c}] [expr {$r * $row_height}] $row_height
        incr c
    }
}
place ps_phase 0 0 $phase_base 0

# supply rails of the rows, their ties and the straps
set vss_rails {}
set vddp_rails {}
set vdd_rails {}
set latch_rails {}
for {set r 0} {$r < $latch_rows} {incr r} {
    lappend vss_rails [latch_y $r 0]
    lappend latch_rails [latch_y $r 3.25]
    lappend vdd_rails [latch_y $r $row_height]
}
lappend vss_rails $phase_base [expr {$phase_base + 10.80}] [expr {$phase_base + $wake_top}]
lappend vddp_rails [expr {$phase_base + 6.35}] [expr {$phase_base + 7.55}] [expr {$phase_base + 17.15}] [expr {$phase_base + $wake_top - 3.25}]
lappend vdd_rails [expr {$phase_base + 6.95}] [expr {$phase_base + 17.75}]
foreach y [lsort -unique -real $vss_rails] {
    ptap 0.20 [expr {$width - 0.20}] $y
    rect metal1 [expr {$vss_strap - 0.15}] [expr {$y - 0.20}] 0 [expr {$y + 0.20}]
    via1 $vss_strap $y h v
}
foreach y $vddp_rails {
    rect metal1 [expr {$vddp_strap - 0.15}] [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
    via1 $vddp_strap $y h v
}
# the latches keep their middle rail, now on VDD
foreach y $latch_rails {
    rect metal1 [expr {$vdd_strap - 0.15}] [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
    via1 $vdd_strap $y h v
}
foreach y [lsort -unique -real $vdd_rails] {
    ntap 0.30 [expr {$width - 0.30}] $y
    rect metal1 [expr {$vdd_strap - 0.15}] [expr {$y - 0.20}] 0 [expr {$y + 0.20}]
    via1 $vdd_strap $y h v
}

# LE and LE_N run along the rows on the latch straps, joined across the
# cells. LE comes down from the phase generator at the left edge and LE_N
# at the right latch column, so that the two trunks are far apart.
set le_x [track 0 0]
set le_n_x [track 2 1]
set front_le [expr {$phase_base + 1.15}]
set front_le_n [expr {$phase_base + 1.60}]
hwire metal3 $front_le $le_x [column 27]
hwire metal3 $front_le_n [expr {$le_n_x - 0.66}] [column 26]
set le_taps [list $front_le]
set le_n_taps [list $front_le_n]
foreach {r names} $latches {
    lappend le_taps {*}[strap_y LE $r]
    lappend le_n_taps {*}[strap_y LE_N $r]
    for {set c 1} {$c < [llength $names]} {incr c} {
        set x [expr {5.80 * $c}]
        foreach y [concat [strap_y LE $r] [strap_y LE_N $r]] {
            rect metal3 [expr {$x - 0.20}] [expr {$y - 0.10}] [expr {$x + 0.20}] [expr {$y + 0.10}]
        }
    }
}
trunk $le_x [latch_y 0 0.21] $front_le $le_taps
trunk $le_n_x [latch_y 0 2.91] $front_le_n $le_n_taps

# row 5 holds one latch; its LE_N strap runs on to the trunk
set row5_le_n [strap_y LE_N 5]
hwire metal3 $row5_le_n 5.60 $le_n_x

# inputs from the lower edge, each on the track of its row
foreach {r names} $latches {
    set c 0
    foreach name $names {
        set x [track $c [expr {2 + $r}]]
        set d [strap_y D $r]
        trunk $x $pin_end $d [list $d]
        via3 $x [expr {($pin_low + $pin_high) / 2.0}]
        pin $name metal3 [expr {$x - 0.15}] $pin_low [expr {$x + 0.15}] $pin_high
        incr c
    }
}

# data outputs to the right edge: the right latch on its Q strap, the
# middle one on the free metal3 track and the left one on metal2 under it
foreach {r names} $latches {
    if {$r > 5} continue
    set q [strap_y Q $r]
    set free [latch_y $r $latch_free]
    set c 0
    foreach name $names {
        switch $c {
            0 {
                set x [column 8]
                via2 $x $q v h
                vwire metal2 $x $q $free
                hwire metal2 $free $x $wire_end
                pin ${name}_Q metal2 [expr {$right_edge - 0.30}] [expr {$free - 0.10}] $right_edge [expr {$free + 0.10}]
            }
            1 {
                set x [track 1 2]
                via3 $x $q
                vwire metal4 $x $q $free
                via3 $x $free
                hwire metal3 $free $x $wire_end
                pin ${name}_Q metal3 [expr {$right_edge - 0.30}] [expr {$free - 0.10}] $right_edge [expr {$free + 0.10}]
            }
            2 {
                rect metal3 [expr {$width - 0.20}] [expr {$q - 0.10}] $right_edge [expr {$q + 0.10}]
                pin ${name}_Q metal3 [expr {$right_edge - 0.30}] [expr {$q - 0.10}] $right_edge [expr {$q + 0.10}]
            }
        }
        incr c
    }
}

# the PD latch's QB to the phase generator as ACCESS, and CLK to the latch
# enable and the wake row
set clk_x [track 2 10]
set access_x [track 2 4]
set front_clk [expr {$phase_base + 2.95}]
set front_clamp [expr {$phase_base + $clamp_track}]
set front_access [expr {$phase_base + 3.85}]
set front_wlen [expr {$phase_base + 4.30}]
hwire metal3 $front_clk [column 23] $clk_x
hwire metal3 $front_clamp [column 9] [track 1 10]
hwire metal3 $front_access [column 11] $access_x
hwire metal3 $front_wlen 6.66 [column 14]
set pd_qb [strap_y QB 7]
trunk $access_x $pd_qb $front_access [list $pd_qb $front_access]

# outputs of the generator to the right edge
set sae_y [expr {$phase_base + 10.80 + 4.30}]
set pre_n_y [expr {$phase_base + 10.80 + 5.20}]
hwire metal3 $sae_y [column 6] $wire_end
hwire metal3 $pre_n_y [column 20] $wire_end
pin SAE metal3 [expr {$right_edge - 0.30}] [expr {$sae_y - 0.10}] $right_edge [expr {$sae_y + 0.10}]
pin PRE_N metal3 [expr {$right_edge - 0.30}] [expr {$pre_n_y - 0.10}] $right_edge [expr {$pre_n_y + 0.10}]

# gate column, rows mirrored in pairs as in the row decoder
set pitch $gate_height
set bus 6.10
set drive [expr {$bus + 4.10}]
proc gate_y {k y} {
    global gate_base pitch
    if {$k % 2} { return [expr {$gate_base + ($k + 1) * $pitch - $y}] }
    return [expr {$gate_base + $k * $pitch + $y}]
}
proc gate {name k x} {
    global gate_base pitch
    place $name [expr {$k % 2}] $x [expr {$gate_base + $k * $pitch}] $pitch
}
proc bus_track {i} { expr {0.35 + 0.45 * $i} }
set tracks {WLEN 0 WE_Q 1 CLAMP 4 CLAMP_N 5 WLEN_N 6 ARMED 7 ARMED_N 8
    SAE 9 RESET_N 10 HOLD_I 11 HOLD_N 12}

# input from a bus track on metal1
proc feed {signal k y x1} {
    global tracks
    set x [bus_track [dict get $tracks $signal]]
    set y [gate_y $k $y]
    via1 $x $y h v
    hwire metal1 $y $x $x1 0.16
    lappend ::track_ends($signal) $y
}

# output back to its bus track over the cells on metal3
proc hop {signal k x y} {
    global tracks
    set track [bus_track [dict get $tracks $signal]]
    set y [gate_y $k $y]
    stack $x $y h h
    hwire metal3 $y $track $x
    via2 $track $y v h
    lappend ::track_ends($signal) $y
}

proc nand_out {signal k} {
    global bus
    set hop_x [expr {$bus + 4.40}]
    rect metal1 [expr {$bus + 4.10}] [gate_y $k 0.62] [expr {$hop_x + 0.155}] [gate_y $k 0.78]
    hop $signal $k $hop_x 0.70
}

proc drive_out {signal k} {
    global drive
    set hop_x [expr {$drive + 4.70}]
    rect metal1 [expr {$drive + 4.40}] [gate_y $k 0.22] [expr {$hop_x + 0.155}] [gate_y $k 0.38]
    rect metal1 [expr {$hop_x - 0.155}] [gate_y $k 0.22] [expr {$hop_x + 0.155}] [gate_y $k 0.655]
    hop $signal $k $hop_x 0.55
}

# write enable and the hold control on VDD
gate ps_nand2 0 $bus
gate ps_wldrv 0 $drive
feed WE_Q 0 1.465 [expr {$bus + 0.45}]
feed WLEN 0 0.955 [expr {$bus + 0.45}]
gate ps_wldrv 2 $drive
feed WLEN 2 0.70 [expr {$drive + 0.30}]
drive_out WLEN_N 2
gate ps_wldrv 3 $drive
feed CLAMP 3 0.70 [expr {$drive + 0.30}]
drive_out CLAMP_N 3
gate ps_nand2 4 $bus
feed WLEN_N 4 1.465 [expr {$bus + 0.45}]
feed ARMED_N 4 0.955 [expr {$bus + 0.45}]
nand_out ARMED 4
gate ps_nand2 5 $bus
feed CLAMP_N 5 1.465 [expr {$bus + 0.45}]
feed ARMED 5 0.955 [expr {$bus + 0.45}]
nand_out ARMED_N 5
gate ps_nand3 6 $bus
feed SAE 6 1.975 [expr {$bus + 0.45}]
feed CLAMP_N 6 1.465 [expr {$bus + 0.45}]
feed ARMED 6 0.955 [expr {$bus + 0.45}]
nand_out RESET_N 6
gate ps_nand2 7 $bus
feed CLAMP_N 7 1.465 [expr {$bus + 0.45}]
feed HOLD_N 7 0.955 [expr {$bus + 0.45}]
nand_out HOLD_I 7
gate ps_nand2 8 $bus
feed RESET_N 8 1.465 [expr {$bus + 0.45}]
feed HOLD_I 8 0.955 [expr {$bus + 0.45}]
nand_out HOLD_N 8

# HOLD's own driver beside the latch, on VDD
gate ps_wldrv 8 $drive
rect metal1 [expr {$drive + 0.59}] [gate_y 8 2.00] [expr {$drive + 0.75}] [gate_y 8 2.40]
rect metal1 [expr {$bus + 3.50}] [gate_y 8 2.30] [expr {$drive + 0.30}] [gate_y 8 $pitch]

# WEN and HOLD leave on metal3 to the right edge
set wen_hop [expr {$drive + 4.70}]
rect metal1 [expr {$drive + 4.40}] [gate_y 0 0.22] [expr {$wen_hop + 0.155}] [gate_y 0 0.38]
rect metal1 [expr {$wen_hop - 0.155}] [gate_y 0 0.22] [expr {$wen_hop + 0.155}] [gate_y 0 0.655]
stack $wen_hop [gate_y 0 0.55] h h
hwire metal3 [gate_y 0 0.55] $wen_hop $wire_end
pin WEN metal3 [expr {$right_edge - 0.30}] [expr {[gate_y 0 0.55] - 0.10}] $right_edge [expr {[gate_y 0 0.55] + 0.10}]
set hold_hop [expr {$drive + 4.70}]
set hold_y [gate_y 8 0.55]
rect metal1 [expr {$drive + 4.40}] [gate_y 8 0.22] [expr {$hold_hop + 0.155}] [gate_y 8 0.38]
rect metal1 [expr {$hold_hop - 0.155}] [gate_y 8 0.22] [expr {$hold_hop + 0.155}] [gate_y 8 0.655]
stack $hold_hop $hold_y h h
hwire metal3 $hold_y $hold_hop $wire_end
pin HOLD metal3 [expr {$right_edge - 0.30}] [expr {$hold_y - 0.10}] $right_edge [expr {$hold_y + 0.10}]

# the wordline drivers lean on a nand's substrate tie; rows 1 and 2 have
# none, so they get one of their own
set shared_edge [gate_y 2 0]
rect psd [expr {$bus + 0.85}] [expr {$shared_edge - 0.32}] [expr {$bus + 1.75}] [expr {$shared_edge + 0.32}]
rect psc [expr {$bus + 0.92}] [expr {$shared_edge - 0.23}] [expr {$bus + 1.68}] [expr {$shared_edge + 0.23}]
rect metal1 [expr {$bus + 0.85}] [expr {$shared_edge - 0.30}] [expr {$bus + 1.75}] [expr {$shared_edge + 0.30}]

# gate column supplies: VSS on the nand ties of the lower edges and the
# driver columns of the upper ones; VDDP of row 0, VDD elsewhere; row 1
# is empty
set vss_left [expr {$bus + 1.30}]
set vddp_left [expr {$bus + 3.20}]
set vdd_rail [expr {$bus + 3.65}]
set vddp_right [expr {$drive + 1.69}]
set vss_right [expr {$drive + 4.14}]
set gate_top [expr {$gate_base + 9 * $pitch}]
via1 $vss_left [expr {$gate_base + 0.15}] h v
foreach k {2 4 6 8} { via1 $vss_left [expr {$gate_base + $k * $pitch}] h v }
foreach k {1 3} { via1 $vss_right [expr {$gate_base + $k * $pitch}] v v }
via1 $vss_right [gate_y 8 2.20] v v
foreach k {0 4 5 6 7 8} {
    via1 $vddp_left [gate_y $k 1.45] v v
    via1 $vdd_rail [gate_y $k 1.70] v v
}
foreach k {0 2 3} {
    via1 $vddp_right [gate_y $k 2.00] h v
    rect metal1 [expr {$bus + 3.50}] [gate_y $k 2.30] [expr {$drive + 0.30}] [gate_y $k $pitch]
}
via1 $vdd_rail [gate_y 2 $pitch] v v
# one well under the nand pull-ups and the drivers, from the lowest row to
# past the top one
rect nwell [expr {$bus + 2.11}] $gate_base [expr {$drive + 3.17}] [expr {$gate_top + 0.45}]

set vddp_low [expr {$gate_base - 0.40}]
set vss_line [expr {$gate_top + 0.47}]
set vdd_line [expr {$gate_top + 0.92}]
vwire metal2 $vss_left [expr {$gate_base + 0.15}] $vss_line
vwire metal2 $vss_right [gate_y 0 $pitch] $vss_line
vwire metal2 $vdd_rail [gate_y 0 1.70] $vdd_line
vwire metal2 $vddp_left $vddp_low [gate_y 0 1.45]
vwire metal2 $vddp_right $vddp_low [gate_y 0 2.00]
vwire metal2 $vddp_left [gate_y 4 1.45] $vdd_line
vwire metal2 $vddp_right [gate_y 2 2.00] [gate_y 3 2.00]
set join [expr {$gate_base + 7.60}]
via2 $vddp_right $join v h
via2 $vdd_rail $join v h
hwire metal3 $join $vdd_rail $vddp_right
foreach {x y} [list $vss_left $vss_line $vss_right $vss_line $vss_strap $vss_line \
        $vdd_rail $vdd_line $vddp_left $vdd_line $vdd_strap $vdd_line \
        $vddp_left $vddp_low $vddp_right $vddp_low $vddp_strap $vddp_low] {
    via2 $x $y v h
}
hwire metal3 $vss_line $vss_strap $vss_right
hwire metal3 $vdd_line $vdd_strap $vdd_rail
hwire metal3 $vddp_low $vddp_strap $vddp_right

# signals from the rows below join the bus on metal3
set wlen_x 6.66
set clamp_x [track 1 10]
set sae_x [track 2 9]
set we_q_x [track 0 3]
set we_q [strap_y Q 6]
set hop_base [expr {$phase_base + $wake_top + 0.35}]
set hops [list WLEN $wlen_x $hop_base WE_Q $we_q_x [expr {$hop_base + 0.45}] \
    CLAMP $clamp_x [expr {$hop_base + 0.90}] SAE $sae_x [expr {$hop_base + 1.35}]]
foreach {signal x y} $hops {
    set track [bus_track [dict get $tracks $signal]]
    via3 $x $y
    hwire metal3 $y $track $x
    via2 $track $y v h
    lappend track_ends($signal) $y
}
foreach {signal i} $tracks {
    set ends $track_ends($signal)
    vwire metal2 [bus_track $i] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}
trunk $we_q_x [lindex $we_q 0] [expr {$hop_base + 0.45}] [list [lindex $we_q 0]]
set wake_clk [expr {$phase_base + $wake_top - 2.46}]
trunk $clk_x $pin_end $wake_clk [list $front_clk $wake_clk]
via3 $clk_x [expr {($pin_low + $pin_high) / 2.0}]
pin CLK metal3 [expr {$clk_x - 0.15}] $pin_low [expr {$clk_x + 0.15}] $pin_high
trunk $sae_x $sae_y [expr {$hop_base + 1.35}] [list $sae_y]

# HDR_OFF up to the latch-enable and wake gates
set front_hdr_off [expr {$phase_base + 3.85}]
set wake_hdr_off [expr {$phase_base + $wake_top - 0.21}]
trunk $hdr_off_x $pin_end $wake_hdr_off [list $front_hdr_off $wake_hdr_off]
via3 $hdr_off_x [expr {($pin_low + $pin_high) / 2.0}]
pin HDR_OFF metal3 [expr {$hdr_off_x - 0.15}] $pin_low [expr {$hdr_off_x + 0.15}] $pin_high

# pins on the upper edge
set top_low [expr {$gate_top + 1.32}]
set top_high [expr {$top_low + 0.50}]
set top_pin [expr {$top_low + 0.25}]
trunk $wlen_x $front_wlen $top_pin [list $front_wlen $top_pin]
pin WLEN metal3 [expr {$wlen_x - 0.15}] $top_low [expr {$wlen_x + 0.15}] $top_high
trunk $clamp_x $pin_end $top_pin [list $front_clamp $top_pin]
via3 $clamp_x [expr {($pin_low + $pin_high) / 2.0}]
pin CLAMP metal3 [expr {$clamp_x - 0.15}] $pin_low [expr {$clamp_x + 0.15}] $pin_high
pin CLAMP metal3 [expr {$clamp_x - 0.15}] $top_low [expr {$clamp_x + 0.15}] $top_high
set outputs [list A0 1 4 5 6 A1 2 2 3 6 A2 0 5 7 7 A3 1 6 7 7]
foreach {name c t tb r} $outputs {
    set q [strap_y Q $r]
    set qb [strap_y QB $r]
    trunk [track $c $t] $q $top_pin [list $q $top_pin]
    trunk [track $c $tb] $qb $top_pin [list $qb $top_pin]
    foreach x [list [track $c $t] [track $c $tb]] suffix {_Q _QB} {
        pin $name$suffix metal3 [expr {$x - 0.15}] $top_low [expr {$x + 0.15}] $top_high
    }
}

# supply straps and their pins
foreach {x name} [list $vss_strap VSS $vddp_strap VDDP $vdd_strap VDD] {
    rect metal2 [expr {$x - 0.13}] -0.20 [expr {$x + 0.13}] $vdd_line
    pin $name metal2 [expr {$x - 0.13}] -0.20 [expr {$x + 0.13}] 0.10
}

select clear
gds write ps_ctrl.gds
quit -noprompt
