package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches wake_measure.inc]
source [file join $here deck.tcl]

# The checks of the late wake-up bench are fed synthetic nodes on its
# timeline: RST_N released at 29 ns, the reset read of word 12 at R1 = 30 ns,
# word 3 read at 40 ns, PD from 46 ns to its release at 354 ns, and the
# wake-up read of word 12 at R' = 355 ns.

set vdd 1.2
set start 0x0f0f
set stored [word 12]
set held [word 3]

# options: flip {reset sleep} (cell 3_7 changes at that part's time), back ns
# (the flipped cell returns then), first word (the reset read), held word
# (from R2's read), lost ns (Q leaves the held word), woken word (the wake-up
# read), omit node
proc deck {path args} {
    global vdd start stored held measure
    set options [dict merge [list flip {} back {} first $stored held $held lost 361 \
        woken $stored omit {}] $args]
    set lines [list "known-answer deck of the late wake-up checks"]
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"

    # cells hold the stored words; cell 3_7 changes where told
    set at [dict create reset 20 sleep 200]
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set level [expr {(([word $r] >> $c) & 1) * $vdd}]
            set node xcore.xarray.xc${r}_${c}_q
            if {$node eq [dict get $options omit]} {
                continue
            }
            set source "v$r.$c $node 0 $level"
            if {$r == 3 && $c == 7} {
                foreach part [dict get $options flip] {
                    set time [dict get $at $part]
                    set points [list 0 $level $time $level [expr {$time + 0.1}] [expr {$vdd - $level}]]
                    set back [dict get $options back]
                    if {$back ne ""} {
                        lappend points $back [expr {$vdd - $level}] [expr {$back + 0.1}] $level
                    }
                    set source "v$r.$c $node 0 [pwl $points]"
                }
            }
            lappend lines $source "r$r.$c $node 0 1meg"
        }
    }

    # Q: 0x0f0f, the reset read from 36 ns, the held word from 46 ns, the
    # woken word from the time the held word is lost
    set lost [dict get $options lost]
    for {set b 0} {$b < 16} {incr b} {
        if {"q$b" eq [dict get $options omit]} {
            continue
        }
        set levels {}
        foreach name {start first held woken} {
            set value [expr {$name eq "start" ? $start : [dict get $options $name]}]
            lappend levels [expr {(($value >> $b) & 1) * $vdd}]
        }
        lassign $levels old first last woken
        set points [list 0 $old 36 $old 36.1 $first 46 $first 46.1 $last $lost $last [expr {$lost + 0.1}] $woken]
        lappend lines "vq$b q$b 0 [pwl $points]" "rq$b q$b 0 1meg"
    }

    # RST_N crosses vdd/2 at 29.05 ns, PD at 46.05 and 354.05 ns; VDDP is
    # flat at 250 mV over the reset release, 1050 mV over R1, 600 mV over
    # the PD release and 900 mV over R'
    set sources [dict create \
        rst_n {0 0 29 0 29.1 1.2} \
        pd {0 0 46 0 46.1 1.2 354 1.2 354.1 0} \
        xcore.vddp {0 0 28.5 0.25 29.6 0.25 29.9 1.05 30.5 1.05 31 1.2 200 1.2 350 0.6 354.5 0.6 354.9 0.9 355.5 0.9 356 1.2}]
    dict for {node points} $sources {
        if {$node ne [dict get $options omit]} {
            lappend lines "v$node $node 0 [pwl $points]" "r$node $node 0 1meg"
        }
    }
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

proc measure {args} {
    run_deck wake_known.sp deck {*}$args
}

proc pick {figures args} {
    set result {}
    foreach name $args {
        lappend result [expr {round([dict get $figures $name])}]
    }
    return $result
}

test wake-1.1 {both reads right, Q held, no cell changes} -body {
    pick [measure] reset_ok sleep_ok reset_q_wrong last_q_wrong held_q_lost wake_q_wrong reset_flips sleep_flips
} -result {1 1 0 0 0 0 0 0}

test wake-1.2 {the reset read returns one wrong bit} -body {
    pick [measure first [expr {$stored ^ 0x0100}]] reset_ok reset_q_wrong sleep_ok
} -result {0 1 1}

test wake-1.3 {the wake-up read returns the held word 0x6969} -body {
    pick [measure woken $held] sleep_ok wake_q_wrong held_q_lost reset_ok
} -result {0 16 0 1}

test wake-1.4 {Q leaves the held word before the clock fall of the wake-up read} -body {
    pick [measure lost 358] sleep_ok held_q_lost wake_q_wrong reset_ok
} -result {0 16 0 1}

test wake-1.5 {the read before power-down returns one wrong bit} -body {
    pick [measure held [expr {$held ^ 0x0001}]] sleep_ok last_q_wrong held_q_lost reset_ok
} -result {0 1 1 1}

test wake-2.1 {a cell changes in the reset wake-up} -body {
    pick [measure flip reset] reset_ok reset_flips sleep_ok sleep_flips
} -result {0 1 1 0}

test wake-2.2 {a cell changes in the sleep} -body {
    pick [measure flip sleep] reset_ok reset_flips sleep_ok sleep_flips
} -result {1 0 0 1}

test wake-2.3 {a cell that changes and returns within the sleep counts} -body {
    pick [measure flip sleep back 250] sleep_ok sleep_flips reset_ok
} -result {0 1 1}

test wake-3.1 {VDDP in mV at the releases, at R1 and at R'} -body {
    set figures [measure]
    set result {}
    foreach {name value} {vddp_reset_release_mv 250 vddp_reset_rise_mv 1050 vddp_wake_release_mv 600 vddp_wake_rise_mv 900} {
        lappend result [near [dict get $figures $name] $value 1]
    }
    set result
} -result {1 1 1 1}

# signoff voids a run whose log has an error line; the figures must not
# appear either
test wake-4.1 {a missing output node gives an error line and no figure} -body {
    set figures [measure omit q9]
    list [regexp -line {^Error} [dict get $figures log]] [dict exists $figures reset_ok] [dict exists $figures sleep_ok]
} -result {1 0 0}

test wake-4.2 {a missing cell node gives an error line and no figure} -body {
    set figures [measure omit xcore.xarray.xc12_5_q]
    list [regexp -line {^Error} [dict get $figures log]] [dict exists $figures reset_ok] [dict exists $figures sleep_ok]
} -result {1 0 0}

test wake-4.3 {a missing PD node gives an error line and no release voltage} -body {
    set figures [measure omit pd]
    list [regexp -line {^Error|failed!} [dict get $figures log]] [dict exists $figures vddp_wake_release_mv]
} -result {1 0}

cleanupTests
