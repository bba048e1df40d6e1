package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set measure [file join [file dirname $here] benches rowdec_measure.inc]
source [file join $here deck.tcl]

# The checks of the row decoder bench are fed synthetic nodes on its
# timeline: WLEN high from 1 to 3 ns (word 0) and from 5 to 7 ns (word 15),
# CLAMP and sleep from 8 to 13 ns. Edges take 0.1 ns, so WLEN is at vdd/2
# at 1.05 and 5.05 ns, and a wordline is at 90 % of vdd 0.09 ns after it
# starts to rise.

set vdd 1.2

# options: rise0 and rise15 {ns from WLEN at vdd/2 to the addressed
# wordline at 90 %, or never}, pulse {node start end volts ...} (more
# plateaus), omit node
proc deck {path args} {
    global vdd measure
    set options [dict merge {rise0 0.12 rise15 0.12 pulse {} omit {}} $args]
    set lines [list "known-answer deck of the row decoder checks"]
    lappend lines "vref vref 0 $vdd" "rref vref 0 1meg"
    lappend lines "vwlen wlen 0 pwl(0 0 1n 0 1.1n $vdd 3n $vdd 3.1n 0 5n 0 5.1n $vdd 7n $vdd 7.1n 0)"

    set plateaus [dict create]
    foreach {node start} [list wl0 1.0 wl15 5.0] key {rise0 rise15} {
        set delay [dict get $options $key]
        if {$delay ne "never"} {
            dict lappend plateaus $node [list [expr {$start + 0.05 + $delay - 0.09}] [expr {$start + 2.1}] $vdd]
        }
    }
    foreach {node start end volts} [dict get $options pulse] {
        dict lappend plateaus $node [list $start $end $volts]
    }

    for {set k 0} {$k < 16} {incr k} {
        set node wl$k
        if {$node eq [dict get $options omit]} {
            continue
        }
        set points "0 0"
        if {[dict exists $plateaus $node]} {
            foreach plateau [lsort -real -index 0 [dict get $plateaus $node]] {
                lassign $plateau start end volts
                append points " ${start}n 0 [expr {$start + 0.1}]n $volts ${end}n $volts [expr {$end + 0.1}]n 0"
            }
        }
        lappend lines "v$node $node 0 pwl($points)" "r$node $node 0 1meg"
    }
    lappend lines ".include $measure" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc measure {args} {
    run_deck rowdec_known.sp deck {*}$args
}

proc pick {figures args} {
    set result {}
    foreach name $args {
        lappend result [format %.3f [dict get $figures $name]]
    }
    return $result
}

test rowdec-1.1 {both words on time: the later rise sets the figure} -body {
    pick [measure rise0 0.12 rise15 0.20] wl_rise rise0_ns rise15_ns wrong_rows unclamped
} -result {0.200 0.120 0.200 0.000 0.000}

test rowdec-1.2 {the later rise in word 0} -body {
    pick [measure rise0 0.25 rise15 0.10] wl_rise rise0_ns rise15_ns
} -result {0.250 0.250 0.100}

test rowdec-1.3 {a wordline up before WLEN reads negative} -body {
    pick [measure rise0 -0.30 rise15 0.10] rise0_ns
} -result -0.300

test rowdec-1.4 {a wordline that never rises fails the figure} -body {
    expr {[dict get [measure rise15 never] wl_rise] > 1e6}
} -result 1

# a wrong wordline adds 1000 ns, which fails any sensible limit
test rowdec-2.1 {another row up in the first read} -body {
    pick [measure pulse {wl5 1.2 2.5 0.8}] wrong_rows unclamped wl_rise
} -result {1.000 0.000 1000.120}

test rowdec-2.2 {word 0 still up in the second read} -body {
    pick [measure pulse {wl0 5.5 6.5 1.2}] wrong_rows wl_rise
} -result {1.000 1000.120}

test rowdec-2.3 {word 15 up in the first read} -body {
    pick [measure pulse {wl15 1.5 2.0 0.7}] wrong_rows
} -result 1.000

test rowdec-2.4 {a glitch under vdd/2 is no error} -body {
    pick [measure pulse {wl9 1.5 2.0 0.5}] wrong_rows wl_rise
} -result {0.000 0.120}

test rowdec-3.1 {a wordline rising while clamped} -body {
    pick [measure pulse {wl3 11.5 12.0 0.2}] unclamped wrong_rows wl_rise
} -result {1.000 0.000 1000.120}

test rowdec-3.2 {a clamped wordline under vdd/10} -body {
    pick [measure pulse {wl3 11.5 12.0 0.1}] unclamped
} -result 0.000

# signoff voids a run whose log has an error line
test rowdec-4.1 {a missing wordline gives an error line} -body {
    regexp -line {^Error} [dict get [measure omit wl7] log]
} -result 1

cleanupTests
