package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches qholdrow_measure.inc]
source [file join $here deck.tcl]

# The checks of the hold row bench are fed synthetic outputs on its timeline:
# 0x5a5a taken while HOLD is low (its inverse before 2.5 ns), HOLD closed at
# 4 ns and VDDP down from 6 ns.

set vdd 1.2
set pattern 0x5a5a

# options: take {bit ns} (that bit reaches the pattern then; never if 0),
# lose {bit ns} (that bit turns wrong then and stays), glitch {bit ns} (wrong
# for 0.3 ns), invert (every bit the inverse throughout), vddp_end volts,
# omit node
proc deck {path args} {
    global vdd measure pattern
    set options [dict merge {take {} lose {} glitch {} invert 0 vddp_end 0 omit {}} $args]
    set lines [list "known-answer deck of the hold row checks"]
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"
    lappend lines "vvddp vddp 0 pwl(0 $vdd 6n $vdd 7n [dict get $options vddp_end])"
    for {set bit 0} {$bit < 16} {incr bit} {
        set right [expr {(($pattern >> $bit) & 1) ^ [dict get $options invert]}]
        set good [expr {$right * $vdd}]
        set bad [expr {(1 - $right) * $vdd}]
        set take 2.5
        foreach {key time} [dict get $options take] {
            if {$key == $bit} { set take $time }
        }
        if {$take == 0} {
            set points "0 $bad"
        } else {
            set points "0 $bad ${take}n $bad [expr {$take + 0.1}]n $good"
        }
        foreach {key time} [dict get $options lose] {
            if {$key == $bit} {
                append points " ${time}n $good [expr {$time + 0.1}]n $bad"
            }
        }
        foreach {key time} [dict get $options glitch] {
            if {$key == $bit} {
                append points " ${time}n $good [expr {$time + 0.1}]n $bad [expr {$time + 0.3}]n $bad [expr {$time + 0.4}]n $good"
            }
        }
        if {"q$bit" ne [dict get $options omit]} {
            lappend lines "vq$bit q$bit 0 pwl($points)"
        }
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck qholdrow_known.sp deck {*}$args
}

proc pick {figures args} {
    set result {}
    foreach name $args {
        lappend result [expr {round([dict get $figures $name])}]
    }
    return $result
}

test qholdrow-1.1 {pattern taken and held: no error} -body {
    pick [measure] errors taken_errors held_errors not_collapsed
} -result {0 0 0 0}

test qholdrow-1.2 {a held 1 lost during the collapse} -body {
    pick [measure lose {3 6.5}] errors taken_errors held_errors
} -result {1 0 1}

test qholdrow-1.3 {a held 0 that turns to 1 at the end of the run} -body {
    pick [measure lose {0 19.5}] errors taken_errors held_errors
} -result {1 0 1}

test qholdrow-1.4 {a latch that never follows} -body {
    pick [measure take {5 0}] errors taken_errors held_errors
} -result {2 1 1}

test qholdrow-1.5 {a bit taken only after HOLD has closed} -body {
    pick [measure take {6 4.5}] errors taken_errors held_errors
} -result {1 1 0}

test qholdrow-1.6 {every bit the inverse of the pattern} -body {
    pick [measure invert 1] errors taken_errors held_errors
} -result {32 16 16}

test qholdrow-1.7 {a short glitch while VDDP falls} -body {
    pick [measure glitch {12 6.5}] errors taken_errors held_errors
} -result {1 0 1}

test qholdrow-1.8 {errors in two bits add, whichever comes first} -body {
    list [pick [measure lose {2 8 9 15}] held_errors] [pick [measure lose {9 8 2 15}] held_errors]
} -result {2 2}

test qholdrow-2.1 {a run in which VDDP stays up} -body {
    pick [measure vddp_end 1.2] errors not_collapsed
} -result {1 1}

# signoff voids a run whose log has an error line
test qholdrow-2.2 {a missing output node gives an error line} -body {
    regexp -line {^Error} [dict get [measure omit q7] log]
} -result 1

cleanupTests
