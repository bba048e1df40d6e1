package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches vddp_measure.inc]
source [file join $here deck.tcl]

# The measurement of the VDDP bench is fed a synthetic rail: flat at its
# settled level, with triangular dips of known depth after the load at 5 ns.

# options: settled volts, dips {ns mV ...} (negative mV for a rise), omit node
proc deck {path args} {
    global measure
    set options [dict merge {settled 1.2 dips {5.5 40} omit {}} $args]
    set settled [dict get $options settled]
    set points "0 $settled"
    foreach {time depth} [dict get $options dips] {
        set low [expr {$settled - $depth / 1000.0}]
        append points " [expr {$time - 0.2}]n $settled ${time}n $low [expr {$time + 0.4}]n $settled"
    }
    set lines [list "known-answer deck of the VDDP measurement"]
    lappend lines "vref vref 0 1.2" "rref vref 0 1meg"
    if {[dict get $options omit] ne "vddp"} {
        lappend lines "vvddp vddp 0 pwl($points)"
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc figure {args} {
    dict get [run_deck vddp_known.sp deck {*}$args] dip_mv
}

test vddp-1.1 {a dip of 40 mV} -body {
    near [figure] 40 0.5
} -result 1

test vddp-1.2 {a dip of 80 mV} -body {
    near [figure dips {5.5 80}] 80 0.5
} -result 1

# the deeper dip sets the figure, whichever comes first
test vddp-1.3 {the deeper of two dips, second} -body {
    near [figure dips {6 30 10 45}] 45 0.5
} -result 1

test vddp-1.4 {the deeper of two dips, first} -body {
    near [figure dips {6 45 10 30}] 45 0.5
} -result 1

test vddp-1.5 {the dip is taken from the settled level, not from 1.2 V} -body {
    near [figure settled 1.08 dips {5.5 40}] 40 0.5
} -result 1

# a load of the wrong sign lifts the rail; the row's lower bound fails it
test vddp-1.6 {a rise in place of a dip reads 0} -body {
    near [figure dips {5.5 -40}] 0 0.5
} -result 1

test vddp-1.7 {a dip before the load is left out} -body {
    near [figure dips {2 100 5.5 40}] 40 0.5
} -result 1

test vddp-2.1 {a rail with no dip reads 0} -body {
    near [figure dips {}] 0 0.5
} -result 1

# signoff voids a run whose log has an error line
test vddp-2.2 {a missing rail gives an error line} -body {
    regexp -line {^Error|failed!} [dict get [run_deck vddp_known.sp deck omit vddp] log]
} -result 1

cleanupTests
