#!/usr/bin/env tclsh
# usage: tclsh tools/power.tcl [split], from the project root, as signoff's
# power benches (split: the column slice as its schematic hierarchy, for the
# shares of its blocks); tclsh tools/power.tcl table RUN [SPLIT_RUN] prints the table of one
# run of the bench and, from a run with the slice's schematic hierarchy, the
# split of the column slice; sourced, it only defines its procedures

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval power {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable bench benches/macro.sp
    variable core ps_core
    variable slice ps_colslice

    # ps_core's two supply nets and the blocks that hold the header between
    # them, before and after the header and decap became one block
    variable rails {VDD VDDP}
    variable header {xcore.xvddp xcore.xheader}

    # clock period and the last write of the macro sequence (the inverse word
    # over word 0); the read window is the one of the macro's active power
    variable period 10e-9
    variable write_cycle {80e-9 90e-9}

    # blocks by flattened instance name, first match wins
    variable groups {
        array     {xcore.xarray}
        control   {xcore.xctrl}
        latches   {xcore.xlatch_*}
        clock     {xcore.xclock_inv xcore.xphase}
        rowdec    {xcore.xrowdec}
        wen       {xcore.xwen_*}
        precharge {xcore.xcol*.xprecharge}
        wdrv      {xcore.xcol*.xwrite}
        senseamp  {xcore.xcol*.xsense}
        slice     {xcore.xcol*}
        qhold     {xcore.xqhold xcore.xhold* xcore.xarm*}
        header    {xcore.xvddp xcore.xheader xcore.xdecap}
    }

    variable labels {
        array     "array, 16 x 16 cells (VDD)"
        control   "control block: latches, phases, write enable, hold control"
        latches   "input latches, 21 and PD"
        clock     "clock inverter and ps_phase"
        rowdec    "predecode, row drivers, clamps"
        wen       "write-enable gate"
        slice     "column slices, 16"
        precharge "precharge"
        wdrv      "write drivers"
        senseamp  "sense amplifiers and SR latches"
        qhold     "Q hold row and hold control (VDD)"
        header    "header and VDDP decap"
        other     "other"
    }
}

# lines of a SPICE file with continuations joined
proc power::logical_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# lines of a deck with its includes in place, each path taken from the
# folder of the file that names it; the deck's .end ends the list
proc power::expand {path {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nested too deep"
    }
    set out {}
    set first [expr {$depth == 0}]
    foreach line [logical_lines $path] {
        if {$first} {
            lappend out $line
            set first 0
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend out {*}[expand [file join [file dirname $path] $name] [expr {$depth + 1}]]
        } elseif {$depth == 0 && [regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        } else {
            lappend out $line
        }
    }
    return $out
}

# splits lines into top-level lines and a dict of subcircuits, each with its
# ports, parameters and body
proc power::subcircuits {lines} {
    set top {}
    set defs [dict create]
    set name {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne {}} {
                error "subcircuit [lindex $words 1] inside $name"
            }
            set name [string tolower [lindex $words 1]]
            set ports {}
            set params {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    lappend params $word
                } else {
                    lappend ports [string tolower $word]
                }
            }
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name eq {}} {
                error ".ends with no subcircuit"
            }
            dict set defs $name [dict create ports $ports params $params body $body]
            set name {}
        } elseif {$name ne {}} {
            lappend body $line
        } else {
            lappend top $line
        }
    }
    if {$name ne {}} {
        error "subcircuit $name has no .ends"
    }
    return [list $top $defs]
}

# an X line as name, nets, subcircuit and parameters
proc power::instance {line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set last [expr {[llength $words] - 1}]
    while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
        incr last -1
    }
    if {$last < 2} {
        error "cannot read the instance line '$line'"
    }
    return [list [lindex $words 0] [lrange $words 1 $last-1] [lindex $words $last] \
        [lrange $words $last+1 end]]
}

# true for a slice given as its schematic hierarchy: instances of the
# project's own blocks and typed wire loads, no device of the kit
proc power::hierarchical {def} {
    set blocks 0
    foreach line [dict get $def body] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*[rcl]} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*x} $line] || ![string match ps_* [lindex [instance $line] 2]]} {
            return 0
        }
        incr blocks
    }
    return [expr {$blocks > 0}]
}

