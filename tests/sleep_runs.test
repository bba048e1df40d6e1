package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set runs [file join [file dirname $here] benches sleep_runs.inc]
source [file join $here deck.tcl]

# The three runs and checks of the sleep bench are fed synthetic nodes. The
# parameters that the runs change by alterparam select, in each source, what
# that run sees: collapsed = 0 is the entry run, collapsed = 1 with
# clock_on = 1 the wake run, and clock_on = 0 the power-down run.

set vdd 1.2
set held 0x0f0f
set woken 0xc3c3

# options: flip {entry wake leak} (one cell changes in that run), lost ns (Q
# takes the woken word at this time in the wake run), woken word, glitch volts
# (wordline 10 in the entry run), load ohms (supply), omit node
proc deck {path args} {
    global vdd runs held woken
    set options [dict merge [list flip {} lost 26 woken $woken glitch 0 load 1.2meg omit {}] $args]
    set lines [list "known-answer deck of the sleep runs"]
    lappend lines ".param collapsed=0 clock_on=1 t_change=10.3n t_pd=12n t_clamp=20.3n t_hdr=21n"
    lappend lines ".param a0_first=1 a1_first=0 a2_first=1 a3_first=0 a0_second=0 a1_second=1 a2_second=0 a3_second=1"
    lappend lines ".param we_first=0 we_second=1 pd_first=0 pd_second=1 hdr_first=0 hdr_second=1 clamp_first=0 clamp_second=1"
    set entry [expr {"entry" in [dict get $options flip]}]
    set wake [expr {"wake" in [dict get $options flip]}]
    set leak [expr {"leak" in [dict get $options flip]}]
    lappend lines ".param flip={$entry*(1-collapsed) + $wake*collapsed*clock_on + $leak*collapsed*(1-clock_on)}"
    lappend lines ".param wake={collapsed*clock_on}"
    lappend lines "vvdd vdd 0 $vdd" "rload vdd 0 [dict get $options load]"
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"

    # cells hold the stored words; cell 3_7 changes at 5 ns where told
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set level [expr {(([word $r] >> $c) & 1) * $vdd}]
            set node xcore.xarray.xc${r}_$c.q
            if {$r == 3 && $c == 7} {
                set other [expr {$vdd - $level}]
                lappend lines "v$r.$c $node 0 pwl(0 $level 5n $level 5.1n {$level + ($other - $level)*flip})"
            } else {
                lappend lines "v$r.$c $node 0 $level"
            }
            lappend lines "r$r.$c $node 0 1meg"
        }
    }

    # Q holds the held word, and in the wake run takes the woken word
    for {set b 0} {$b < 16} {incr b} {
        set old [expr {(($held >> $b) & 1) * $vdd}]
        set new [expr {(([dict get $options woken] >> $b) & 1) * $vdd}]
        set at [dict get $options lost]
        if {"q$b" ne [dict get $options omit]} {
            lappend lines "vq$b q$b 0 pwl(0 $old ${at}n $old [expr {$at + 0.1}]n {$old + ($new - $old)*wake})" "rq$b q$b 0 1meg"
        }
    }

    # wordlines, the periphery rail and the amplifier inputs
    set glitch [dict get $options glitch]
    lappend lines "vwl10 xcore.wl10 0 pwl(0 0 20.3n 0 20.4n {$glitch*(1-collapsed)} 20.6n {$glitch*(1-collapsed)} 20.7n 0)"
    foreach node {xcore.wl5 xcore.wl9 xcore.sae} {
        lappend lines "v$node $node 0 0"
    }
    foreach {node volts} {xcore.vddp 1.15 xcore.bl0 1.14 xcore.blb0 1.14 xcore.xcol0.xsense_inp 1.13 xcore.xcol0.xsense_inn 1.12} {
        if {$node ne [dict get $options omit]} {
            lappend lines "v$node $node 0 $volts"
        }
    }
    lappend lines "rwl10 xcore.wl10 0 1meg"
    lappend lines ".include $runs" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck sleep_known.sp deck {*}$args
}

proc pick {figures args} {
    set result {}
    foreach name $args {
        lappend result [expr {round([dict get $figures $name])}]
    }
    return $result
}

test sleep-1.1 {nothing changes: every check passes} -body {
    pick [measure] entry_ok wake_ok q_held retained entry_flips wake_flips
} -result {1 1 1 1 0 0}

test sleep-1.2 {a cell changes in the entry run} -body {
    pick [measure flip entry] entry_ok entry_flips wake_ok retained
} -result {0 1 1 1}

test sleep-1.3 {a cell changes in the wake run} -body {
    pick [measure flip wake] entry_ok wake_ok wake_flips retained
} -result {1 0 1 1}

test sleep-1.4 {a cell changes in the power-down run} -body {
    pick [measure flip leak] entry_ok wake_ok retained
} -result {1 1 0}

test sleep-2.1 {Q takes the new word before the clock fall of the wake read} -body {
    pick [measure lost 20] wake_ok q_held
} -result {1 0}

test sleep-2.2 {the wake read returns a wrong word} -body {
    set figures [measure woken 0xc3c7]
    pick $figures wake_ok wake_q_wrong q_held
} -result {0 1 1}

test sleep-2.3 {a wordline pulse after CLAMP in the entry run} -body {
    set figures [measure glitch 1.2]
    list {*}[pick $figures entry_ok wake_ok] [expr {abs([dict get $figures entry_wl_peak_mv] - 1200) < 5}]
} -result {0 1 1}

test sleep-3.1 {power-down current of a known load, 1 uA} -body {
    expr {abs([dict get [measure] i_pd_ua] - 1.0) < 0.01}
} -result 1

test sleep-3.2 {power-down current of a known load, 2.4 uA} -body {
    expr {abs([dict get [measure load 500k] i_pd_ua] - 2.4) < 0.02}
} -result 1

test sleep-3.3 {wake-edge voltages in mV} -body {
    pick [measure] vddp_wake_mv bl_wake_mv sa_in_wake_mv sa_inb_wake_mv
} -result {1150 1140 1130 1120}

# signoff voids a run whose log has an error line
test sleep-4.1 {a missing amplifier input gives an error line} -body {
    regexp -line {^Error|failed!} [dict get [measure omit xcore.xcol0.xsense_inp] log]
} -result 1

test sleep-4.2 {a missing output node gives an error line} -body {
    regexp -line {^Error} [dict get [measure omit q9] log]
} -result 1

cleanupTests
