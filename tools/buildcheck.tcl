#!/usr/bin/env tclsh
# usage: tclsh tools/buildcheck.tcl TARGET CONFIG..., from the project root
#
# Exits 1 when a built file that a configuration, one of its decks or one of
# its command scripts reads is not among the files that `make TARGET` makes,
# and 2 when a file cannot be read or make cannot plan the target.

namespace eval buildcheck {
    # folders that runs write into, never inputs
    variable outputs {build/work build/signoff build/seq build/twake build/crossings build/timing
        build/noise build/plots build/power build/model_records build/logs build/tests}
}

proc buildcheck::slurp {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc buildcheck::is_output {path} {
    variable outputs
    foreach folder $outputs {
        if {[string match $folder/* $path]} {
            return 1
        }
    }
    return 0
}

# built files named in a text, with the deck's ../ taken off
proc buildcheck::built_files {text} {
    set found {}
    foreach path [regexp -all -inline {build/[A-Za-z0-9_]+/[A-Za-z0-9_./{}-]+\.(?:spice|gds|cdl|vvp|v|sp|inc|mag|lef)\M} $text] {
        if {![is_output $path] && $path ni $found} {
            lappend found $path
        }
    }
    return $found
}

# the tables of a configuration as a list of {header text} pairs
proc buildcheck::tables {text} {
    set result {}
    set header {}
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\[\[?[A-Za-z_.]+\]\]?)\s*$} $line -> next]} {
            lappend result [list $header $body]
            set header $next
            set body {}
        } else {
            append body $line \n
        }
    }
    lappend result [list $header $body]
    return $result
}

proc buildcheck::value {body key} {
    if {[regexp "(?:^|\n)\\s*$key\\s*=\\s*\"(\[^\"\]*)\"" $body -> value]} {
        return $value
    }
    return ""
}

# every built file that a configuration reads
proc buildcheck::config_inputs {config} {
    set text [slurp $config]
    set inputs {}

    # cell views: the library's {cell} paths for each library cell, and each
    # [[cell]]'s own paths or the library's for the keys it leaves out
    set library {}
    set libraryCells {}
    set cellTables {}
    set sources {}
    foreach table [tables $text] {
        lassign $table header body
        switch -- $header {
            {[library]} {
                set library $body
                if {[regexp {(?:^|\n)\s*cells\s*=\s*\[([^\]]*)\]} $body -> list]} {
                    set libraryCells [regexp -all -inline {[A-Za-z0-9_]+} $list]
                }
            }
            {[[cell]]} { lappend cellTables $body }
            {[[bench]]} {
                set deck [value $body deck]
                if {$deck ne ""} {
                    lappend sources $deck
                    foreach {-> include} [regexp -all -inline -nocase {\n\s*\.include\s+(\S+)} "\n[slurp $deck]"] {
                        set path [file join [file dirname $deck] $include]
                        if {![string match *build/* $include] && [file isfile $path]} {
                            lappend sources $path
                        }
                    }
                }
                foreach word [value $body command] {
                    if {[file isfile $word]} {
                        lappend sources $word
                    }
                }
            }
        }
    }
    foreach key {layout schematic} {
        set template [value $library $key]
        foreach cell $libraryCells {
            lappend inputs [string map [list "{cell}" $cell] $template]
        }
        foreach body $cellTables {
            set own [value $body $key]
            if {$own eq ""} {
                set own [string map [list "{cell}" [value $body name]] $template]
            }
            lappend inputs $own
        }
    }

    foreach source [lsort -unique $sources] {
        lappend inputs {*}[built_files [slurp $source]]
    }
    set result {}
    foreach path [lsort -unique $inputs] {
        if {[string match build/* $path]} {
            lappend result $path
        }
    }
    return $result
}

# files that `make TARGET` considers, from make's own plan on a dry run that
# takes every target as out of date
proc buildcheck::planned {target} {
    if {[catch {exec make -n -B --debug=verbose $target 2>@1} log]} {
        error "make cannot plan $target: [lindex [split $log \n] end]"
    }
    set files {}
    foreach {-> path} [regexp -all -inline {Considering target file '([^']+)'} $log] {
        dict set files $path 1
    }
    return $files
}

proc buildcheck::main {argv} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/buildcheck.tcl TARGET CONFIG..."
        return 2
    }
    set configs [lassign $argv target]
    if {[catch {
        set planned [planned $target]
        set missing {}
        foreach config $configs {
            foreach path [config_inputs $config] {
                if {![dict exists $planned $path]} {
                    lappend missing "$config: $path"
                }
            }
        }
    } message]} {
        puts stderr "buildcheck: $message"
        return 2
    }
    if {[llength $missing]} {
        puts stderr "buildcheck: `make $target` does not make:"
        foreach line $missing {
            puts stderr "  $line"
        }
        return 1
    }
    puts "buildcheck: `make $target` makes every built file that [join $configs {, }] reads"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [buildcheck::main $argv]
}
