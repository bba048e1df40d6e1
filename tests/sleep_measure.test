package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches sleep_measure.inc]
source [file join $here deck.tcl]

# The checks of the sleep bench are fed synthetic nodes on its timeline:
# asleep to 1200 ns, the wake-up rise R' at 1210 ns with word 11, a read of
# word 5 at R' + 10 ns, and the entry to the end at 1252 ns.

set vdd 1.2
set held 0x0f0f
set woken 0xe1e1
set later 0x0f0f

# options: flip {sleep wake entry} (cell 3_7 changes in that part), lost ns
# (Q takes the woken word), woken word, glitch volts (wordline 10 in the
# entry), load and sequencer_load ohms, early_load ohms (added before the
# clock train), routed {time node} (the routed copy differs there), omit node
proc deck {path args} {
    global vdd held woken later measure
    set options [dict merge [list flip {} lost 1216 woken $woken glitch 0 load 1.2meg \
        sequencer_load 12meg early_load 0 routed {} omit {} release 1206.6] $args]
    set lines [list "known-answer deck of the sleep checks"]
    lappend lines "vvdd vdd 0 $vdd" "rload vdd 0 [dict get $options load]"
    if {[dict get $options early_load] ne 0} {
        lappend lines "iearly vdd 0 pwl(0 [expr {$vdd / [dict get $options early_load]}] 999n [expr {$vdd / [dict get $options early_load]}] 1000n 0)"
    }
    lappend lines "vvdd_seq vdd_seq 0 $vdd" "rload_seq vdd_seq 0 [dict get $options sequencer_load]"
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"

    # cells hold the stored words; cell 3_7 changes where told
    set at [dict create sleep 500 wake 1215 entry 1240]
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set level [expr {(([word $r] >> $c) & 1) * $vdd}]
            set node xcore.xarray.xc${r}_${c}_q
            set source "v$r.$c $node 0 $level"
            if {$r == 3 && $c == 7} {
                foreach part [dict get $options flip] {
                    set time [dict get $at $part]
                    set source "v$r.$c $node 0 pwl(0 $level ${time}n $level [expr {$time + 0.1}]n [expr {$vdd - $level}])"
                }
            }
            lappend lines $source "r$r.$c $node 0 1meg"
        }
    }

    # Q holds 0x0f0f, takes the woken word, then word 5 from R' + 16 ns
    for {set b 0} {$b < 16} {incr b} {
        set old [expr {(($held >> $b) & 1) * $vdd}]
        set new [expr {(([dict get $options woken] >> $b) & 1) * $vdd}]
        set last [expr {(($later >> $b) & 1) * $vdd}]
        set time [dict get $options lost]
        if {"q$b" ne [dict get $options omit]} {
            lappend lines "vq$b q$b 0 pwl(0 $old ${time}n $old [expr {$time + 0.1}]n $new 1226n $new 1226.1n $last)" "rq$b q$b 0 1meg"
        }
    }

    # sequencer outputs and their routed copy: asleep, header closed at
    # 1207 ns, clamp released at 1210.5 ns, asleep again from 1230 ns
    set clamp [list 0 $vdd 1210.5 $vdd 1210.6 0 1230 0 1230.1 $vdd]
    set header [list 0 $vdd 1207 $vdd 1207.1 0 1235 0 1235.1 $vdd]
    set routed_clamp $clamp
    set routed_header $header
    foreach {time node} [dict get $options routed] {
        set dip [list $time $vdd [expr {$time + 0.1}] 0 [expr {$time + 0.6}] 0 [expr {$time + 0.7}] $vdd]
        if {$node eq "clamp"} {
            set routed_clamp [with_dip $clamp $dip]
        } else {
            set routed_header [with_dip $header $dip]
        }
    }
    foreach {name points} [list clamp $clamp hdr_off $header clamp_routed $routed_clamp hdr_off_routed $routed_header] {
        lappend lines "v$name $name 0 [pwl $points]"
    }

    # PD released at the given time, 100 ps edge
    set release [dict get $options release]
    if {"pd" ne [dict get $options omit]} {
        lappend lines "vpd pd 0 [pwl [list 0 $vdd $release $vdd [expr {$release + 0.1}] 0]]"
    }

    # wordline 10, the periphery rail, bitlines and amplifier inputs
    set glitch [dict get $options glitch]
    lappend lines "vwl10 xcore.wl10 0 pwl(0 0 1231n 0 1231.1n $glitch 1231.3n $glitch 1231.4n 0)" "rwl10 xcore.wl10 0 1meg"
    lappend lines "vsae xcore.sae 0 0"
    foreach {node volts} {xcore.bl0 1.14 xcore.blb0 1.14 xcore.xcol0.xsense_inp 1.13 xcore.xcol0.xsense_inn 1.12} {
        if {$node ne [dict get $options omit]} {
            lappend lines "v$node $node 0 $volts"
        }
    }
    lappend lines "vvddp xcore.vddp 0 pwl(0 0.004 1200n 0.004 1207n 0.004 1209n 1.15)"
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# PWL text of time (ns) and level pairs
proc pwl {points} {
    set text ""
    foreach {time level} $points {
        append text " ${time}n $level"
    }
    return "pwl($text)"
}

