# Shared by the tests of the testbench checks: each writes a deck of synthetic
# sources around a check and runs it in plain ngspice.

# the figures that ngspice printed as "name = number", as a dict, with the
# whole log under the key log
proc run_deck {name writer args} {
    set path [makeFile {} $name]
    {*}$writer $path {*}$args
    catch {exec ngspice -b $path 2>@1} log
    removeFile $name
    set figures [dict create log $log]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) += +(\S+)} [string trim $line] -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# word w as netlist/ps_array.tcl stores it
proc word {w} {
    expr {(($w << 12) | ($w << 8) | ($w << 4) | $w) ^ 0x5a5a}
}
