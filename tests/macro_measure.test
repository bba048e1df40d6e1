package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches macro_measure.inc]
source [file join $here deck.tcl]

# The measurement of the macro bench is fed synthetic waveforms on the nodes it
# reads: words of the nine cycles on q0..q15, SAE, the bitlines, WL0, VDDP, and
# a resistor on the supply. Defaults give every bit valid at R + 6.0 ns, SAE at
# R + 5.4 ns, a split of 1000 mV and a bitline ramp of 1 V/ns in cycle 3.

set vdd 1.2
set words {21845 43690 21845 43690 21845 43690 21845 43690 43690}
set reads {0 0 1 1 1 1 1 0 1}

proc bit {word b} {
    expr {($word >> $b) & 1}
}

# PWL text of a list of time and level pairs, times in ns
proc pwl {points} {
    set text ""
    foreach {time level} $points {
        append text " [format %.4fn $time] $level"
    }
    return "pwl($text)"
}

# options: valid {cycle bit time}, split {cycle bit mV}, wrong {cycle bit}, wordline on or off,
# omit {node}, sae_delay ns, vref volts, ramp ns of the bitline fall, ramp15 ns of the fall of
# bit 15 in cycle 3, side that falls in cycle 3 in column 0 (complement, as word 0x5555 stores
# it, or true)
proc deck {path args} {
    global vdd words reads measure
    set options [dict merge {valid {} split {} wrong {} omit {} sae_delay 5.4 vref 1.2 wordline on ramp 1.2 ramp15 {} side complement} $args]
    set lines [list "known-answer deck of the macro measurement"]
    lappend lines "vvdd vdd 0 $vdd" "rload vdd 0 6k"
    lappend lines "vref vref 0 [dict get $options vref]" "rref vref 0 1meg"

    # outputs: each bit moves to its word at R + 6.0 ns unless told otherwise
    for {set b 0} {$b < 16} {incr b} {
        set level 0
        set points [list 0 0]
        for {set k 0} {$k < 9} {incr k} {
            set rise [expr {10.0 * ($k + 1)}]
            set next [bit [lindex $words $k] $b]
            if {[dict exists [dict get $options wrong] "$k $b"]} {
                set next $level
            }
            set at 6.0
            foreach {key time} [dict get $options valid] {
                if {$key eq "$k $b"} { set at $time }
            }
            if {$next != $level} {
                lappend points [expr {$rise + $at - 0.05}] [expr {$level * $vdd}] \
                    [expr {$rise + $at + 0.05}] [expr {$next * $vdd}]
                set level $next
            }
        }
        if {"q$b" ne [dict get $options omit]} {
            lappend lines "vq$b q$b 0 [pwl $points]" "rq$b q$b 0 1meg"
        }
    }

    # sense enable, a 1.5 ns pulse in every cycle
    set points [list 0 0]
    for {set k 0} {$k < 9} {incr k} {
        set start [expr {10.0 * ($k + 1) + [dict get $options sae_delay]}]
        lappend points [expr {$start - 0.05}] 0 [expr {$start + 0.05}] $vdd \
            [expr {$start + 1.45}] $vdd [expr {$start + 1.55}] 0
    }
    if {"xcore.sae" ne [dict get $options omit]} {
        lappend lines "vsae xcore.sae 0 [pwl $points]" "rsae xcore.sae 0 1meg"
    }

    # bitlines: the side that falls ramps down by the split from R + 0.3 ns
    # to R + 1.5 ns, holds, and is precharged from R + 7.0 ns
    for {set b 0} {$b < 16} {incr b} {
        set true [list 0 $vdd]
        set complement [list 0 $vdd]
        for {set k 0} {$k < 9} {incr k} {
            set rise [expr {10.0 * ($k + 1)}]
            set split 1000
            if {$k == 2 && ($b == 0 || $b == 15)} { set split 1200 }
            foreach {key value} [dict get $options split] {
                if {$key eq "$k $b"} { set split $value }
            }
            set bottom [expr {$vdd - $split / 1000.0}]
            set length [dict get $options ramp]
            if {$k == 2 && $b == 15 && [dict get $options ramp15] ne ""} {
                set length [dict get $options ramp15]
            }
            set ramp [list [expr {$rise + 0.3}] $vdd [expr {$rise + 0.3 + $length}] $bottom \
                [expr {$rise + 7.0}] $bottom [expr {$rise + 7.1}] $vdd]
            set flat [list [expr {$rise + 0.3}] $vdd [expr {$rise + 7.1}] $vdd]
            set falls [bit [lindex $words $k] $b]
            if {$k == 2 && $b == 0 && [dict get $options side] eq "true"} {
                set falls 0
            }
            if {$falls} {
                lappend complement {*}$ramp
                lappend true {*}$flat
            } else {
                lappend true {*}$ramp
                lappend complement {*}$flat
            }
        }
        lappend lines "vbl$b xcore.bl$b 0 [pwl $true]" "rbl$b xcore.bl$b 0 1meg"
        lappend lines "vblb$b xcore.blb$b 0 [pwl $complement]" "rblb$b xcore.blb$b 0 1meg"
    }

    # word 0 is accessed in cycles 1, 3, 5, 7, 8 and 9
    set points [list 0 0]
    foreach k {0 2 4 6 7 8} {
        if {[dict get $options wordline] eq "off"} { break }
        set rise [expr {10.0 * ($k + 1)}]
        lappend points [expr {$rise + 0.25}] 0 [expr {$rise + 0.35}] $vdd \
            [expr {$rise + 4.95}] $vdd [expr {$rise + 5.05}] 0
    }
    lappend lines "vwl0 xcore.wl0 0 [pwl $points]" "rwl0 xcore.wl0 0 1meg"

    # one dip of the periphery rail to 1.1 V
    lappend lines "vvddp xcore.vddp 0 [pwl {0 1.2 55.0 1.2 55.5 1.1 56.0 1.2}]" "rvddp xcore.vddp 0 1meg"

    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck macro_known.sp deck {*}$args
}

