# writes the synthetic sweeps used by ncurve.test; run from tests/cases

proc cubic {a b c voltage} {
    expr {($voltage - $a) * ($voltage - $b) * ($voltage - $c)}
}

# scale that puts the extreme of the cubic between low and high at target
proc scale {a b c low high target} {
    set sum [expr {$a + $b + $c}]
    set pairs [expr {$a*$b + $b*$c + $c*$a}]
    set root [expr {sqrt($sum*$sum - 3.0*$pairs)}]
    foreach voltage [list [expr {($sum - $root) / 3.0}] [expr {($sum + $root) / 3.0}]] {
        if {$voltage > $low && $voltage < $high} {
            return [expr {$target / [cubic $a $b $c $voltage]}]
        }
    }
    error "no extreme between $low and $high"
}

proc sweep {a b c scale} {
    set rows {}
    for {set step 0} {$step <= 600} {incr step} {
        set voltage [expr {$step * 0.002}]
        lappend rows [list $voltage [expr {$scale * [cubic $a $b $c $voltage]}]]
    }
    return $rows
}

proc save {name rows {tail {}}} {
    set channel [open $name w]
    puts $channel " v-sweep           iin              "
    foreach row $rows {
        puts $channel [format " %.10e %.10e " {*}$row]
    }
    puts -nonewline $channel $tail
    close $channel
}

proc negate {rows} {
    lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}]}
}

# nominal curves: read A 0.2 B 0.6 C 1.1, hump 100 uA; write B 0.7 C 1.2, dip -20 uA
set read [sweep 0.2 0.6 1.1 [scale 0.2 0.6 1.1 0.2 0.6 100e-6]]
set write [sweep 0.15 0.7 1.2 [scale 0.15 0.7 1.2 0.7 1.2 -20e-6]]
save read.dat $read
save write.dat $write

# faults
save read_flipped.dat [negate $read]
save write_flipped.dat [negate $write]
save read_reversed.dat [lreverse $read]
save read_truncated.dat [lrange $read 0 400]
save read_cut_line.dat [lrange $read 0 599] " 1.2000000000e+00"
save read_one_crossing.dat [lmap row $read {list [lindex $row 0] [expr {([lindex $row 0] - 0.3) * 1e-4}]}]

save read_garbled.dat [lrange $read 0 49] " 1.0000000000e-01 -7.9e-0x5\n\x00\x7f\x1b garbage\n"
