package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches decode_measure.inc]
source [file join $here deck.tcl]

# The measurement of the decode bench is fed synthetic outputs: cycle k + 1
# shows word k, valid at R + 6.0 ns, unless a case puts another word there.

set vdd 1.2

# options: shown {cycle word}, omit node
proc deck {path args} {
    global vdd measure
    set options [dict merge {shown {} omit {}} $args]
    set lines [list "known-answer deck of the decode measurement"]
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"
    for {set b 0} {$b < 16} {incr b} {
        set level 0
        set points "0 0"
        for {set k 0} {$k < 16} {incr k} {
            set value [word $k]
            foreach {key other} [dict get $options shown] {
                if {$key == $k} { set value [word $other] }
            }
            set next [expr {($value >> $b) & 1}]
            if {$next != $level} {
                set at [expr {10.0 * ($k + 1) + 6.0}]
                append points [format " %.2fn %g %.2fn %g" [expr {$at - 0.05}] [expr {$level * $vdd}] \
                    [expr {$at + 0.05}] [expr {$next * $vdd}]]
                set level $next
            }
        }
        if {"q$b" ne [dict get $options omit]} {
            lappend lines "vq$b q$b 0 pwl($points)" "rq$b q$b 0 1meg"
        }
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck decode_known.sp deck {*}$args
}

proc errors {args} {
    expr {int([dict get [measure {*}$args] errors])}
}

test decode-1.1 {sixteen right words give no error} -body {
    errors
} -result 0

test decode-1.2 {word 0 read at address 4 counts the four bits that differ} -body {
    errors shown {4 0}
} -result 4

test decode-1.3 {word 15 read at address 14 counts the bits that differ} -body {
    errors shown {14 15}
} -result 4

# signoff voids a run whose log has an error line
test decode-2.1 {a missing output node gives an error line} -body {
    regexp -line {^Error} [dict get [measure omit q11] log]
} -result 1

cleanupTests
