package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tools seq_sim.tcl]

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# exit status of the script run in a folder with no sources
proc sim_status_without_sources {} {
    set folder [file join [tcltest::configure -tmpdir] seq_sim_empty]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $::root tools seq_sim.tcl] \
        2>@1} output]
    cd $here
    file delete -force $folder
    list $status [string match *missing* $output]
}

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test seq_sim-1.1 {a count among other lines} -body {
    seq_sim::parse_count [case_text seq_sim_reset.txt] unknown_outputs
} -result 3

test seq_sim-1.2 {a longer name with the same ending is another count} -body {
    list [seq_sim::parse_count [case_text seq_sim_prefixed.txt] failures] \
        [seq_sim::parse_count [case_text seq_sim_prefixed.txt] sequencer_failures]
} -result {2 9}

test seq_sim-1.3 {a garbled count fails} -body {
    seq_sim::parse_count [case_text seq_sim_garbled.txt] unknown_outputs
} -returnCodes error -result {'unknown_outputs' is 'x', not a count}

test seq_sim-1.4 {a count printed twice fails} -body {
    seq_sim::parse_count [case_text seq_sim_twice.txt] unknown_outputs
} -returnCodes error -result {'unknown_outputs' printed 2 times}

test seq_sim-1.5 {a negative count fails} -body {
    seq_sim::parse_count [case_text seq_sim_negative.txt] unknown_outputs
} -returnCodes error -match glob -result {*not a count}

test seq_sim-1.6 {output cut before the count fails} -body {
    seq_sim::parse_count [case_text seq_sim_cut.txt] unknown_outputs
} -returnCodes error -result {no 'unknown_outputs' line}

test seq_sim-2.1 {cell models lose their timing and keep their function} -body {
    set path [makeFile {} seq_cells.v]
    seq_sim::functional_cells [file join $cases seq_cells.v] $path
    set text [file_text $path]
    removeFile seq_cells.v
    list [regexp {specify|delayed_} $text] \
        [regexp {case_udp_dff_r \(q, notifier, CLK, D, r\);} $text] \
        [regexp {wire r;} $text]
} -result {0 1 1}

test seq_sim-2.2 {cell models with no timing block fail} -body {
    set path [makeFile {} seq_cells.v]
    set status [catch {seq_sim::functional_cells [file join $cases seq_sim_reset.txt] $path} message]
    removeFile seq_cells.v
    list $status [string match {*not in the expected form} $message]
} -result {1 1}

test seq_sim-2.3 {no sources, non-zero exit} -body {
    sim_status_without_sources
} -result {1 1}

cleanupTests