# the body of one instance at the top level, named as ngspice names the
# hierarchy (xcore.xarray, its nodes xcore.xarray.xc0_0.q), so that probes
# reach every block and the deck's .ic lines still hold; returns the lines
# and a list of elements, each as name, kind, nets and subcircuit
proc power::flatten {name nets subckt params defs} {
    variable slice
    if {![dict exists $defs $subckt]} {
        error "no subcircuit $subckt for $name"
    }
    set def [dict get $defs $subckt]
    if {[llength [dict get $def params]] > 0 || [llength $params] > 0} {
        error "$subckt takes parameters, which the flattened deck cannot pass"
    }
    set ports [dict get $def ports]
    if {[llength $ports] != [llength $nets]} {
        error "$name has [llength $nets] nets for the [llength $ports] ports of $subckt"
    }
    set map [dict create 0 0]
    foreach port $ports net $nets {
        dict set map $port $net
    }

    set lines {}
    set elements {}
    foreach line [dict get $def body] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        set lower [string tolower [string trim $line]]
        set kind [string index $lower 0]
        if {$kind eq "x"} {
            lassign [instance $lower] inner inner_nets inner_subckt inner_params
            set full $name.$inner
        } elseif {$kind in {r c l}} {
            set words [regexp -all -inline {\S+} $lower]
            if {[llength $words] < 4} {
                error "cannot read '$line' in $subckt"
            }
            set inner [lindex $words 0]
            set inner_nets [lrange $words 1 2]
            set value [lrange $words 3 end]
            set full $kind.$name.$inner
        } else {
            error "$subckt holds '$line', which the flattened deck does not take"
        }
        set mapped {}
        foreach net $inner_nets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } else {
                lappend mapped $name.$net
            }
        }
        if {$kind eq "x" && $inner_subckt eq $slice && [dict exists $defs $slice]
                && [hierarchical [dict get $defs $slice]]} {
            lassign [flatten $full $mapped $inner_subckt $inner_params $defs] more more_elements
            lappend lines {*}$more
            lappend elements {*}$more_elements
        } elseif {$kind eq "x"} {
            lappend lines [join [list $full {*}$mapped $inner_subckt {*}$inner_params]]
            lappend elements [list $full x $mapped $inner_subckt]
        } else {
            lappend lines [join [list $full {*}$mapped {*}$value]]
            lappend elements [list $full $kind $mapped {}]
        }
    }
    return [list $lines $elements]
}

