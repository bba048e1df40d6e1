#!/usr/bin/env tclsh
# N-curve figures after "6T SRAM cell design using CMOS transistor and CNTFET"
# (Anitha N, Srividya P), section "Stability Analysis of SRAM using N_Curve
# Metrics", equation 1.
#
# Each file is one upward sweep of q from 0 V: a header line, then the voltage
# (V) and the current that the sweep source drives into q (A). In that sign a
# curve starts negative and crosses zero rising at A, falling at B and rising
# at C.

proc fail {message} {
    puts stderr "ncurve: $message"
    exit 1
}

proc read_sweep {path} {
    if {![file readable $path]} {
        fail "cannot read $path: no such file or not readable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set points {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {!$header} {
            if {[llength $fields] != 2 || [string is double [lindex $fields 0]]} {
                fail "$path: line $number is not a header of two column names"
            }
            set header 1
            continue
        }
        lassign $fields voltage current
        if {[llength $fields] != 2 || ![string is double -strict $voltage]
                || ![string is double -strict $current]} {
            fail "$path: line $number is not a voltage and a current: '[string range $line 0 60]'"
        }
        if {[llength $points] > 0 && $voltage <= [lindex $points end 0]} {
            fail "$path: line $number: sweep voltage $voltage does not rise; the sweep must run upward from 0 V"
        }
        lappend points [list $voltage $current]
    }

    if {[llength $points] < 20} {
        fail "$path: [llength $points] points, a sweep needs at least 20"
    }
    if {abs([lindex $points 0 0]) > 1e-3} {
        fail "$path: sweep starts at [lindex $points 0 0] V, not at 0 V"
    }
    return $points
}

proc crossing_voltage {v1 i1 v2 i2} {
    if {$i1 == $i2} {
        return $v1
    }
    return [expr {$v1 - $i1 * ($v2 - $v1) / ($i2 - $i1)}]
}

# zero crossings as {voltage direction}, direction 1 rising and -1 falling;
# zero samples are passed over, so a crossing is placed between the nonzero
# samples on either side
proc crossings {points} {
    set found {}
    set last {}
    foreach point $points {
        lassign $point voltage current
        if {$current == 0} {
            continue
        }
        if {$last ne {}} {
            lassign $last lastVoltage lastCurrent
            if {($lastCurrent < 0) != ($current < 0)} {
                set direction [expr {$current > 0 ? 1 : -1}]
                lappend found [list [crossing_voltage $lastVoltage $lastCurrent $voltage $current] $direction]
            }
        }
        set last $point
    }
    return $found
}

proc peak {points low high which} {
    set best {}
    foreach point $points {
        lassign $point voltage current
        if {$voltage < $low || $voltage > $high} {
            continue
        }
        if {$best eq {} || ($which eq "max" && $current > $best)
                || ($which eq "min" && $current < $best)} {
            set best $current
        }
    }
    return $best
}

proc analyse {path} {
    set points [read_sweep $path]

    set start {}
    foreach point $points {
        if {[lindex $point 1] != 0} {
            set start [lindex $point 1]
            break
        }
    }
    if {$start eq {}} {
        fail "$path: current is zero everywhere"
    }
    if {$start > 0} {
        fail "$path: current starts positive; it must be the current into q, which is negative at 0 V (flipped sign?)"
    }

    set found [crossings $points]
    if {[llength $found] < 2} {
        fail "$path: [llength $found] zero crossing(s), A and B are needed (cell not bistable, or sweep cut short)"
    }
    lassign [lindex $found 0] voltageA
    lassign [lindex $found 1] voltageB

    # c is the first rising crossing after b, or the end of the sweep where the
    # curve comes back to zero there
    set dip [peak $points $voltageB [lindex $points end 0] min]
    if {[llength $found] >= 3} {
        set voltageC [lindex $found 2 0]
    } elseif {abs([lindex $points end 1]) <= 0.02 * abs($dip)} {
        set voltageC [lindex $points end 0]
    } else {
        fail "$path: no crossing C after B at [format %.3f $voltageB] V, the curve ends at [lindex $points end 1] A (sweep cut short?)"
    }

    return [dict create A $voltageA B $voltageB C $voltageC end [lindex $points end 0] \
        hump [peak $points $voltageA $voltageB max] dip [peak $points $voltageB $voltageC min]]
}

if {$argc != 2} {
    fail "usage: ncurve.tcl READ_DAT WRITE_DAT"
}
lassign $argv readPath writePath

set read [analyse $readPath]
set write [analyse $writePath]

if {abs([dict get $read end] - [dict get $write end]) > 1e-3} {
    fail "sweeps end at [dict get $read end] V and [dict get $write end] V; one of them is cut short"
}

puts [format "svnm_mv = %.2f" [expr {1e3 * ([dict get $read B] - [dict get $read A])}]]
puts [format "sinm_ua = %.3f" [expr {1e6 * [dict get $read hump]}]]
puts [format "wtv_mv = %.2f" [expr {1e3 * ([dict get $write C] - [dict get $write B])}]]
puts [format "wti_ua = %.3f" [expr {1e6 * [dict get $write dip]}]]
