package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches slice_measure.inc]
source [file join $here deck.tcl]

# The measurement of the slice bench is fed a synthetic SAE (rising at
# 3k + 1.35 ns, 1.1 ns wide) and a Q that takes the right value a set time
# after each SAE rise, unless a case holds it.

set vdd 1.2

# options: delay {decision ns}, stuck {decision}, omit node
proc deck {path args} {
    global vdd measure
    set options [dict merge {delay {} stuck {} omit {}} $args]
    set lines [list "known-answer deck of the slice measurement"]
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"
    lappend lines "vsae sae 0 pulse(0 $vdd 1.3n 100p 100p 1.0n 3n)" "rsae sae 0 1meg"

    set level 0
    set points "0 0"
    foreach k {0 1 2 3} next {1 0 1 0} {
        if {$k in [dict get $options stuck]} { continue }
        set after 0.5
        foreach {key time} [dict get $options delay] {
            if {$key == $k} { set after $time }
        }
        set at [expr {3.0 * $k + 1.35 + $after}]
        append points [format " %.3fn %g %.3fn %g" [expr {$at - 0.01}] [expr {$level * $vdd}] \
            [expr {$at + 0.01}] [expr {$next * $vdd}]]
        set level $next
    }
    if {"q" ne [dict get $options omit]} {
        lappend lines "vq q 0 pwl($points)" "rq q 0 1meg"
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck slice_known.sp deck {*}$args
}

proc figure {name args} {
    dict get [measure {*}$args] $name
}

test slice-1.1 {four right decisions give no error} -body {
    expr {int([figure errors])}
} -result 0

test slice-1.2 {Q 0.5 ns after each SAE rise reads 0.5 ns} -body {
    near [figure t_sae_q_ns] 0.5 0.03
} -result 1

test slice-1.3 {a Q held through the second decision is one error} -body {
    expr {int([figure errors stuck 1])}
} -result 1

# the slowest decision sets the figure, whichever comes first
test slice-2.1 {a slow falling decision ahead of a fast rising one} -body {
    near [figure t_sae_q_ns delay {1 0.8 2 0.6}] 0.8 0.03
} -result 1

test slice-2.2 {a slow rising decision after a fast falling one} -body {
    near [figure t_sae_q_ns delay {1 0.6 2 0.8}] 0.8 0.03
} -result 1

test slice-2.3 {a 1 ns resolve is not read as half of it} -body {
    near [figure t_sae_q_ns delay {3 1.0}] 1.0 0.03
} -result 1

# signoff voids a run whose log has an error line
test slice-3.1 {a missing Q node gives an error line} -body {
    regexp -line {^Error} [dict get [measure omit q] log]
} -result 1

cleanupTests