# one current probe for every pin on a rail: vector name, sign of the current
# into the element, rail net and element
proc power::probes {elements rails defs} {
    set probes {}
    set cards {}
    foreach element $elements {
        lassign $element name kind nets subckt
        set pin 0
        set two_done 0
        foreach net $nets {
            incr pin
            if {$net ni $rails} {
                continue
            }
            if {$kind eq "x"} {
                set port {}
                if {[dict exists $defs $subckt]} {
                    set port [lindex [dict get $defs $subckt ports] $pin-1]
                }
                lappend cards ".probe i($name,$pin)"
                lappend probes [list $name:$port#branch 1 $net $name]
            } else {
                # ngspice puts the probe of a two-pin element on its second
                # pin, with the current out of that pin
                if {!$two_done} {
                    lappend cards ".probe i($name)"
                    set two_done 1
                }
                lappend probes [list $name#branch [expr {$pin == 1 ? 1 : -1}] $net $name]
            }
        }
    }
    return [list $cards $probes]
}

# writes the run deck: the bench with the core's body at the top level and a
# probe on each supply pin; returns the probes, the rails and the read window
proc power::write_deck {bench header netlist path} {
    variable core
    variable rails
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    set lines [expand $bench]
    set title [lindex $lines 0]
    lassign [subcircuits [logical_lines $netlist]] - cell_defs
    lassign [subcircuits [lrange $lines 1 end]] top deck_defs

    # cells come from the netlist, as signoff gives them to every bench
    set defs $deck_defs
    dict for {name def} $cell_defs {
        dict set defs $name $def
    }

    set body {}
    set elements {}
    set found 0
    set window {}
    set tran_seen 0
    foreach line $top {
        if {[regexp -nocase {^\s*x} $line] && [lindex [instance $line] 2] eq $core} {
            if {$found} {
                error "$bench places $core twice"
            }
            set found 1
            lassign [instance $line] name nets subckt params
            lassign [flatten $name $nets $subckt $params $defs] flat elements
            lappend body {*}$flat
            set ports [dict get $defs $core ports]
            set rail_nets {}
            foreach rail $rails {
                set index [lsearch -exact $ports [string tolower $rail]]
                if {$index >= 0} {
                    lappend rail_nets [lindex $nets $index]
                } else {
                    lappend rail_nets $name.[string tolower $rail]
                }
            }
            continue
        }
        if {[regexp -nocase {meas\s+tran\s+i_reads\s+avg\s+i\(vvdd\)\s+from=(\S+)\s+to=(\S+)} $line -> from to]} {
            set window [list [number $from] [number $to]]
        }
        lappend body $line
        # waveforms are written right after the transient, before the
        # bench's own measures add vectors of their own
        if {!$tran_seen && [regexp -nocase {^\s*tran\s} $line]} {
            set tran_seen 1
            lappend body "set wr_vecnames" "set wr_singlescale" "wrdata power.dat all"
        }
    }
    if {!$found} {
        error "$bench places no $core"
    }
    if {!$tran_seen} {
        error "$bench runs no transient"
    }
    if {[llength $window] != 2} {
        error "$bench measures no average supply current i_reads"
    }

    lassign [probes $elements $rail_nets $defs] cards probes
    set used {}
    foreach element $elements {
        if {[lindex $element 1] eq "x"} {
            lappend used [lindex $element 3]
        }
    }
    set out [open $path w]
    puts $out $title
    puts $out ".include \"[file normalize $header]\""
    puts $out ".include \"[file normalize $netlist]\""
    # the deck's own copies of the cells give way to the netlist's
    dict for {name def} $deck_defs {
        if {[dict exists $cell_defs $name]} {
            continue
        }
        puts $out [join [list .subckt $name {*}[dict get $def ports] {*}[dict get $def params]]]
        puts $out [join [dict get $def body] \n]
        puts $out .ends
    }
    puts $out [join $body \n]
    puts $out ".save i(vvdd) v(vref) v([lindex $rail_nets 0]) v([lindex $rail_nets 1])"
    puts $out [join $cards \n]
    puts $out .end
    close $out
    return [list $probes $rail_nets $window]
}

# a SPICE number with its scale letter
proc power::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])[a-z]*$} $text -> value scale]} {
        return [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    error "'$text' is not a number"
}

# wrdata's table with vector names: a dict of name to column, time first
proc power::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} [string tolower $header]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "$path: no vector names in its first line"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set number 1
    set last -1e99
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $count} {
            close $channel
            error "$path: line $number has [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                close $channel
                error "$path: line $number: '$field' is not a number"
            }
        }
        if {[lindex $fields 0] <= $last} {
            close $channel
            error "$path: line $number: time [lindex $fields 0] does not increase"
        }
        set last [lindex $fields 0]
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k end+1 [lindex $fields $k]
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        error "$path: fewer than two samples"
    }
    set table [dict create]
    foreach name $names column $columns {
        if {![dict exists $table $name]} {
            dict set table $name $column
        }
    }
    return $table
}

# mean of values from t0 to t1 as ngspice's meas avg takes it, trapezoids
# over the samples inside the window divided by their span, so that the
# total is the macro's active power to its last digit
proc power::mean {times values t0 t1} {
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "interval $t0 to $t1 is not inside the run"
    }
    set sum 0.0
    set first {}
    set last_t {}
    set last_v {}
    foreach t $times v $values {
        if {$t < $t0} {
            continue
        }
        if {$t > $t1} {
            break
        }
        if {$first eq {}} {
            set first $t
        } else {
            set sum [expr {$sum + ($t - $last_t) * ($v + $last_v) / 2.0}]
        }
        set last_t $t
        set last_v $v
    }
    if {$first eq {} || $last_t <= $first} {
        error "fewer than two samples from $t0 to $t1"
    }
    return [expr {$sum / ($last_t - $first)}]
}

proc power::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in the waveforms"
    }
    return [dict get $table $name]
}

