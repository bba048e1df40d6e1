#!/usr/bin/env tclsh
# Offsets of every mismatch sample of an offset run, for the histogram. The
# sigma of the samples must agree with the one signoff wrote into
# spec/values.csv, so the plot cannot show a different run from the table.

proc fail {message} {
    puts stderr "plot_offset: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the row offset_sigma of values.csv: {samples sigma}
proc table_sigma {path} {
    foreach line [split [read_file $path] \n] {
        if {![string match offset_sigma,* $line]} {
            continue
        }
        if {![regexp {^offset_sigma,"[^"]*sigma of (\d+) samples",([^,]+),mV,} $line -> count sigma]
                || ![string is double -strict $sigma]} {
            fail "$path: row offset_sigma is not a sigma over samples in mV: '$line'"
        }
        return [list $count $sigma]
    }
    fail "$path: no row offset_sigma"
}

# the one offset_mv a sample printed; its history decisions must be right
proc sample_offset {path} {
    set offsets {}
    set history {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*offset_mv\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend offsets $value
        }
        if {[regexp {^\s*history_errors\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend history $value
        }
    }
    if {[llength $offsets] != 1 || ![string is double -strict [lindex $offsets 0]]} {
        fail "$path: expected one numeric offset_mv, found '[join $offsets {, }]'"
    }
    if {[llength $history] != 1 || ![string is double -strict [lindex $history 0]]
            || [lindex $history 0] != 0} {
        fail "$path: history_errors is '[join $history {, }]', not 0"
    }
    return [lindex $offsets 0]
}

if {$argc != 2} {
    fail "usage: plot_offset.tcl RUN_FOLDER DATA_OUT"
}
lassign $argv run output

lassign [table_sigma [file join $run spec values.csv]] count tableSigma

set folders [glob -nocomplain -types d -directory [file join $run spec offset] *_sample_*]
if {[llength $folders] != $count} {
    fail "$run: [llength $folders] sample folders, values.csv gives a sigma of $count samples"
}

set samples {}
foreach folder $folders {
    if {![regexp {_sample_(\d+)$} $folder -> index]} {
        fail "$folder: no sample number"
    }
    lappend samples [list $index [sample_offset [file join $folder run.log]]]
}
set samples [lsort -integer -index 0 $samples]

set sum 0.0
foreach sample $samples {
    set sum [expr {$sum + [lindex $sample 1]}]
}
set mean [expr {$sum / $count}]
set squares 0.0
foreach sample $samples {
    set squares [expr {$squares + ([lindex $sample 1] - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ($count - 1))}]

if {abs($sigma - $tableSigma) > 0.005 * $tableSigma + 1e-9} {
    fail "sigma of the sample logs is [format %.4f $sigma] mV, values.csv gives $tableSigma mV"
}

set channel [open $output w]
puts $channel "sample offset_mv"
foreach sample $samples {
    puts $channel [join $sample " "]
}
close $channel

puts "samples = $count"
puts [format "mean_mv = %.3f" $mean]
puts [format "sigma_mv = %.3f" $sigma]
