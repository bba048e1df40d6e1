package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set offsetScript [file join [file dirname $here] tools plot_offset.tcl]
set offsetCase [file join $here cases offset_run]

# status, stdout, stderr and the data file of one run of the script
proc offset_run {run} {
    global offsetScript
    set data [makeFile {} offset_data.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $offsetScript $run $data 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set channel [open $data r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    removeFile offset_data.txt
    return [list $status [string trim $output] $lines]
}

# a copy of the four-sample case, changed by a script run inside it
proc offset_variant {name change} {
    global offsetCase
    set copy [file join [temporaryDirectory] $name]
    file delete -force $copy
    file copy $offsetCase $copy
    set previous [pwd]
    cd $copy
    try {
        uplevel 1 $change
    } finally {
        cd $previous
    }
    return $copy
}

proc rewrite {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# offsets 1, 3, -1 and 5 mV: mean 2 mV, sample sigma sqrt(20/3) mV
test plot_offset-1.1 {mean and sample sigma of the four samples} -body {
    lassign [offset_run $offsetCase] status output
    list $status $output
} -result [list 0 "samples = 4\nmean_mv = 2.000\nsigma_mv = 2.582"]

test plot_offset-1.2 {one line a sample in sample order, after the header} -body {
    lindex [offset_run $offsetCase] 2
} -result {{sample offset_mv} {1 1.000000000e+00} {2 3.000000000e+00} {3 -1.000000000e+00} {4 5.000000000e+00}}

test plot_offset-1.3 {samples 10 and 2 sort as numbers} -body {
    set run [offset_variant sorted {
        file rename spec/offset/tt_sample_1 spec/offset/tt_sample_10
    }]
    lrange [lindex [offset_run $run] 2] 1 end
} -result {{2 3.000000000e+00} {3 -1.000000000e+00} {4 5.000000000e+00} {10 1.000000000e+00}}

# faults that must stop the script
test plot_offset-2.1 {values.csv with twice the sigma} -body {
    set run [offset_variant doubled {
        rewrite spec/values.csv 2.581988897471611 5.163977794943222
    }]
    lassign [offset_run $run] status output
    list $status [string match {*values.csv gives 5.16*} $output]
} -result {1 1}

test plot_offset-2.2 {values.csv with the population sigma} -body {
    set run [offset_variant population {
        rewrite spec/values.csv 2.581988897471611 2.23606797749979
    }]
    lindex [offset_run $run] 0
} -result 1

test plot_offset-2.3 {a sample folder missing} -body {
    set run [offset_variant missing {
        file delete -force spec/offset/tt_sample_3
    }]
    lassign [offset_run $run] status output
    list $status [string match {*3 sample folders*4 samples*} $output]
} -result {1 1}

test plot_offset-2.4 {a sample log cut before its figures} -body {
    set run [offset_variant cut {
        set channel [open spec/offset/tt_sample_2/run.log w]
        puts $channel "q_b                 =  3.032741e-06"
        close $channel
    }]
    lassign [offset_run $run] status output
    list $status [string match {*tt_sample_2/run.log: expected one numeric offset_mv*} $output]
} -result {1 1}

test plot_offset-2.5 {a garbled offset} -body {
    set run [offset_variant garbled {
        rewrite spec/offset/tt_sample_4/run.log 5.000000000e+00 5.0O0000000e+00
    }]
    lindex [offset_run $run] 0
} -result 1

test plot_offset-2.6 {a sample whose history decisions went wrong} -body {
    set run [offset_variant history {
        rewrite spec/offset/tt_sample_1/run.log {history_errors = 0.0000000000e+00} {history_errors = 1.0000000000e+00}
    }]
    lassign [offset_run $run] status output
    list $status [string match {*history_errors*not 0*} $output]
} -result {1 1}

test plot_offset-2.7 {no values.csv} -body {
    set run [offset_variant table {
        file delete spec/values.csv
    }]
    lassign [offset_run $run] status output
    list $status [string match {*cannot read*values.csv*} $output]
} -result {1 1}

cleanupTests
