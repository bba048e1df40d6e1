package require tcltest 2.5

# tests that fail today and stay in; each needs a written reason
set knownMisses {}

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [file join [file dirname $here] build tests]
file mkdir [tcltest::configure -tmpdir]

# record the name of every failing test
rename tcltest::test tcltest::PlainTest
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set result [uplevel 1 [list tcltest::PlainTest $name {*}$args]]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedTests $name
    }
    return $result
}
set failedTests {}

# keep each file's cleanupTests from printing totals and resetting the counts
set tcltest::testSingleFile false

foreach path [lsort [glob -directory $here *.test]] {
    set tcltest::testFileName [file tail $path]
    uplevel #0 [list source $path]
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set unexpected {}
foreach name $failedTests {
    if {![dict exists $knownMisses $name]} {
        lappend unexpected $name
    }
}
if {[dict size $knownMisses] > 0} {
    puts "known misses:"
    dict for {name reason} $knownMisses {
        puts "  $name: $reason"
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
