package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches bittile_measure.inc]
source [file join $here deck.tcl]

# The measurement of the tile bench is fed known currents drawn from its
# bitline sources from 0.9 ns on, ten times larger before that, and known
# levels on the two storage nodes that hold a 0.

set vdd 1.2

# options: read0 and read1 uA (drawn from BL of tile 0 and BLB of tile 1),
# low0 and low1 volts (the stored 0 of each tile), omit node
proc deck {path args} {
    global vdd measure
    set options [dict merge {read0 100 read1 60 low0 0.1 low1 0.15 omit {}} $args]
    set lines [list "known-answer deck of the tile measurement"]
    foreach source {vbit0 vbitb0 vbit1 vbitb1} node {bl0 blb0 bl1 blb1} {
        lappend lines "$source ${node}_in 0 $vdd" "r$source ${node}_in $node 1"
    }
    foreach node {bl0 blb1} key {read0 read1} {
        set current [dict get $options $key]
        lappend lines "i$node $node 0 pwl(0 [expr {10 * $current}]u 0.89n [expr {10 * $current}]u 0.9n ${current}u)"
    }
    lappend lines "ileak blb0 0 1u" "ileak1 bl1 0 1u"
    foreach node {xtile0.xcell_q xtile1.xcell_qb} key {low0 low1} {
        if {$node ne [dict get $options omit]} {
            lappend lines "v$node $node 0 [dict get $options $key]"
        }
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck bittile_known.sp deck {*}$args
}

proc figure {name args} {
    dict get [measure {*}$args] $name
}

test bittile-1.1 {read currents of 100 and 60 uA} -body {
    set figures [measure]
    list [near [dict get $figures i_read0_ua] 100 0.5] [near [dict get $figures i_read1_ua] 60 0.5]
} -result {1 1}

# the weaker side sets the figure, whichever it is
test bittile-1.2 {the smaller current on BLB} -body {
    near [figure i_read_ua] 60 0.5
} -result 1

test bittile-1.3 {the smaller current on BL} -body {
    near [figure i_read_ua read0 40 read1 90] 40 0.5
} -result 1

test bittile-1.4 {a current fed into the bitline reads negative} -body {
    near [figure i_read_ua read0 -30] -30 0.5
} -result 1

test bittile-2.1 {the higher stored 0 in mV, either tile} -body {
    list [near [figure read_bump_mv] 150 0.5] [near [figure read_bump_mv low0 0.2 low1 0.05] 200 0.5]
} -result {1 1}

# signoff voids a run whose log has an error line
test bittile-3.1 {a missing storage node gives an error line} -body {
    regexp -line {^Error|failed!} [dict get [measure omit xtile0.xcell_q] log]
} -result 1

cleanupTests