# the column of a probe; a probe on a pin of a kit subcircuit has no port
# name here and takes the one column of its element
proc power::probe_column {table vector element} {
    if {![string match *:#branch $vector]} {
        return [column $table $vector]
    }
    set found {}
    foreach name [dict keys $table] {
        if {[string match -nocase "$element:*#branch" $name]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] current vectors for $element, expected one"
    }
    return [dict get $table [lindex $found 0]]
}

proc power::group {element} {
    variable groups
    foreach {key patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $element]} {
                return $key
            }
        }
    }
    return other
}

# figures from the waveforms: each block's average current over the read
# window, its energy in one read and in the write cycle, all from the supply
# at vdd as the macro's active power counts it
proc power::figures {table probes rail_nets window} {
    variable period
    variable write_cycle
    variable header
    lassign $window t0 t1
    set reads [expr {round(($t1 - $t0) / $period)}]
    if {$reads < 1 || abs($reads * $period - ($t1 - $t0)) > 1e-3 * $period} {
        error "read window $t0 to $t1 is not a whole number of periods"
    }
    lassign $write_cycle w0 w1

    set times [column $table time]
    set vdd [lindex [column $table vref] 0]
    if {$vdd <= 0} {
        error "supply $vdd V is not positive"
    }
    set supply [column $table vvdd#branch]
    set total [expr {-[mean $times $supply $t0 $t1]}]
    if {$total <= 0} {
        error "the supply delivers no current ($total A)"
    }

    set current [dict create]
    set write [dict create]
    set through 0.0
    lassign $rail_nets rail_vdd rail_vddp
    foreach probe $probes {
        lassign $probe vector sign net element
        set values [probe_column $table $vector $element]
        set key [group $element]
        if {![dict exists $current $key]} {
            dict set current $key 0.0
            dict set write $key 0.0
        }
        dict set current $key [expr {[dict get $current $key] + $sign * [mean $times $values $t0 $t1]}]
        dict set write $key [expr {[dict get $write $key] + $sign * [mean $times $values $w0 $w1]}]
        if {$element in $header && $net eq $rail_vddp} {
            set drop {}
            foreach v [column $table $rail_vdd] vp [column $table $rail_vddp] i $values {
                lappend drop [expr {-$sign * $i * ($v - $vp)}]
            }
            set through [expr {$through + [mean $times $drop $t0 $t1]}]
        }
    }

    set result [dict create vdd $vdd reads $reads i_total $total]
    set sum 0.0
    dict for {key value} $current {
        set sum [expr {$sum + $value}]
        dict set result i_$key $value
        dict set result e_read_$key [expr {$vdd * $value * ($t1 - $t0) / $reads}]
        dict set result e_write_$key [expr {$vdd * [dict get $write $key] * ($w1 - $w0)}]
    }
    dict set result sum_error [expr {($sum - $total) / $total}]
    dict set result e_read [expr {$vdd * $total * ($t1 - $t0) / $reads}]
    dict set result e_write [expr {-$vdd * [mean $times $supply $w0 $w1] * ($w1 - $w0)}]
    dict set result header_loss $through
    return $result
}

# "name = number" lines of a log, as a dict, read as the model bench reads
# its block runs
proc power::printed {text} {
    return [model::figures $text]
}

# the bench's figures, in the units of the table; fails on a wrong read or a
# sum that does not close
proc power::report {result measured} {
    variable groups
    foreach name {errors p_active_uw} {
        if {![dict exists $measured $name]} {
            error "the bench's measure printed no $name"
        }
    }
    if {[dict get $measured errors] != 0} {
        error "the macro sequence read [dict get $measured errors] wrong bits"
    }
    set vdd [dict get $result vdd]
    set p_total [expr {$vdd * [dict get $result i_total] * 1e6}]
    set p_active [dict get $measured p_active_uw]
    set against [expr {($p_total - $p_active) / $p_active * 100}]
    if {abs($against) > 0.01} {
        error [format "total %.2f uW is not the measure's %.2f uW" $p_total $p_active]
    }
    set sum_error [expr {[dict get $result sum_error] * 100}]
    if {abs($sum_error) > 0.01} {
        error [format "blocks add up to %.3f %% off the supply current" $sum_error]
    }

    set lines {}
    lappend lines [format "p_active_uw = %.2f" $p_active]
    lappend lines [format "p_total_uw = %.2f" $p_total]
    lappend lines [format "i_total_ua = %.2f" [expr {[dict get $result i_total] * 1e6}]]
    lappend lines [format "sum_error_pct = %.4f" $sum_error]
    lappend lines [format "e_read_pj = %.4f" [expr {[dict get $result e_read] * 1e12}]]
    lappend lines [format "e_write_pj = %.4f" [expr {[dict get $result e_write] * 1e12}]]
    lappend lines [format "header_loss_uw = %.3f" [expr {[dict get $result header_loss] * 1e6}]]
    foreach key [list {*}[dict keys $groups] other] {
        if {![dict exists $result i_$key]} {
            continue
        }
        set current [dict get $result i_$key]
        lappend lines [format "i_%s_ua = %.3f" $key [expr {$current * 1e6}]]
        lappend lines [format "p_%s_uw = %.3f" $key [expr {$vdd * $current * 1e6}]]
        lappend lines [format "e_read_%s_fj = %.2f" $key [expr {[dict get $result e_read_$key] * 1e15}]]
        lappend lines [format "e_write_%s_fj = %.2f" $key [expr {[dict get $result e_write_$key] * 1e15}]]
    }
    return [join $lines \n]
}

# runs ngspice on the deck in dir as the model bench runs its blocks; the
# macro's log prints "errors = ...", so only an error line proper fails, and
# an ignored line or a missing node fails too
proc power::ngspice {dir deck} {
    return [model::ngspice [file normalize $dir] $deck {{(?i)^\s*error(:|\s|$)} {(?i)timestep too small}
        {(?i)simulation\(s\) aborted} {(?i)fatal} {(?i)not available} {(?i)no such vector}
        {(?i)will be ignored} {(?i)non-existent node} {(?i)measure.*failed}}]
}

proc power::run {bench header netlist dir} {
    lassign [write_deck $bench $header $netlist [file join $dir power.sp]] probes rail_nets window
    set text [ngspice $dir power.sp]
    set table [read_table [file join $dir power.dat]]
    return [report [figures $table $probes $rail_nets $window] [printed $text]]
}

# a copy of the cells netlist at out with the slice's subcircuit replaced by
# its schematic hierarchy from the file schematic (the slice and the blocks
# it places), so that the split run probes the slice's own blocks
proc power::swap_slice {netlist schematic out} {
    variable slice
    foreach file [list $netlist $schematic] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    lassign [subcircuits [logical_lines $schematic]] - schematic_defs
    if {![dict exists $schematic_defs $slice] || ![hierarchical [dict get $schematic_defs $slice]]} {
        error "$schematic holds no hierarchical $slice"
    }
    lassign [subcircuits [logical_lines $netlist]] - cell_defs
    if {![dict exists $cell_defs $slice]} {
        error "$netlist holds no $slice"
    }
    set lines {}
    set skip 0
    set dropped 0
    foreach line [logical_lines $netlist] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && ([lindex $words 1] eq $slice
                || ([dict exists $schematic_defs [lindex $words 1]]))} {
            set skip 1
            incr dropped
            continue
        }
        if {$skip} {
            if {[lindex $words 0] eq ".ends"} {
                set skip 0
            }
            continue
        }
        lappend lines $line
    }
    set channel [open $schematic r]
    lappend lines "* $slice and its blocks from [file normalize $schematic]" [read $channel]
    close $channel
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return $dropped
}

