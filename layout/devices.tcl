# Drawing procedures shared by the block scripts. Places are in um.

proc um {value} { format %.3fum $value }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# wires on a centre line; the ends reach half a width past the end points
proc hwire {layer y x0 x1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc pad {layer x y along long short} {
    if {$along eq "h"} {
        rect $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    } else {
        rect $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    }
}

# vias with their metal pads, each pad laid along h or v
proc via1 {x y {bottom h} {top v}} {
    pad metal1 $x $y $bottom 0.155 0.105
    pad metal2 $x $y $top 0.15 0.1
    pad via1 $x $y h 0.1 0.1
}

proc via2 {x y {bottom v} {top h}} {
    pad metal2 $x $y $bottom 0.15 0.1
    pad metal3 $x $y $top 0.15 0.1
    pad via2 $x $y h 0.1 0.1
}

# metal1 to metal3; the metal2 landing alone is large enough for M2.d
proc stack {x y {bottom h} {top h}} {
    pad metal1 $x $y $bottom 0.155 0.105
    pad metal2 $x $y v 0.25 0.15
    pad metal3 $x $y $top 0.15 0.1
    pad via1 $x $y h 0.1 0.1
    pad via2 $x $y h 0.1 0.1
}

proc polycontact {x y} {
    pad poly $x $y h 0.15 0.15
    pad metal1 $x $y h 0.13 0.08
    pad pc $x $y h 0.08 0.08
}

proc ptap {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect psc [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
}

proc ntap {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect nsc [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
}

# Kit device placed by the lower-left corner of its first contact column,
# with gate pads on top, at the bottom or none. The generator puts the
# cell's own lower-left corner at the box, hence the offsets. A pad sits
# 0.255 um from the next contact column, so a device whose columns must run
# past the pad row is drawn without pads and gets its contact elsewhere.
proc mos {name type w l nf pads x y} {
    set contact [expr {max($w, 0.3)}]
    if {$type eq "nmos"} {
        set left $x
        set bottom [expr {$pads eq "bottom" ? $y - 0.37 : $y - 0.18 + ($contact - $w) / 2.0}]
    } else {
        set left [expr {$x - 0.31}]
        set bottom [expr {$pads eq "bottom" ? $y - 0.37 : $y - 0.31}]
    }
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0 guard 0
}

# nmos turned a quarter about the box, gates across and pads at one end
proc turned {name w l nf x y angle} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0
    select cell $name
    rotate $angle
    select clear
}

# a port, labelled on paint of its own layer in the current cell
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
}
