#!/usr/bin/env tclsh
# usage: tclsh tools/model_records.tcl RUN_DIR RECORD_DIR
# RUN_DIR is the folder of one model bench run at tt (its model.params);
# the records and their failures are written to RECORD_DIR/records.log.

source [file join [file dirname [file normalize [info script]]] model.tcl]

proc records {run_dir record_dir} {
    set parameters [file join $run_dir model.params]
    if {![file readable $parameters]} {
        error "no model.params in $run_dir: run the model bench at tt first"
    }
    file mkdir $record_dir
    set start [clock seconds]
    set output [model::icarus $record_dir [file join $model::root model benches records_tb.sv] $parameters]
    set log [open [file join $record_dir records.log] w]
    puts $log "parameters: [file normalize $parameters]"
    puts $log "run time: [expr {[clock seconds] - $start}] s"
    puts $log $output
    close $log

    set found [model::figures $output]
    set lines {}
    foreach name {march_pass march_fail random_pass random_fail power_downs legal_violations illegal_flagged} {
        lappend lines "$name = [model::figure $found $name]"
    }

    # active power of the macro bench's reads at lower clock rates
    foreach megahertz {100 50 25 10} {
        set half [expr {500.0 / $megahertz}]
        set reads [model::icarus $record_dir [file join $model::root model benches macro_read_tb.sv] \
            $parameters +half_period_ns=$half]
        set power [model::figure [model::figures $reads] p_active_uw]
        if {[model::figure [model::figures $reads] errors] != 0} {
            error "the model read the macro sequence wrong at $megahertz MHz"
        }
        lappend lines "p_active_uw_${megahertz}mhz = $power"
        set log [open [file join $record_dir records.log] a]
        puts $log "reads at $megahertz MHz:\n$reads"
        close $log
    }
    puts [join $lines \n]
    return [expr {[model::figure $found march_fail] == 0 && [model::figure $found random_fail] == 0
        && [model::figure $found legal_violations] == 0 && [model::figure $found illegal_flagged] == 1}]
}

if {$argc != 2} {
    puts stderr "usage: tclsh tools/model_records.tcl RUN_DIR RECORD_DIR"
    exit 2
}
if {[catch {records {*}$argv} passed]} {
    puts stderr "model_records: $passed"
    exit 1
}
exit [expr {!$passed}]
