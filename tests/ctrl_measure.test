package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches ctrl_measure.inc]
source [file join $here deck.tcl]

# The checks of the control bench are fed synthetic signals on its
# timeline: rising clock edges at 10, 20 and 30 ns, falling ones at 15, 25
# and 35 ns, and accesses in the first and third cycles.

set vdd 1.2

# latched outputs that are high with the first word, and those that are low
set first_high {a0_q a1_qb a2_q a3_qb xctrl.we_q d0_q d2_q d4_q d6_q d8_q d10_q d12_q d14_q}
set first_low {a0_qb a1_q a2_qb a3_q xctrl.pd_q d1_q d3_q d5_q d7_q d9_q d11_q d13_q d15_q}

# a piecewise linear source from low, or high, through edges in ns, 100 ps each
proc edges {start times} {
    global vdd
    set level $start
    set points "0 [expr {$level * $vdd}]"
    foreach edge $times {
        append points " ${edge}n [expr {$level * $vdd}]"
        set level [expr {1 - $level}]
        append points " [expr {$edge + 0.1}]n [expr {$level * $vdd}]"
    }
    return "pwl($points)"
}

# options: wlen and sae {edges}; outputs {node {edges}} in place of the
# default, which changes while the latches are open; dip {node {time depth}}
# pulls an output 1 ns long toward the other rail by depth times VDD; omit
# node
proc deck {path args} {
    global vdd measure first_high first_low
    set options [dict merge {wlen {11 15 31 35.0} sae {15.5 17.3 35.5 37.3} outputs {} dip {} omit {}} $args]
    set lines [list "known-answer deck of the control checks"]
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"
    set sources [list wlen 0 [dict get $options wlen] sae 0 [dict get $options sae]]
    foreach node $first_high { lappend sources $node 0 {1 16 26 36} }
    foreach node $first_low { lappend sources $node 1 {1 16 26 36} }
    foreach {node start times} $sources {
        if {$node eq [dict get $options omit]} continue
        if {[dict exists $options outputs $node]} { set times [dict get $options outputs $node] }
        set low 0
        if {[dict exists $options dip $node]} {
            lassign [dict get $options dip $node] time depth
            set level $start
            foreach edge $times { if {$edge < $time} { set level [expr {1 - $level}] } }
            set step [expr {($level ? -1 : 1) * $depth * $vdd}]
            set low ${node}_dip
            lappend lines "v${node}_dip $low 0 pwl(0 0 ${time}n 0 [expr {$time + 0.1}]n $step [expr {$time + 1}]n $step [expr {$time + 1.1}]n 0)"
        }
        lappend lines "v$node $node $low [edges $start $times]" "r$node $node 0 1meg"
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck ctrl_known.sp deck {*}$args
}

proc figure {figures {name timing_ps}} {
    expr {round([dict get $figures $name])}
}

proc margin {figures} {
    format %.3f [dict get $figures hold_margin]
}

# known answers
test ctrl-1.1 {SAE 500 ps after the fall of WLEN, pulses of 1.8 ns, outputs held} -body {
    set figures [measure]
    list [figure $figures] [figure $figures sae_width_first_ps] [figure $figures sae_width_third_ps] [margin $figures]
} -result {500 1800 1800 1.000}

test ctrl-1.2 {the figure follows SAE} -body {
    figure [measure sae {15.5 17.3 35.9 37.7}]
} -result 900

test ctrl-1.3 {the fall of WLEN is timed, not its rise} -body {
    figure [measure wlen {11 15 31 34.8}]
} -result 700

test ctrl-1.4 {SAE before the fall of WLEN reads negative and fails the minimum} -body {
    figure [measure sae {15.5 17.3 34.7 36.5} wlen {11 15 31 35.0}] sae_after_wlen_ps
} -result -300

test ctrl-1.5 {each pulse is timed from its own rise to its own fall} -body {
    set figures [measure sae {15.5 17.5 35.5 37.0}]
    list [figure $figures sae_width_first_ps] [figure $figures sae_width_third_ps]
} -result {2000 1500}

test ctrl-1.6 {a droop of an output within the hold margin} -body {
    margin [measure dip {d6_q {12 0.15}}]
} -result 0.850

# the worst output is taken, in either order
test ctrl-1.7 {the deeper droop sets the margin, first one way} -body {
    margin [measure dip {a0_q {12 0.3} d1_q {22 0.1}}]
} -result 0.700

test ctrl-1.8 {the deeper droop sets the margin, then the other} -body {
    margin [measure dip {a0_q {12 0.1} d1_q {22 0.3}}]
} -result 0.700

# hold failures: an output that follows an input changed after the edge
test ctrl-2.1 {an address that follows the input after the first edge} -body {
    set figures [measure outputs {a0_q {1 10.6 26 36}}]
    list [figure $figures] [expr {[dict get $figures hold_margin] < 0.1}]
} -result {-1000000 1}

test ctrl-2.2 {data that follows the input after the second edge} -body {
    figure [measure outputs {d15_q {1 16 20.6 36}}]
} -result -1000000

test ctrl-2.3 {the inner WE latch that follows the input after the third edge} -body {
    figure [measure outputs {xctrl.we_q {1 16 26 30.6}}]
} -result -1000000

test ctrl-2.4 {PD that follows the input after the first edge} -body {
    figure [measure outputs {xctrl.pd_q {1 10.6 26 36}}]
} -result -1000000

test ctrl-2.5 {a droop past the hold margin} -body {
    figure [measure dip {a3_q {22 0.25}}]
} -result -1000000

test ctrl-2.6 {an output that never takes the new word} -body {
    figure [measure outputs {d8_q {1}}]
} -result -1000000

# SAE pulses out of their window
test ctrl-3.1 {a third pulse of 3.1 ns} -body {
    set figures [measure sae {15.5 17.3 35.5 38.6}]
    list [figure $figures sae_after_wlen_ps] [figure $figures]
} -result {500 -1000000}

test ctrl-3.2 {a first pulse of 3.1 ns} -body {
    figure [measure sae {15.5 18.6 35.5 37.3}]
} -result -1000000

test ctrl-3.3 {a pulse of 1.1 ns} -body {
    figure [measure sae {15.5 16.6 35.5 37.3}]
} -result -1000000

test ctrl-3.4 {a first pulse that lasts into the second cycle} -body {
    figure [measure sae {15.5 20.5 35.5 37.3}]
} -result -1000000

test ctrl-3.5 {pulses at the edges of the window pass} -body {
    set figures [measure sae {15.5 16.75 35.5 38.4}]
    list [figure $figures sae_width_first_ps] [figure $figures sae_width_third_ps] [figure $figures]
} -result {1250 2900 500}

# missing edges
test ctrl-4.1 {SAE that does not rise in the third cycle} -body {
    figure [measure sae {15.5 17.3}]
} -result -1000000

test ctrl-4.2 {SAE high through the third cycle} -body {
    figure [measure sae {15.5 17.3 35.5}]
} -result -1000000

test ctrl-4.3 {WLEN that does not fall} -body {
    figure [measure wlen {11 15 31}]
} -result -1000000

test ctrl-4.4 {WLEN that does not rise in the third cycle} -body {
    figure [measure wlen {11 15}]
} -result -1000000

# missing nodes give an error line, which voids the run, and fail the figure
test ctrl-5.1 {a missing WLEN} -body {
    regexp -line {^Error} [dict get [measure omit wlen] log]
} -result 1

test ctrl-5.2 {a missing SAE} -body {
    regexp -line {^Error} [dict get [measure omit sae] log]
} -result 1

test ctrl-5.3 {a missing latched output} -body {
    set figures [measure omit a2_q]
    list [regexp -line {^Error} [dict get $figures log]] [figure $figures]
} -result {1 -1000000}

test ctrl-5.4 {a missing inner latch output} -body {
    set figures [measure omit xctrl.pd_q]
    list [regexp -line {^Error} [dict get $figures log]] [figure $figures]
} -result {1 -1000000}

cleanupTests
