package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools buildcheck.tcl]
set cases [file join $here cases buildcheck]

# runs the check in a copy of the case folder, so make's dry run stays there
proc in_copy {args} {
    global script cases
    set work [file join [temporaryDirectory] buildcheck_work]
    file delete -force $work
    file copy $cases $work
    set here [pwd]
    cd $work
    try {
        set status [catch {exec tclsh $script {*}$args 2>@1} output options]
        set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    } finally {
        cd $here
        file delete -force $work
    }
    return [list $code $output]
}

test buildcheck-1.1 {every file a configuration reads is made} -body {
    lindex [in_copy all made.toml] 0
} -result 0

test buildcheck-1.2 {an unmade library cell, cell layout and deck include are each named} -body {
    lassign [in_copy all unmade.toml] code output
    list $code [regexp {build/xschem/cell_b\.spice} $output] [regexp {build/gds/block\.gds} $output] \
        [regexp {build/flow/routed\.cdl} $output] [regexp {cell_a\.spice} $output]
} -result {1 1 1 1 0}

test buildcheck-1.3 {a target that pulls in the missing layout leaves it out of the list} -body {
    lassign [in_copy build/gds/block.gds unmade.toml] code output
    list $code [regexp {toml: build/gds/block\.gds} $output]
} -result {1 0}

test buildcheck-2.1 {a missing configuration cannot be checked} -body {
    lassign [in_copy all nothing.toml] code output
    list $code [regexp {cannot read nothing\.toml} $output]
} -result {2 1}

test buildcheck-2.2 {a target that make cannot plan cannot be checked} -body {
    lassign [in_copy nokit made.toml] code output
    list $code [regexp {make cannot plan nokit} $output]
} -result {2 1}

test buildcheck-2.3 {no configuration given} -body {
    lindex [in_copy all] 0
} -result 2

cleanupTests
