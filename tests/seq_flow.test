package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tools seq_flow.tcl]

proc case_text {name} {
    seq_flow::read_text [file join $::cases $name]
}

# exit status of the script run in a folder with no flow results
proc flow_status_without_results {} {
    set folder [file join [tcltest::configure -tmpdir] seq_flow_empty]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $::root tools seq_flow.tcl] \
        2>@1} output]
    cd $here
    file delete -force $folder
    list $status [string match *missing* $output]
}

# router report and log
test seq_flow-1.1 {three listed violations count three} -body {
    seq_flow::count_drc_report [case_text seq_drc_three.rpt]
} -result 3

test seq_flow-1.2 {an empty report counts none} -body {
    seq_flow::count_drc_report ""
} -result 0

test seq_flow-1.3 {a report with an unread line fails} -body {
    seq_flow::count_drc_report [case_text seq_drc_garbled.rpt]
} -returnCodes error -match glob -result {drc report: unread line*}

test seq_flow-1.4 {a missing report fails} -body {
    seq_flow::read_text [file join $cases seq_drc_none.rpt]
} -returnCodes error -match glob -result {*missing}

test seq_flow-1.5 {the last iteration counts, falling} -body {
    seq_flow::last_route_count [case_text seq_route_falling.log]
} -result 0

test seq_flow-1.6 {the last iteration counts, rising} -body {
    seq_flow::last_route_count [case_text seq_route_rising.log]
} -result 4

test seq_flow-1.7 {a route log with no count fails} -body {
    seq_flow::last_route_count [case_text seq_route_crashed.log]
} -returnCodes error -result {route log: no violation count}

# sta output
test seq_flow-2.1 {setup and hold, setup first} -body {
    seq_flow::parse_sta [case_text seq_sta_setup_first.txt]
} -result {setup 0.4780 hold -0.0120}

test seq_flow-2.2 {setup and hold, hold first} -body {
    dict get [seq_flow::parse_sta [case_text seq_sta_hold_first.txt]] setup
} -result -1.2500

test seq_flow-2.3 {an unconstrained slack fails} -body {
    seq_flow::parse_sta [case_text seq_sta_unconstrained.txt]
} -returnCodes error -result {sta: setup slack 'INF' is not a number}

test seq_flow-2.4 {a missing hold slack fails} -body {
    seq_flow::parse_sta [case_text seq_sta_no_hold.txt]
} -returnCodes error -result {sta: no hold slack}

test seq_flow-2.5 {worst of two corners, both orders} -body {
    list [seq_flow::worst {0.478 -0.012}] [seq_flow::worst {-0.012 0.478}]
} -result {-0.012 -0.012}

# clock pin loads
test seq_flow-3.1 {CLK on the clock gate alone} -body {
    seq_flow::clock_loads [case_text seq_netlist_gate.v]
} -result {{{\clock_gate/_0_} sg13g2_and2_1 A}}

test seq_flow-3.2 {a port buffer and a flop on CLK are both found} -body {
    lmap load [seq_flow::clock_loads [case_text seq_netlist_buffered.v]] {lindex $load 1}
} -result {sg13g2_buf_1 sg13g2_dfrbpq_1}

# whole script
test seq_flow-4.1 {no flow results, non-zero exit} -body {
    flow_status_without_results
} -result {1 1}

cleanupTests
