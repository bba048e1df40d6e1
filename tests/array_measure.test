package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches array_measure.inc]
source [file join $here deck.tcl]

# The checks of the array bench are fed synthetic nodes on its timeline:
# read 0 from 1 ns with SAE at 6 ns, read 1 from 11 ns with SAE at 16 ns,
# word 0 holding 0 and word 15 holding 1 in columns 0 and 15.

set vdd 1.2

# options: q0 and q15 {level at read 0, level at read 1, ns of the change},
# low {column read volts} (the falling bitline at each SAE rise; the other
# stays at vdd), swap {column read} (BL and BLB exchanged there), flip
# {cell ns} (that cell changes), omit node
proc deck {path args} {
    global vdd measure
    set options [dict merge {q0 {0 1 17.5} q15 {0 1 17.5} low {} swap {} flip {} omit {}} $args]
    set lines [list "known-answer deck of the array checks"]
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"

    # Q starts wrong and takes the first read's level at 7.5 ns
    foreach node {q0 q15} {
        lassign [dict get $options $node] first second change
        set start [expr {(1 - $first) * $vdd}]
        set points "0 $start 7.5n $start 7.6n [expr {$first * $vdd}] ${change}n [expr {$first * $vdd}] [expr {$change + 0.1}]n [expr {$second * $vdd}]"
        if {$node ne [dict get $options omit]} {
            lappend lines "v$node $node 0 pwl($points)" "r$node $node 0 1meg"
        }
    }

    # bitlines: the side of the stored 0 falls to its level before each
    # SAE rise, a default of 0.4 V below vdd
    foreach column {0 15} {
        set levels {}
        foreach read {0 1} {
            set level [expr {$vdd - 0.4}]
            foreach {key value} [dict get $options low] {
                if {$key eq "$column $read"} { set level $value }
            }
            set falling [expr {$read == 0 ? "bl" : "blb"}]
            if {"$column $read" in [dict get $options swap]} {
                set falling [expr {$falling eq "bl" ? "blb" : "bl"}]
            }
            dict set levels $read $falling $level
        }
        foreach side {bl blb} {
            set points "0 $vdd"
            foreach read {0 1} {
                set base [expr {10 * $read + 1}]
                set level $vdd
                if {[dict exists $levels $read $side]} {
                    set level [dict get $levels $read $side]
                }
                append points " ${base}.5n $vdd [expr {$base + 1}]n $level [expr {$base + 5.5}]n $level [expr {$base + 5.6}]n $vdd"
            }
            lappend lines "v$side$column $side$column 0 pwl($points)"
        }
    }

    # the four read cells: 0 in word 0, 1 in word 15
    foreach cell {0_0 0_15 15_0 15_15} level {0 0 1 1} {
        set node xcore.xarray.xc${cell}_q
        set volts [expr {$level * $vdd}]
        set source "v$cell $node 0 $volts"
        foreach {key time} [dict get $options flip] {
            if {$key eq $cell} {
                set source "v$cell $node 0 pwl(0 $volts ${time}n $volts [expr {$time + 0.1}]n [expr {$vdd - $volts}])"
            }
        }
        lappend lines $source "r$cell $node 0 1meg"
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck array_known.sp deck {*}$args
}

proc pick {figures args} {
    set result {}
    foreach name $args {
        lappend result [expr {round([dict get $figures $name])}]
    }
    return $result
}

test array-1.1 {both reads right: no error} -body {
    pick [measure] errors q_errors cell_flips
} -result {0 0 0}

test array-1.2 {column 0 reads 0 in both reads} -body {
    pick [measure q0 {0 0 17.5}] errors q_errors cell_flips
} -result {1 1 0}

test array-1.3 {column 15 reads 1 in both reads} -body {
    pick [measure q15 {1 1 17.5}] errors q_errors
} -result {1 1}

test array-1.4 {a Q that changes after its window} -body {
    pick [measure q0 {0 1 20.8}] errors q_errors
} -result {1 1}

test array-1.5 {a Q that leaves the first read's level inside its window} -body {
    pick [measure q15 {0 1 9.8}] errors q_errors
} -result {1 1}

test array-2.1 {a stored 0 lost in the second read} -body {
    pick [measure flip {0_0 12}] errors q_errors cell_flips
} -result {1 0 1}

test array-2.2 {a stored 1 lost in the first read} -body {
    pick [measure flip {15_15 3}] errors q_errors cell_flips
} -result {1 0 1}

# the smallest split sets the figure, whichever read and column it is in
test array-3.1 {splits of 400 mV} -body {
    pick [measure] split_mv
} -result 400

test array-3.2 {the smallest split in the first read of column 0} -body {
    pick [measure low {{0 0} 0.9 {15 1} 1.05}] split_mv
} -result 150

test array-3.3 {the smallest split in the second read of column 15} -body {
    pick [measure low {{0 0} 1.05 {15 1} 0.9}] split_mv
} -result 150

test array-3.4 {a split against the stored bit reads negative} -body {
    pick [measure swap {{15 0}}] split_mv
} -result -400

# signoff voids a run whose log has an error line
test array-4.1 {a missing output node gives an error line} -body {
    regexp -line {^Error} [dict get [measure omit q15] log]
} -result 1

cleanupTests
