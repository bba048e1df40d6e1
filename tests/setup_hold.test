package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]

# The searches of the setup and hold bench are fed synthetic latch outputs,
# wordlines and enables. In cycle k (CLK rise at 10k + 10 ns) the output of
# search i is right while its parameter x_i is at least a known threshold and
# wrong below it, so every search must end within one bisection step (3.9 ps)
# above its threshold.

set vdd 1.2

proc setup_hold_control {} {
    global here
    set channel [open [file join [file dirname $here] benches setup_hold.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp {\n(\.control\n.*\n\.endc)\n} $text -> control]} {
        error "setup_hold.sp has no control section"
    }
    return $control
}

# thresholds in ps, in search order: a, we, d, pd; setup rise, setup fall,
# hold rise, hold fall
set thresholds {123 187 -40 61  150 90 12 -75  33 34 -200 250  310 -310 0 5}

# pwl of a net over the four cycles; levels holds one level expression a cycle,
# taken up 2 ns before the CLK rise
proc cycle_pwl {levels} {
    set points "0 0"
    set previous 0
    foreach level $levels k {0 1 2 3} {
        set at [expr {10 * $k + 8}]
        append points " ${at}n {$previous} [expr {$at + 0.1}]n {$level}"
        set previous $level
    }
    return "pwl($points)"
}

# level of the output of search i in cycle k: right (the value carried into
# the access) from its threshold up; e is that value
proc right_from {i e} {
    global vdd
    if {$e} {
        return "x$i >= t$i ? $vdd : 0"
    }
    return "x$i >= t$i ? 0 : $vdd"
}

# a pulse over the high phase of cycle k whose level is an expression
proc phase_pwl {levels} {
    set points "0 0"
    foreach level $levels k {0 1 2 3} {
        set rise [expr {10 * $k + 10.1}]
        set fall [expr {10 * $k + 15.2}]
        append points " ${rise}n 0 [expr {$rise + 0.05}]n {$level} ${fall}n {$level} [expr {$fall + 0.05}]n 0"
    }
    return "pwl($points)"
}

# options: thresholds {list}, omit {net}, glitch {net level-expression cycle}
# (a level taken over the high phase of that cycle)
proc setup_hold_deck {path args} {
    global vdd thresholds
    set options [dict merge [list thresholds $thresholds omit {} glitch {}] $args]
    set lines [list "known-answer deck of the setup and hold searches"]
    set params ".param"
    foreach t [dict get $options thresholds] i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        append params " x$i=0 t$i=${t}p"
    }
    lappend lines $params
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"
    set nets [dict create]
    set phases [dict create wlen [list $vdd $vdd $vdd $vdd]]

    set expect {1 0 0 1}
    foreach {name offset} {a 0 we 4 d 8 pd 12} {
        set q {}
        set qb {}
        foreach k {0 1 2 3} e $expect {
            set i [expr {$offset + $k}]
            lappend q [right_from $i $e]
            lappend qb [right_from $i [expr {1 - $e}]]
        }
        dict set levels $name $q
        dict set inverse $name $qb
    }
    foreach bit {0 1 2 3} {
        dict set nets a${bit}_q [cycle_pwl [dict get $levels a]]
        dict set nets a${bit}_qb [cycle_pwl [dict get $inverse a]]
    }
    dict set nets we_q [cycle_pwl [dict get $levels we]]
    dict set nets d0_q [cycle_pwl [dict get $levels d]]
    dict set nets p_access [cycle_pwl [dict get $inverse pd]]

    # rows 15 and 0 follow the latched address, the enables their latches
    dict set phases wl15 [dict get $levels a]
    dict set phases wl0 [dict get $inverse a]
    foreach w {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
        dict set phases wl$w {0 0 0 0}
    }
    dict set phases wen [dict get $levels we]
    dict set phases p_wlen [dict get $inverse pd]
    dict set phases p_wl0 [dict get $inverse pd]

    # a glitch replaces the level of one net in one cycle
    lassign [dict get $options glitch] net level cycle
    if {$net ne {}} {
        dict set phases $net [lreplace [dict get $phases $net] $cycle $cycle $level]
    }
    dict for {net levelList} $phases {
        dict set nets $net [phase_pwl $levelList]
    }

    dict for {net source} $nets {
        if {$net eq [dict get $options omit]} {
            continue
        }
        lappend lines "v$net $net 0 $source" "r$net $net 0 1meg"
    }
    lappend lines [setup_hold_control] ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc setup_hold_run {args} {
    run_deck setup_hold_known.sp setup_hold_deck {*}$args
}

