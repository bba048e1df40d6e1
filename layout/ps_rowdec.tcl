drc off
source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] ps_gates.tcl]
nand2
nand3
wldrv
wlclamp

load ps_rowdec
snap internal

# Rows k = 0 to 15 face the array's wordlines, and rows -1 to -8 below them
# hold the predecoders. Odd rows are mirrored, so neighbours share edges.
set pitch $gate_height
set rows 16
set bus 6.10
set drive [expr {$bus + 4.10}]
set clamp [expr {$drive + 4.40}]
set wl_stack [expr {$clamp + 1.50}]
set width [expr {$clamp + 1.95}]
set floor -21.40
set ceiling [expr {$rows * $pitch}]

proc flipped {k} { expr {$k % 2} }

# a place in row k, given in the row's own y
proc at {k y} {
    global pitch
    if {[flipped $k]} {
        return [expr {($k + 1) * $pitch - $y}]
    }
    return [expr {$k * $pitch + $y}]
}

proc place {name k x} {
    global pitch
    box 0 0 0 0
    if {[flipped $k]} {
        getcell $name v child 0 0 parent [um $x] [um [expr {($k + 1) * $pitch}]]
    } else {
        getcell $name child 0 0 parent [um $x] [um [expr {$k * $pitch}]]
    }
}

# Vertical tracks in the bus, left of the gates. PA0 to PA3 start in the
# predecoder rows where the A3 A2 inputs on the same tracks end.
proc track {i} { expr {0.35 + 0.45 * $i} }
set tracks {WLEN 0 PB0 1 PB1 2 PB2 3 PB3 4 PA0 5 PA1 6 PA2 7 PA3 8
    A2 5 A2B 6 A3 7 A3B 8 A0 9 A0B 10 A1 11 A1B 12}
set lines [dict map {signal i} $tracks { track $i }]

