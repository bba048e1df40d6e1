package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set kitrulesScript [file join [file dirname $here] tools kitrules.tcl]
set cases [file join $here cases]

# status, stdout and stderr of one run; the layout is a case name or a path
proc kitrules_run {layout args} {
    global kitrulesScript cases
    if {[file pathtype $layout] ne "absolute"} {
        set layout [file join $cases $layout]
    }
    set outputFile [makeFile {} kitrules_stdout.txt]
    set errorFile [makeFile {} kitrules_stderr.txt]
    set command [list [info nameofexecutable] $kitrulesScript $layout {*}$args]
    if {[info exists ::kitrulesEnvironment]} {
        set command [list /usr/bin/env {*}$::kitrulesEnvironment {*}$command]
    }
    set status 0
    if {[catch {exec {*}$command > $outputFile 2> $errorFile} message options]} {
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
    removeFile kitrules_stdout.txt
    removeFile kitrules_stderr.txt
    return $result
}

# {worst x y needs verdict} of one printed row
proc kitrules_row {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name +worst (\\S+) um at \\((\\S+), (\\S+)\\), (?:needs|limit) (\\S+) um.*: (pass|fail)$" \
                $line -> worst x y needs verdict]} {
            return [list $worst $x $y $needs $verdict]
        }
    }
    return {}
}

proc kitrules_rounded {values} {
    lmap value $values {
        if {[string is double -strict $value]} {format %.3f $value} else {set value}
    }
}

# every layout case file is written by cases/kitrules_cases.tcl

# lu.b, known answers
test kitrules-1.1 {N+ area 17 um from the tie passes; uncontacted p+ and N+ in NWell are ignored} -body {
    lassign [kitrules_run kitrules_lu_near.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output LU.b]] $errors
} -result {0 {17.029 18.000 2.000 20.000 pass} {}}

test kitrules-1.2 {N+ area 24 um from the tie fails} -body {
    lassign [kitrules_run kitrules_lu_far.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output LU.b]] [string match {*result: 1 violation*} $output]
} -result {1 {24.021 25.000 2.000 20.000 fail} 1}

test kitrules-1.3 {worst point lies between two ties, not at a corner} -body {
    lassign [kitrules_run kitrules_lu_middle.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output LU.b]]
} -result {0 {14.036 15.000 2.000 20.000 pass}}

test kitrules-1.4 {farther of two N+ areas on the right} -body {
    lassign [kitrules_run kitrules_lu_right.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output LU.b]]
} -result {0 {15.033 36.000 2.000 20.000 pass}}

test kitrules-1.5 {farther of two N+ areas on the left} -body {
    lassign [kitrules_run kitrules_lu_left.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output LU.b]]
} -result {0 {15.033 5.000 2.000 20.000 pass}}

test kitrules-1.6 {N+ with no contacted tie at all fails} -body {
    lassign [kitrules_run kitrules_lu_notie.mag] status output errors
    list $status [string match {*LU.b*no substrate tie*fail*} $output]
} -result {1 1}

test kitrules-1.7 {CIF of another scale gives the same microns} -body {
    lassign [kitrules_run kitrules_scale.cif] status output errors
    list $status [kitrules_rounded [kitrules_row $output LU.b]]
} -result {0 {12.000 13.000 0.000 20.000 pass}}

# metal1, 0.22 um beside a line wider than 0.3 um
test kitrules-2.1 {0.25 um beside a 0.5 um line passes} -body {
    lassign [kitrules_run kitrules_m1_pass.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal1]]
} -result {0 {0.250 10.625 2.500 0.220 pass}}

test kitrules-2.2 {0.2 um beside a 0.5 um line fails} -body {
    lassign [kitrules_run kitrules_m1_fail.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal1]]
} -result {1 {0.200 10.600 2.500 0.220 fail}}

test kitrules-2.3 {wide line on the left of the nearer narrow line} -body {
    lassign [kitrules_run kitrules_m1_wide_left.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal1]]
} -result {0 {0.230 10.615 2.500 0.220 pass}}

test kitrules-2.4 {wide line on the right of the nearer narrow line} -body {
    lassign [kitrules_run kitrules_m1_wide_right.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal1]]
} -result {0 {0.230 9.885 2.500 0.220 pass}}

test kitrules-2.5 {space across horizontal lines} -body {
    lassign [kitrules_run kitrules_m1_across.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal1]]
} -result {1 {0.200 12.500 10.600 0.220 fail}}

test kitrules-2.6 {a 0.3 um line and a 1 um run are not wide and long enough} -body {
    lassign [kitrules_run kitrules_m1_below.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal1]]
} -result {0 {9.340 15.330 2.500 0.220 pass}}

# metal2 to metal5, 0.24 um beside a line wider than 0.39 um; 0.6 um at 10 um
test kitrules-3.1 {Metal3 0.26 um beside a 0.4 um line passes, a 0.39 um line is not wide} -body {
    lassign [kitrules_run kitrules_m3_pass.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal3]] [string match {*Metal2 *not drawn*} $output]
} -result {0 {0.260 10.530 2.500 0.240 pass} 1}

test kitrules-3.2 {Metal3 0.22 um beside a 0.4 um line fails} -body {
    lassign [kitrules_run kitrules_m3_fail.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal3]]
} -result {1 {0.220 10.510 2.500 0.240 fail}}

