# Sweep of the power-down release time: the smallest t_wake (release before
# the clock rise) at which the wake-up read is right, by bisection over a
# fixed number of runs of the twake bench at one corner.
#   tclsh tools/twake.tcl CORNER [OUTDIR]

# the wake_ok figure of one run's log; a missing or garbled line is an error
proc wake_figure {log} {
    if {![regexp -line {^wake_ok\s*=\s*(\S+)\s*$} $log -> value]} {
        error "no wake_ok line in the run's log"
    }
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "wake_ok is '$value', not 0 or 1"
    }
    return [expr {int($value)}]
}

# Bisection between a release time that must fail and one that must pass.
# runner is a command prefix that takes a time in ns and returns 1 for a
# right wake-up read. Returns the bracket {fails passes} after the steps.
proc search {runner fails passes steps} {
    if {[{*}$runner $passes] != 1} {
        error "the wake-up read is wrong even at t_wake = $passes ns"
    }
    if {[{*}$runner $fails] != 0} {
        error "the wake-up read is right even at t_wake = $fails ns, so the bracket holds no edge"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($fails + $passes) / 2.0}]
        if {[{*}$runner $middle]} {
            set passes $middle
        } else {
            set fails $middle
        }
    }
    return [list $fails $passes]
}

# one run of the bench through signoff, recorded in the results file
proc run_signoff {corner outdir results time} {
    set folder [file join $outdir [format {%s_%.4f} $corner $time]]
    set status [catch {exec signoff sim sweeps/twake.toml twake --corner $corner \
        --at t_wake=[format %.4e [expr {$time * 1e-9}]] -j 1 --out $folder 2>@1} output]
    set logs [glob -nocomplain [file join $folder spec twake * run.log]]
    if {[llength $logs] != 1} {
        error "run at t_wake = $time ns left no run log (signoff exit $status)"
    }
    set channel [open [lindex $logs 0]]
    set log [read $channel]
    close $channel
    set right [wake_figure $log]
    set vddp ""
    regexp -line {^vddp_wake_mv\s*=\s*(\S+)} $log -> vddp
    set channel [open $results a]
    puts $channel [format {%s t_wake_ns=%.4f wake_ok=%d vddp_wake_mv=%s} $corner $time $right $vddp]
    close $channel
    return $right
}

if {[info exists argv0] && [file tail $argv0] eq "twake.tcl"} {
    set corner [lindex $argv 0]
    set outdir [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/twake"}]
    file mkdir $outdir
    set results [file join $outdir $corner.txt]
    close [open $results w]
    lassign [search [list run_signoff $corner $outdir $results] -0.5 1.1 4] fails passes
    set channel [open $results a]
    puts $channel [format {%s t_wake_min_ns=%.4f fails_at_ns=%.4f} $corner $passes $fails]
    close $channel
    puts [format {%s: wake-up read right from t_wake = %.3f ns, wrong at %.3f ns} $corner $passes $fails]
}