# every figure within one step above its threshold
proc setup_hold_misses {figures} {
    global thresholds
    set misses {}
    foreach i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        set name [lindex {setup hold} [expr {($i % 4) / 2}]]_[lindex {a we d pd} [expr {$i / 4}]]_[lindex {rise fall} [expr {$i % 2}]]_ps
        set value [dict get $figures $name]
        set threshold [lindex $thresholds $i]
        if {$value < $threshold || $value > $threshold + 3.91} {
            lappend misses "$name $value"
        }
    }
    return $misses
}

test setup_hold-1.1 {every edge of every pin ends just above its threshold} -body {
    set figures [setup_hold_run]
    list [expr {int([dict get $figures bracket_errors])}] [setup_hold_misses $figures]
} -result {0 {}}

test setup_hold-1.2 {each pin prints the worse edge, with rise or fall the worse} -body {
    set figures [setup_hold_run]
    lmap name {setup_a_ps hold_a_ps setup_we_ps hold_we_ps setup_d_ps hold_d_ps setup_pd_ps hold_pd_ps} \
        worst {187 61 150 12 34 250 310 5} {
        near [dict get $figures $name] $worst 3.91
    }
} -result {1 1 1 1 1 1 1 1}

test setup_hold-1.3 {negative setup and hold times are kept} -body {
    set figures [setup_hold_run]
    list [near [dict get $figures setup_pd_fall_ps] -310 3.91] [near [dict get $figures hold_d_rise_ps] -200 3.91]
} -result {1 1}

# the criteria beyond the latch outputs
test setup_hold-2.1 {a wrong row above vdd/2 fails the address setup} -body {
    set figures [setup_hold_run glitch [list wl6 {x0 >= 201p ? 0 : 0.7} 0]]
    near [dict get $figures setup_a_rise_ps] 201 3.91
} -result 1

test setup_hold-2.2 {a wrong row below vdd/2 passes} -body {
    set figures [setup_hold_run glitch [list wl6 {x0 >= 201p ? 0 : 0.5} 0]]
    near [dict get $figures setup_a_rise_ps] 123 3.91
} -result 1

test setup_hold-2.3 {a WEN pulse in a cycle without write fails the hold} -body {
    set figures [setup_hold_run glitch [list wen {x6 >= 100p ? 0 : 1.2} 2]]
    near [dict get $figures hold_we_rise_ps] 100 3.91
} -result 1

test setup_hold-2.4 {a taken PD that lets WLEN pulse fails the setup} -body {
    set figures [setup_hold_run glitch [list p_wlen {x12 >= 330p ? 0 : 1.2} 0]]
    near [dict get $figures setup_pd_rise_ps] 330 3.91
} -result 1

# faults that must stop the bench
test setup_hold-3.1 {a threshold outside the bracket prints no figure} -body {
    set figures [setup_hold_run thresholds [lreplace $thresholds 5 5 600]]
    list [expr {[dict get $figures bracket_errors] > 0}] [dict exists $figures setup_we_ps] \
        [string match {*bracket does not give opposite outcomes*} [dict get $figures log]]
} -result {1 0 1}

test setup_hold-3.2 {a missing latch output prints no figure} -body {
    set figures [setup_hold_run omit d0_q]
    list [dict exists $figures setup_d_ps] [dict exists $figures setup_a_ps] \
        [string match {*d0_q*} [dict get $figures log]]
} -result {0 0 1}

test setup_hold-3.3 {a cycle with no access fails its four searches} -body {
    set figures [setup_hold_run glitch [list wlen 0 1]]
    list [expr {int([dict get $figures bracket_errors])}] [dict exists $figures setup_a_ps]
} -result {4 0}

cleanupTests