test macro-1.1 {right words give no error} -body {
    dict get [measure] errors
} -result 0.000000e+00

test macro-1.2 {one bit left at its old value in cycle 7 counts one error} -body {
    expr {int([dict get [measure wrong {{6 5} 1}] errors])}
} -result 1

test macro-1.3 {access is the latest valid bit of any read, late bit in cycle 5} -body {
    set figures [measure valid {{4 3} 6.6 {5 12} 6.3}]
    list [near [dict get $figures t_access_ns] 6.6 0.06] [near [dict get $figures t_sae_q_ns] 1.2 0.06]
} -result {1 1}

test macro-1.4 {access is the latest valid bit of any read, late bit in cycle 6} -body {
    set figures [measure valid {{4 3} 6.3 {5 12} 6.6}]
    list [near [dict get $figures t_access_ns] 6.6 0.06] [near [dict get $figures t_sae_q_ns] 1.2 0.06]
} -result {1 1}

test macro-1.5 {a late write-through bit is not a read access} -body {
    near [dict get [measure valid {{1 4} 7.5}] t_access_ns] 6.0 0.06
} -result 1

test macro-1.6 {sae to q follows the rising edge of sae} -body {
    near [dict get [measure sae_delay 5.8] t_sae_q_ns] 0.2 0.06
} -result 1

test macro-2.1 {split is the smallest of any read, smaller one in cycle 4} -body {
    near [dict get [measure split {{3 2} 250 {6 9} 300}] split_mv] 250 5
} -result 1

test macro-2.2 {split is the smallest of any read, smaller one in cycle 7} -body {
    near [dict get [measure split {{3 2} 300 {6 9} 250}] split_mv] 250 5
} -result 1

test macro-2.3 {split of a write cycle is left out} -body {
    near [dict get [measure split {{1 6} 150}] split_mv] 1000 5
} -result 1

test macro-3.1 {supply power, bitline fall and lowest vddp} -body {
    set figures [measure]
    list [near [dict get $figures p_active_uw] 240 2] \
        [near [dict get $figures slope_mv_ns] -1000 20] \
        [near [dict get $figures t_half_ns] 0.6 0.02] \
        [near [dict get $figures vddp_min_mv] 1100 2]
} -result {1 1 1 1}

test macro-3.3 {a bitline fall twice as slow halves the slope and doubles t_half} -body {
    set figures [measure ramp 2.4]
    list [near [dict get $figures slope_mv_ns] -500 10] [near [dict get $figures t_half_ns] 1.2 0.02]
} -result {1 1}

test macro-3.6 {t_half is the slower of columns 0 and 15, column 15 slower} -body {
    set figures [measure ramp15 2.4]
    list [near [dict get $figures t_half_ns] 1.2 0.02] [near [dict get $figures t_half_col0_ns] 0.6 0.02] \
        [near [dict get $figures t_half_col15_ns] 1.2 0.02] [near [dict get $figures slope_col15_mv_ns] -500 10]
} -result {1 1 1 1}

test macro-3.7 {t_half is the slower of columns 0 and 15, column 0 slower} -body {
    set figures [measure ramp 2.4 ramp15 1.2]
    list [near [dict get $figures t_half_ns] 1.2 0.02] [near [dict get $figures t_half_col15_ns] 0.6 0.02]
} -result {1 1}

test macro-3.4 {the true bitline falling is measured the same way} -body {
    set figures [measure side true]
    list [near [dict get $figures slope_mv_ns] -1000 20] [near [dict get $figures t_half_ns] 0.6 0.02]
} -result {1 1}

test macro-3.5 {a bitline that never falls gives the end of the phase and no slope} -body {
    set figures [measure split {{2 0} 0}]
    list [near [dict get $figures t_half_ns] 4.7 0.02] [expr {abs([dict get $figures slope_mv_ns]) < 1e-3}]
} -result {1 1}

test macro-3.2 {a wordline that never rises still prints the errors} -body {
    set figures [measure wrong {{2 0} 1} wordline off]
    list [expr {int([dict get $figures errors])}] [regexp -line {^Error} [dict get $figures log]]
} -result {1 0}

# signoff voids a run whose log has an error line
test macro-4.1 {missing sense-enable node gives an error line} -body {
    set figures [measure omit xcore.sae]
    regexp -line {^Error} [dict get $figures log]
} -result 1

test macro-4.2 {missing output node gives an error line} -body {
    set figures [measure omit q7]
    regexp -line {^Error} [dict get $figures log]
} -result 1

test macro-4.3 {a supply reference of twice vdd reads every one as a zero} -body {
    expr {int([dict get [measure vref 2.4] errors])}
} -result 72

cleanupTests
