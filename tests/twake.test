package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools twake.tcl]

# a wake-up that is right from a known release time on
proc edge_at {edge time} {
    expr {$time >= $edge}
}

test twake-1.1 {the bisection finds an edge at 1.3 ns within its step} -body {
    lassign [search {edge_at 1.3} 0.2 4.6 5] fails passes
    list [expr {$fails < 1.3 && $passes >= 1.3}] [expr {$passes - $fails < 0.14}]
} -result {1 1}

test twake-1.2 {an edge at 2.6 ns is found as well, not twice the first} -body {
    lassign [search {edge_at 2.6} 0.2 4.6 5] fails passes
    expr {$fails < 2.6 && $passes >= 2.6}
} -result 1

test twake-1.3 {a read that fails late and passes early is an error} -body {
    search {apply {{time} {expr {$time < 1.3}}}} 0.2 4.6 5
} -returnCodes error -match glob -result {*wrong even at*}

test twake-1.4 {a read right at both ends is an error} -body {
    search {edge_at 0.1} 0.2 4.6 5
} -returnCodes error -match glob -result {*holds no edge*}

test twake-2.1 {the figure is read from its log line} -body {
    list [wake_figure "x = 1\nwake_ok = 1.0000000000e+00\n"] [wake_figure "wake_ok = 0.0000000000e+00"]
} -result {1 0}

test twake-2.2 {a log without the figure is an error} -body {
    wake_figure "Error: no such vector\n"
} -returnCodes error -match glob -result {no wake_ok*}

test twake-2.3 {a garbled figure is an error} -body {
    wake_figure "wake_ok = nan\n"
} -returnCodes error -match glob -result {*not 0 or 1}

cleanupTests