proc power::main {{mode full}} {
    variable root
    variable bench
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set netlist $::env(SIGNOFF_NETLIST)
    if {$mode eq "split"} {
        set netlist [file join $::env(SIGNOFF_DIR) cells_split.spice]
        swap_slice $::env(SIGNOFF_NETLIST) [file join $root build lvs ps_colslice.spice] $netlist
    } elseif {$mode ne "full"} {
        error "unknown mode $mode"
    }
    puts [run [file join $root $bench] $::env(SIGNOFF_HEADER) $netlist $::env(SIGNOFF_DIR)]
}

# the figures of a run folder of signoff sim, from the bench's own log
proc power::run_figures {dir} {
    set logs [glob -nocomplain -directory $dir -- spec/power/*/command.log spec/power_split/*/command.log]
    if {[llength $logs] != 1} {
        error "$dir: [llength $logs] logs of the power bench, expected one"
    }
    set channel [open [lindex $logs 0] r]
    set found [printed [read $channel]]
    close $channel
    foreach name {p_active_uw i_total_ua e_read_pj e_write_pj sum_error_pct} {
        if {![dict exists $found $name]} {
            error "[lindex $logs 0]: no $name"
        }
    }
    return $found
}

# the table of blocks; with a split run, the slice's three parts are its
# shares there applied to the slice's current of the main run
proc power::table {found {split {}}} {
    variable groups
    variable labels
    set total [dict get $found i_total_ua]
    set vdd [expr {[dict get $found p_total_uw] / $total}]
    set rows {}
    foreach key [list {*}[dict keys $groups] other] {
        if {![dict exists $found i_${key}_ua]} {
            continue
        }
        lappend rows [list [dict get $labels $key] [dict get $found i_${key}_ua] \
            [dict get $found e_read_${key}_fj] [dict get $found e_write_${key}_fj]]
        if {$key eq "slice" && $split ne {}} {
            set parts 0.0
            foreach part {precharge wdrv senseamp} {
                if {![dict exists $split i_${part}_ua]} {
                    error "the split run has no $part"
                }
                set parts [expr {$parts + [dict get $split i_${part}_ua]}]
            }
            if {$parts <= 0} {
                error "the split run's slice draws no current"
            }
            set read_parts [expr {[dict get $split e_read_precharge_fj] + [dict get $split e_read_wdrv_fj]
                + [dict get $split e_read_senseamp_fj]}]
            set write_parts [expr {[dict get $split e_write_precharge_fj] + [dict get $split e_write_wdrv_fj]
                + [dict get $split e_write_senseamp_fj]}]
            foreach part {precharge wdrv senseamp} {
                set share [expr {[dict get $split i_${part}_ua] / $parts}]
                lappend rows [list "  [dict get $labels $part], scaled" \
                    [expr {$share * [dict get $found i_slice_ua]}] \
                    [expr {[dict get $split e_read_${part}_fj] / $read_parts * [dict get $found e_read_slice_fj]}] \
                    [expr {[dict get $split e_write_${part}_fj] / $write_parts * [dict get $found e_write_slice_fj]}]]
            }
        }
    }
    set lines [list [format "%-40s %12s %10s %8s %10s %10s" block "current uA" "power uW" "share %" \
        "read fJ" "write fJ"]]
    foreach row $rows {
        lassign $row label current read write
        lappend lines [format "%-40s %12.2f %10.2f %8.1f %10.1f %10.1f" $label $current \
            [expr {$vdd * $current}] [expr {$current / $total * 100}] $read $write]
    }
    lappend lines [format "%-40s %12.2f %10.2f %8.1f %10.1f %10.1f" total $total \
        [dict get $found p_total_uw] 100.0 [expr {[dict get $found e_read_pj] * 1e3}] \
        [expr {[dict get $found e_write_pj] * 1e3}]]
    lappend lines [format "active power of the macro's measure %.2f uW; blocks add up within %.4f %%" \
        [dict get $found p_active_uw] [dict get $found sum_error_pct]]
    if {[dict exists $found header_loss_uw]} {
        lappend lines [format "the header dissipates %.2f uW of the VDDP blocks' power" \
            [dict get $found header_loss_uw]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "table"} {
        if {[llength $argv] < 2 || [llength $argv] > 3} {
            puts stderr "usage: tclsh tools/power.tcl table RUN \[SPLIT_RUN\]"
            exit 2
        }
        if {[catch {
            set split {}
            if {[llength $argv] == 3} {
                set split [power::run_figures [lindex $argv 2]]
            }
            puts [power::table [power::run_figures [lindex $argv 1]] $split]
        } message]} {
            puts stderr "power: $message"
            exit 1
        }
    } elseif {[llength $argv] > 1 || [catch {power::main {*}$argv} message]} {
        if {[llength $argv] > 1} {
            set message "usage: tclsh tools/power.tcl \[split\]"
        }
        puts stderr "power: $message"
        exit 1
    }
}