# the span of each vertical line, from the places it is tapped
set span [dict create]
proc reach {signal y} {
    global span
    if {[dict exists $span $signal]} {
        lassign [dict get $span $signal] low high
        set y [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set y [list $y $y]
    }
    dict set span $signal $y
}

# a gate input fed from its track by a metal1 stub
proc feed {signal k y} {
    global lines bus
    set x [dict get $lines $signal]
    set y [at $k $y]
    via1 $x $y h v
    hwire metal1 $y $x [expr {$bus + 0.45}] 0.16
    reach $signal $y
}

# supply rails on metal2 over the gates
set vss_left [expr {$bus + 1.30}]
set vddp_left [expr {$bus + 3.20}]
set vdd_rail [expr {$bus + 3.65}]
set vddp_right [expr {$drive + 1.69}]
set vss_right [expr {$drive + 4.14}]
set clamp_rail [expr {$clamp + 0.94}]

# shared per row: supplies of the nand and the driver
proc supplies {k} {
    global bus drive vddp_left vdd_rail vddp_right pitch
    via1 $vddp_left [at $k 1.45] v v
    via1 $vdd_rail [at $k 1.70] v v
    via1 $vddp_right [at $k 2.00] h v
    rect metal1 [expr {$bus + 3.50}] [at $k 2.30] [expr {$drive + 0.30}] [at $k $pitch]
}

# predecoders: A1 A0 in rows -1 to -4, A3 A2 in rows -5 to -8
set predecoders {
    -1 A1B A0B PA0  -2 A1B A0 PA1  -3 A1 A0B PA2  -4 A1 A0 PA3
    -5 A3B A2B PB0  -6 A3B A2 PB1  -7 A3 A2B PB2  -8 A3 A2 PB3
}
foreach {k first second out} $predecoders {
    place ps_nand2 $k $bus
    place ps_wldrv $k $drive
    feed $first $k 1.465
    feed $second $k 0.955
    supplies $k

    # output back to its track over the gates on metal3
    set hop [expr {$clamp + 0.30}]
    rect metal1 $clamp [at $k 0.22] [expr {$hop + 0.155}] [at $k 0.38]
    rect metal1 [expr {$hop - 0.155}] [at $k 0.22] [expr {$hop + 0.155}] [at $k 0.655]
    set y [at $k 0.55]
    stack $hop $y h h
    set x [dict get $lines $out]
    hwire metal3 $y $x $hop
    via2 $x $y v h
    reach $out $y
}

# rows: WLEN nearest the output, then PA and PB
for {set k 0} {$k < $rows} {incr k} {
    place ps_nand3 $k $bus
    place ps_wldrv $k $drive
    place ps_wlclamp $k $clamp
    feed WLEN $k 1.975
    feed PA[expr {$k % 4}] $k 1.465
    feed PB[expr {$k / 4}] $k 0.955
    supplies $k
    via1 $clamp_rail [at $k 2.30] h v
    reach CLAMP [at $k 2.30]

    # the clamp's VSS joins the driver's
    rect metal1 [expr {$drive + 4.06}] [at $k 2.30] [expr {$clamp + 0.43}] [at $k $pitch]

    # wordline up to metal3 and on to the array
    rect metal1 [expr {$clamp + 1.30}] [at $k 0.22] [expr {$wl_stack + 0.155}] [at $k 0.38]
    rect metal1 [expr {$wl_stack - 0.155}] [at $k 0.22] [expr {$wl_stack + 0.155}] [at $k 0.655]
    stack $wl_stack [at $k 0.55] h h
    rect metal3 [expr {$wl_stack - 0.60}] [at $k 0.45] $width [at $k 0.65]
    pin WL$k metal3 [expr {$width - 0.30}] [at $k 0.45] $width [at $k 0.65]
}

# VSS rails reach the nand ties on the lower row edges and the drivers'
# columns on the upper ones
for {set k -8} {$k < $rows} {incr k 2} {
    set lower [expr {$k * $pitch}]
    set upper [expr {($k + 1) * $pitch}]
    if {$k == -8} {
        via1 $vss_left [expr {$lower + 0.15}] h v
    } else {
        via1 $vss_left $lower h v
    }
    via1 $vss_right $upper v v
}
via1 $vss_left [expr {$ceiling - 0.15}] h v

# rails and tracks, the inputs down to the lower edge
foreach x [list $vss_left $vddp_left $vdd_rail $vddp_right $vss_right] {
    rect metal2 [expr {$x - 0.10}] $floor [expr {$x + 0.10}] $ceiling
}
dict set lines CLAMP $clamp_rail
dict for {signal x} $lines {
    lassign [dict get $span $signal] low high
    set low [expr {[string match P* $signal] ? $low - 0.15 : $floor}]
    rect metal2 [expr {$x - 0.10}] $low [expr {$x + 0.10}] [expr {$high + 0.15}]
    if {![string match P* $signal]} {
        pin $signal metal2 [expr {$x - 0.10}] $floor [expr {$x + 0.10}] [expr {$floor + 0.30}]
    }
}

# the second VSS and VDDP rails join the first below the predecoders
foreach {left right y} [list $vss_left $vss_right [expr {$floor + 0.20}] $vddp_left $vddp_right [expr {$floor + 0.65}]] {
    hwire metal3 $y $left $right
    via2 $left $y v h
    via2 $right $y v h
}

# supply ports
pin VSS metal2 [expr {$vss_left - 0.10}] $floor [expr {$vss_left + 0.10}] [expr {$floor + 0.30}]
pin VDDP metal2 [expr {$vddp_left - 0.10}] $floor [expr {$vddp_left + 0.10}] [expr {$floor + 0.30}]
pin VDD metal2 [expr {$vdd_rail - 0.10}] $floor [expr {$vdd_rail + 0.10}] [expr {$floor + 0.30}]

select clear
gds write ps_rowdec.gds
quit -noprompt
