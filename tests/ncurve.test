package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set extractor [file join [file dirname $here] tools ncurve.tcl]
set cases [file join $here cases]

# status, stdout and stderr of one extractor run
proc extract {readName writeName} {
    global extractor cases
    set outputFile [makeFile {} ncurve_stdout.txt]
    set errorFile [makeFile {} ncurve_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $extractor [file join $cases $readName] \
            [file join $cases $writeName] > $outputFile 2> $errorFile} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach name [list $outputFile $errorFile] {
        set channel [open $name r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    removeFile ncurve_stdout.txt
    removeFile ncurve_stderr.txt
    return $result
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# synthetic curves
test ncurve-1.1 {four figures, in order, nothing else} -body {
    lassign [extract read.dat write.dat] status output errors
    list $status [lmap line [split $output \n] {lindex $line 0}] $errors
} -result {0 {svnm_mv sinm_ua wtv_mv wti_ua} {}}

test ncurve-1.2 {svnm is B minus A of the read curve} -body {
    set values [figures [lindex [extract read.dat write.dat] 1]]
    near [dict get $values svnm_mv] 400.0 1.0
} -result 1

test ncurve-1.3 {sinm is the positive peak between A and B} -body {
    set values [figures [lindex [extract read.dat write.dat] 1]]
    near [dict get $values sinm_ua] 100.0 0.5
} -result 1

test ncurve-1.4 {wtv is C minus B of the write curve, with C at the last point} -body {
    set values [figures [lindex [extract read.dat write.dat] 1]]
    near [dict get $values wtv_mv] 500.0 1.0
} -result 1

test ncurve-1.5 {wti is the negative peak between B and C} -body {
    set values [figures [lindex [extract read.dat write.dat] 1]]
    near [dict get $values wti_ua] -20.0 0.1
} -result 1

# sign convention of the bench: current into q, negative at 0 V. The files
# bench_read.dat and bench_write.dat are the wrdata output of benches/ncurve.sp
# at tt with no mismatch; the other sweeps are written by make_cases.tcl.
test ncurve-2.1 {bench sweep at tt is accepted and reads as a stable cell} -body {
    lassign [extract bench_read.dat bench_write.dat] status output errors
    set values [figures $output]
    list $status [expr {[dict get $values svnm_mv] > 100}] [expr {[dict get $values sinm_ua] > 0}] \
        [expr {[dict get $values wti_ua] < -5}]
} -result {0 1 1 1}

test ncurve-2.2 {bench read sweep starts with current out of q} -body {
    set channel [open [file join $cases bench_read.dat] r]
    gets $channel
    gets $channel line
    close $channel
    expr {[lindex $line 1] < 0}
} -result 1

# faults that must stop the extractor
test ncurve-3.1 {flipped current sign in the read file} -body {
    lassign [extract read_flipped.dat write.dat] status output errors
    list $status $output [string match *flipped* $errors]
} -result {1 {} 1}

test ncurve-3.2 {flipped current sign in the write file} -body {
    lassign [extract read.dat write_flipped.dat] status output errors
    list $status $output [string match *flipped* $errors]
} -result {1 {} 1}

test ncurve-3.3 {sweep in reverse order is rejected} -body {
    lassign [extract read_reversed.dat write.dat] status output errors
    list $status $output [string match {*does not rise*} $errors]
} -result {1 {} 1}

test ncurve-3.4 {sweep cut short between B and C} -body {
    lassign [extract read_truncated.dat write.dat] status output errors
    list $status $output [string match {*no crossing C*} $errors]
} -result {1 {} 1}

test ncurve-3.5 {sweep cut inside its last line} -body {
    lassign [extract read_cut_line.dat write.dat] status output errors
    list $status $output [string match {*line 602 is not a voltage and a current*} $errors]
} -result {1 {} 1}

test ncurve-3.6 {curve with a single crossing} -body {
    lassign [extract read_one_crossing.dat write.dat] status output errors
    list $status $output [string match {*1 zero crossing*} $errors]
} -result {1 {} 1}

test ncurve-3.7 {missing file} -body {
    lassign [extract read.dat no_such_file.dat] status output errors
    list $status $output [string match {*cannot read*no_such_file.dat*} $errors]
} -result {1 {} 1}

test ncurve-3.8 {garbled file} -body {
    lassign [extract read_garbled.dat write.dat] status output errors
    list $status $output [string match {*line 52 is not a voltage and a current*} $errors]
} -result {1 {} 1}

test ncurve-3.9 {sweeps that end at different voltages} -body {
    lassign [extract read.dat $shortWrite] status output errors
    list $status $output [string match {*cut short*} $errors]
} -setup {
    set source [open [file join $cases write.dat] r]
    set lines [lrange [split [read $source] \n] 0 595]
    close $source
    set shortWrite [makeFile [join $lines \n] write_short.dat]
} -cleanup {
    removeFile write_short.dat
} -result {1 {} 1}

cleanupTests