test kitrules-3.3 {Metal2 0.5 um beside a 12 um plate over 12 um fails} -body {
    lassign [kitrules_run kitrules_m2_ten_fail.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal2]] [string match {*over 12.000 um (M2.f)*} $output]
} -result {1 {0.500 22.250 7.000 0.600 fail} 1}

test kitrules-3.4 {Metal2 0.65 um beside a 12 um plate over 12 um passes} -body {
    lassign [kitrules_run kitrules_m2_ten_pass.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal2]]
} -result {0 {0.650 22.325 7.000 0.600 pass}}

test kitrules-3.5 {Metal2 0.5 um beside a 12 um plate over only 8 um needs 0.24 um} -body {
    lassign [kitrules_run kitrules_m2_ten_short.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output Metal2]]
} -result {0 {0.500 22.250 5.000 0.240 pass}}

test kitrules-3.6 {TopMetal2 4 um beside a 6 um line fails} -body {
    lassign [kitrules_run kitrules_tm2_fail.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output TopMetal2]]
} -result {1 {4.000 18.000 30.000 5.000 fail}}

test kitrules-3.7 {TopMetal2 5.5 um beside a 6 um line passes} -body {
    lassign [kitrules_run kitrules_tm2_pass.mag] status output errors
    list $status [kitrules_rounded [kitrules_row $output TopMetal2]]
} -result {0 {5.500 18.750 30.000 5.000 pass}}

# the same layout through GDS
set gdsDirectory [file join [configure -tmpdir] kitrules_gds]
file delete -force $gdsDirectory
file mkdir $gdsDirectory
set gdsFile [file join $gdsDirectory kitrules_lu_near.gds]
set cutFile [file join $gdsDirectory kitrules_cut.gds]

test kitrules-4.1 {GDS written by Magic gives the same worst point} -setup {
    set script [file join $gdsDirectory write.tcl]
    set channel [open $script w]
    puts $channel "load [file join $cases kitrules_lu_near]\ngds write $gdsFile\nquit -noprompt"
    close $channel
    exec magic -dnull -noconsole \
        -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        $script < /dev/null >& [file join $gdsDirectory write.log]
} -body {
    lassign [kitrules_run $gdsFile] status output errors
    list $status [kitrules_rounded [kitrules_row $output LU.b]]
} -result {0 {17.029 18.000 2.000 20.000 pass}}

test kitrules-4.2 {GDS without the named cell} -body {
    lassign [kitrules_run $gdsFile nosuchcell] status output errors
    list $status [string match {*no cell nosuchcell*} $errors]
} -result {2 1}

test kitrules-4.3 {GDS cut in half} -setup {
    set channel [open $gdsFile rb]
    set data [read $channel]
    close $channel
    set channel [open $cutFile wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
} -body {
    lassign [kitrules_run $cutFile] status output errors
    list $status $output [string match {*Magic reported*} $errors]
} -result {2 {} 1}

# inputs that must not be measured
test kitrules-5.1 {missing file} -body {
    lassign [kitrules_run kitrules_none.mag] status output errors
    list $status $output [string match {*no such file*} $errors]
} -result {2 {} 1}

test kitrules-5.2 {garbled .mag} -body {
    lassign [kitrules_run kitrules_garbled.mag] status output errors
    list $status $output [string match {*line 4 is not in Magic's .mag format*} $errors]
} -result {2 {} 1}

test kitrules-5.3 {.mag drawn in another technology} -body {
    lassign [kitrules_run kitrules_nokit.mag] status output errors
    list $status $output [string match {*technology 'nokit'*} $errors]
} -result {2 {} 1}

test kitrules-5.4 {CIF cut short} -body {
    lassign [kitrules_run kitrules_cut.cif] status output errors
    list $status $output [string match {*cut short*} $errors]
} -result {2 {} 1}

test kitrules-5.5 {cell without Activ} -body {
    lassign [kitrules_run kitrules_metal_only.mag] status output errors
    list $status [string match {*no Activ*} $errors] [string match *pass* $output]
} -result {2 1 0}

test kitrules-5.9 {PMOS alone: LU.b not applicable, spacing still measured} -body {
    lassign [kitrules_run kitrules_pmos_only.mag] status output errors
    list $status [string match "*LU.b*not applicable*" $output] \
        [string match "*result: pass (measured M*" $output] [string match "*measured LU.b*" $output]
} -result {0 1 1 0}

test kitrules-5.6 {Magic not on PATH} -body {
    set kitrulesEnvironment [list PATH=/nonexistent]
    lassign [kitrules_run kitrules_lu_near.mag] status output errors
    list $status $output [string match {*magic is not on PATH*} $errors]
} -cleanup {
    unset kitrulesEnvironment
} -result {2 {} 1}

test kitrules-5.7 {wrong kit under PDK_ROOT} -body {
    set kitrulesEnvironment [list PATH=$env(PATH) PDK_ROOT=/nonexistent/nokit]
    lassign [kitrules_run kitrules_lu_near.mag] status output errors
    list $status $output [string match {*no Magic rc file*} $errors]
} -cleanup {
    unset kitrulesEnvironment
} -result {2 {} 1}

test kitrules-5.8 {no layout given} -body {
    global kitrulesScript
    catch {exec [info nameofexecutable] $kitrulesScript} message options
    list [lindex [dict get $options -errorcode] 2] [string match *usage* $message]
} -result {2 1}

file delete -force $gdsDirectory
cleanupTests