# a waveform high at the dip's time with the dip's points put in time order
proc with_dip {points dip} {
    set pairs {}
    foreach {time level} [concat $points $dip] {
        lappend pairs [list $time $level]
    }
    return [concat {*}[lsort -real -index 0 $pairs]]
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
    pick [measure] entry_ok wake_ok q_held retained routed_wrong sleep_flips wake_flips entry_flips
} -result {1 1 1 1 0 0 0 0}

test sleep-1.2 {a cell changes in power-down} -body {
    pick [measure flip sleep] retained wake_ok entry_ok
} -result {0 1 1}

test sleep-1.3 {a cell changes in the wake-up read} -body {
    pick [measure flip wake] retained wake_ok wake_flips entry_ok
} -result {1 0 1 1}

test sleep-1.4 {a cell changes in the entry} -body {
    pick [measure flip entry] retained wake_ok entry_ok entry_flips
} -result {1 1 0 1}

test sleep-2.1 {Q takes the new word before the clock fall of the wake read} -body {
    pick [measure lost 1214] wake_ok q_held
} -result {1 0}

test sleep-2.2 {the wake read returns a wrong word} -body {
    pick [measure woken 0xe1e3] wake_ok wake_q_wrong q_held
} -result {0 1 1}

test sleep-2.3 {a wordline pulse after PD is taken} -body {
    set figures [measure glitch 1.2]
    list {*}[pick $figures entry_ok wake_ok] [expr {abs([dict get $figures entry_wl_peak_mv] - 1200) < 5}]
} -result {0 1 1}

test sleep-3.1 {power-down current of known loads, 1 uA and 0.1 uA} -body {
    set figures [measure]
    list [near [dict get $figures i_pd_ua] 1.1 0.01] [near [dict get $figures i_sequencer_na] 100 1]
} -result {1 1}

test sleep-3.2 {power-down current of known loads, 2.4 uA and 0.5 uA} -body {
    set figures [measure load 500k sequencer_load 2.4meg]
    list [near [dict get $figures i_pd_ua] 2.9 0.02] [near [dict get $figures i_sequencer_na] 500 2]
} -result {1 1}

test sleep-3.3 {current drawn before the clock train is left out} -body {
    near [dict get [measure early_load 400000] i_pd_ua] 1.1 0.01
} -result 1

test sleep-3.4 {wake-edge voltages in mV} -body {
    pick [measure] vddp_wake_mv bl_wake_mv sa_in_wake_mv sa_inb_wake_mv vddp_pd_mv
} -result {1150 1140 1130 1120 4}

test sleep-3.5 {the routed copy differs from the logic at one check each} -body {
    list [pick [measure routed {1209.5 clamp}] routed_wrong] [pick [measure routed {1250.5 hdr}] routed_wrong]
} -result {1 1}

test sleep-3.6 {release delay of the routed header: PD at 1206.65 ns, header at 1207.05 ns} -body {
    near [dict get [measure] hdr_release_ps] 400 5
} -result 1

test sleep-3.7 {an earlier release gives a longer delay, not a shorter one} -body {
    near [dict get [measure release 1206.0] hdr_release_ps] 1000 5
} -result 1

# signoff voids a run whose log has an error line
test sleep-4.1 {a missing amplifier input gives an error line} -body {
    regexp -line {^Error|failed!} [dict get [measure omit xcore.xcol0.xsense_inp] log]
} -result 1

test sleep-4.3 {a missing PD node gives an error line} -body {
    regexp -line {^Error|failed!} [dict get [measure omit pd] log]
} -result 1

test sleep-4.2 {a missing output node gives an error line} -body {
    regexp -line {^Error} [dict get [measure omit q9] log]
} -result 1

cleanupTests
