#!/usr/bin/env tclsh
# usage: tclsh tools/model.tcl, from the project root, as signoff's model
# bench; sourced, it only defines its procedures

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # cell current table: wordline levels as fractions of vdd, bitline points
    variable wordline_fractions {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    variable bitline_points 13

    # wordline points of the model, fractions of vdd
    variable rise_fractions {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95}

    # split of the small-split resolve run, V
    variable small_split 0.12
}

# waveform file of ngspice's wrdata: each row holds a time and a value for
# every vector; returns the time list followed by one value list a vector
proc model::read_waves {path vectors} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set columns [lrepeat $vectors {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 * $vectors} {
            error "$path: line $number has [llength $fields] fields, expected [expr {2 * $vectors}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path: line $number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "$path: line $number: time $time does not increase"
        }
        lappend times $time
        for {set k 0} {$k < $vectors} {incr k} {
            lset columns $k end+1 [lindex $fields [expr {2 * $k + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two samples"
    }
    return [list $times {*}$columns]
}

# value at time t, linear between samples
proc model::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $t} {
            set t0 [lindex $times $k-1]
            set v0 [lindex $values $k-1]
            set v1 [lindex $values $k]
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# first time after from at which values pass level, rising or falling
proc model::crossing {times values level direction {from -1e99}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 <= $from} {
            continue
        }
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
                || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $k-1]
            set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$t > $from} {
                return $t
            }
        }
    }
    error "no $direction through $level after $from"
}

# smallest value over the samples from t0 to t1
proc model::minimum {times values t0 t1} {
    set lowest {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1 && ($lowest eq {} || $v < $lowest)} {
            set lowest $v
        }
    }
    if {$lowest eq {}} {
        error "no sample from $t0 to $t1"
    }
    return $lowest
}

# integral of values over t0 to t1, trapezoids
proc model::integral {times values t0 t1} {
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "interval $t0 to $t1 is not inside the run"
    }
    set sum 0.0
    set last_t $t0
    set last_v [value_at $times $values $t0]
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set sum [expr {$sum + ($t - $last_t) * ($v + $last_v) / 2}]
        set last_t $t
        set last_v $v
    }
    set v [value_at $times $values $t1]
    return [expr {$sum + ($t1 - $last_t) * ($v + $last_v) / 2}]
}

# the "name = number" lines of a log, as a dict
proc model::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value] && [string is double -strict $value]
                && ![regexp -nocase {nan|inf} $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc model::figure {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    return [dict get $found $name]
}

# magnitude of the error of a model figure against the transistors, percent
proc model::error_pct {model_value column_value} {
    if {$column_value == 0} {
        error "transistor figure is zero"
    }
    return [expr {abs(($model_value - $column_value) / double($column_value)) * 100.0}]
}

# block run deck: the template's title, the corner's header and cells, the
# parameters, then the template with its includes taken from benches/
proc model::write_deck {template path params} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name is not set or not readable"
        }
    }
    set channel [open [file join $root benches $template] r]
    set lines [split [read $channel] \n]
    close $channel

    set out [open $path w]
    puts $out [lindex $lines 0]
    puts $out ".include \"$::env(SIGNOFF_HEADER)\""
    puts $out ".include \"$::env(SIGNOFF_NETLIST)\""
    dict for {name value} $params {
        puts $out ".param $name=$value"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+\.inc)\s*$} $line -> include]} {
            set line ".include \"[file join $root benches $include]\""
        }
        puts $out $line
    }
    close $out
}

# runs a deck in dir; a nonzero exit, a line that matches one of patterns
# (by default the model's own list) or a missing analysis fails
proc model::ngspice {dir deck {patterns {}}} {
    if {$patterns eq {}} {
        set patterns {{(?i)^\s*error} {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)fatal}
            {(?i)not available} {(?i)no such vector} {(?i)measure.*failed}}
    }
    set log [file join $dir [file rootname $deck].log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck << "" > $log 2>@1} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice $deck failed: $message"
    }
    foreach pattern $patterns {
        foreach line [split $text \n] {
            if {[regexp $pattern $line]} {
                error "ngspice $deck: $line"
            }
        }
    }
    if {![regexp {No\. of Data Rows} $text]} {
        error "ngspice $deck ran no analysis"
    }
    return $text
}

proc model::run_block {dir template params} {
    set deck [file rootname $template].run.sp
    write_deck $template [file join $dir $deck] $params
    set start [clock milliseconds]
    set text [ngspice $dir $deck]
    puts stderr [format "model: %s took %.1f s" $template [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $text
}

# cell current table, header and rail from the cell run; vdd in V, the
# table in uA, the rail in fF
proc model::cell_parameters {dir vdd header_ohm} {
    variable wordline_fractions
    variable bitline_points

    set parameters [dict create vdd $vdd r_header $header_ohm]
    set wl_count [llength $wordline_fractions]
    set waves [read_waves [file join $dir cell_current.dat] [expr {$wl_count + 1}]]
    set times [lindex $waves 0]
    set ramp [lindex $waves 1]
    set start [lindex $times 0]

    for {set j 0} {$j < $bitline_points} {incr j} {
        set level [expr {$vdd * $j / ($bitline_points - 1)}]
        dict set parameters bl_level $j $level
        for {set i 0} {$i < $wl_count} {incr i} {
            if {$j == 0} {
                # a bitline at ground draws nothing from a cell at ground
                set current 0.0
            } else {
                set at [crossing $times $ramp [expr {min($level, $vdd - 1e-3)}] fall $start]
                set current [expr {[value_at $times [lindex $waves [expr {$i + 2}]] $at] * 1e6}]
            }
            dict set parameters cell_current "$i $j" $current
        }
    }
    for {set i 0} {$i < $wl_count} {incr i} {
        dict set parameters wl_level $i [expr {$vdd * [lindex $wordline_fractions $i]}]
    }

    # array bitline alone, 20 uA
    lassign [read_waves [file join $dir array.dat] 1] times values
    set total 0.0
    dict for {j farad} [capacitance_table $times $values 20e-6 $vdd] {
        set total [expr {$total + $farad}]
    }
    dict set parameters array_cap_mean [expr {$total / $bitline_points}]

    # rail: 1 mA into the decap from 1.1 ns
    set waves [read_waves [file join $dir rail.dat] 1]
    set t_low [crossing [lindex $waves 0] [lindex $waves 1] 0.1 rise]
    set t_high [crossing [lindex $waves 0] [lindex $waves 1] 0.5 rise]
    dict set parameters c_rail [expr {1e-3 * ($t_high - $t_low) / 0.4 * 1e15}]
    return $parameters
}

# charge that a current rising from 0 at start to its full value in ramp
# seconds has drawn by time t
proc model::ramp_charge {current start ramp t} {
    set age [expr {$t - $start}]
    if {$age <= 0} {
        return 0.0
    }
    if {$age < $ramp} {
        return [expr {$current * $age * $age / (2 * $ramp)}]
    }
    return [expr {$current * ($age - $ramp / 2)}]
}

# capacitance in fF at the bitline points from a fall under a current that
# rises from 1 ns in ramp seconds
proc model::capacitance_table {times values current vdd {ramp 0}} {
    variable bitline_points
    set table [dict create]
    for {set j 0} {$j < $bitline_points} {incr j} {
        set level [expr {$vdd * $j / ($bitline_points - 1)}]
        set high [expr {min($level + 0.05, $vdd - 0.02)}]
        set low [expr {$high - 0.1}]
        if {$low < 0.02} {
            set low 0.02
            set high 0.12
        }
        set t_high [crossing $times $values $high fall]
        set t_low [crossing $times $values $low fall]
        set charge [expr {[ramp_charge $current 1e-9 $ramp $t_low] - [ramp_charge $current 1e-9 $ramp $t_high]}]
        dict set table $j [expr {$charge / ($high - $low) * 1e15}]
    }
    return $table
}

# read current of a cell at full wordline and bitline, A
proc model::read_current {parameters} {
    variable wordline_fractions
    variable bitline_points
    set top [expr {[llength $wordline_fractions] - 1}]
    return [expr {[dict get $parameters cell_current "$top [expr {$bitline_points - 1}]"] * 1e-6}]
}

# time in which the wordline turns a cell on, from 30 % to 95 % of its rise, s
proc model::turn_on {parameters} {
    set points [dict values [dict get $parameters wl_rise]]
    foreach point $points {
        lassign $point fraction at
        if {$fraction == 0.3} {
            set from $at
        }
        if {$fraction == 0.95} {
            set to $at
        }
    }
    return [expr {($to - $from) * 1e-9}]
}

# bitline capacitance table from the bitline run, discharged at current, fF
proc model::bitline_parameters {dir parameters current ramp} {
    set vdd [dict get $parameters vdd]

    # capacitance over windows of 100 mV, inside 20 mV of either rail
    lassign [read_waves [file join $dir bitline.dat] 1] times values
    dict set parameters bitline_cap [capacitance_table $times $values $current $vdd $ramp]
    return $parameters
}

# charge to bring a bitline from low back to high with the capacitance
# table, fC
proc model::recharge {parameters low high} {
    set charge 0.0
    set step 0.01
    for {set v $low} {$v < $high} {set v [expr {$v + $step}]} {
        set width [expr {min($step, $high - $v)}]
        set charge [expr {$charge + [capacitance $parameters [expr {$v + $width / 2}]] * $width}]
    }
    return $charge
}

proc model::capacitance {parameters v} {
    variable bitline_points
    set last [expr {$bitline_points - 1}]
    if {$v <= [dict get $parameters bl_level 0]} {
        return [dict get $parameters bitline_cap 0]
    }
    if {$v >= [dict get $parameters bl_level $last]} {
        return [dict get $parameters bitline_cap $last]
    }
    for {set j 0} {$j < $last} {incr j} {
        set v0 [dict get $parameters bl_level $j]
        set v1 [dict get $parameters bl_level [expr {$j + 1}]]
        if {$v <= $v1} {
            set c0 [dict get $parameters bitline_cap $j]
            set c1 [dict get $parameters bitline_cap [expr {$j + 1}]]
            return [expr {$c0 + ($c1 - $c0) * ($v - $v0) / ($v1 - $v0)}]
        }
    }
}

# row path, sense timing and read energy from the path run (rises at 2, 12
# and 22 ns; word 0 at 2 and 22, word 15 at 12); times in ns, energy in pJ
proc model::path_parameters {dir parameters} {
    set vdd [dict get $parameters vdd]
    set half [expr {$vdd / 2}]
    set waves [read_waves [file join $dir path.dat] 10]
    lassign $waves times clk wl0 wl15 sae pre_n q0 bl0 blb0 vddp supply

    set rise [crossing $times $clk $half rise 21e-9]
    set fall [crossing $times $clk $half fall $rise]
    variable rise_fractions
    set k 0
    foreach fraction $rise_fractions {
        set at [expr {([crossing $times $wl0 [expr {$fraction * $vdd}] rise $rise] - $rise) * 1e9}]
        dict set parameters wl_rise $k "$fraction $at"
        incr k
    }
    dict set parameters t_wl50 [expr {([crossing $times $wl0 $half rise $rise] - $rise) * 1e9}]
    dict set parameters t_wl_off [expr {([crossing $times $wl0 $half fall $fall] - $fall) * 1e9}]
    set t_sae [crossing $times $sae $half rise $fall]
    dict set parameters t_sae [expr {($t_sae - $fall) * 1e9}]
    dict set parameters t_sae_width [expr {([crossing $times $sae $half fall $t_sae] - $t_sae) * 1e9}]
    dict set parameters t_precharge [expr {([crossing $times $pre_n $half fall $fall] - $fall) * 1e9}]
    dict set parameters t_resolve_full [expr {([crossing $times $q0 $half rise $t_sae] - $t_sae) * 1e9}]

    # energy of the two cycles from 2 to 22 ns; the supply current is negative
    set first [crossing $times $clk $half rise 1e-9]
    set e_cycle [expr {-[integral $times $supply $first $rise] * $vdd / 2 * 1e12}]
    dict set parameters e_cycle $e_cycle

    # swing of the falling bitline
    set swing_low [minimum $times $blb0 $rise [expr {$fall + [dict get $parameters t_precharge] * 1e-9}]]
    dict set parameters swing_path [expr {$vdd - $swing_low}]

    # idle: the last 1.3 ns before the rise at 12 ns, uA
    set next [crossing $times $clk $half rise [expr {$first + 1e-9}]]
    set idle [expr {-[integral $times $supply [expr {$next - 1.5e-9}] [expr {$next - 0.2e-9}]] / 1.3e-9}]
    if {$idle <= 0} {
        error "idle supply current $idle A is not positive"
    }
    dict set parameters i_idle [expr {$idle * 1e6}]
    return $parameters
}

# energy of a cycle without its bitlines: 16 bitlines recharged over the
# swing of the path run, with the capacitance table, taken off; pJ
proc model::periphery_energy {parameters} {
    set vdd [dict get $parameters vdd]
    set low [expr {$vdd - [dict get $parameters swing_path]}]
    set bitlines [expr {16 * $vdd * [recharge $parameters $low $vdd] * 1e-3}]
    return [expr {[dict get $parameters e_cycle] - $bitlines}]
}

# resolve time at the small split from the slice run; offset from its print
proc model::slice_parameters {dir parameters log} {
    variable small_split
    set vdd [dict get $parameters vdd]
    set half [expr {$vdd / 2}]
    lassign [read_waves [file join $dir resolve.dat] 2] times sae q

    # decision a (Q rises) in the slot from 3 ns, b (Q falls) from 9 ns
    set sae_a [crossing $times $sae $half rise 3e-9]
    set sae_b [crossing $times $sae $half rise 9e-9]
    set resolve_a [expr {[crossing $times $q $half rise $sae_a] - $sae_a}]
    set resolve_b [expr {[crossing $times $q $half fall $sae_b] - $sae_b}]
    dict set parameters t_resolve_small [expr {max($resolve_a, $resolve_b) * 1e9}]
    dict set parameters split_small $small_split
    dict set parameters offset [expr {[figure [figures $log] offset_mv] * 1e-3}]
    return $parameters
}

# the figures that the column compares: smallest split at SAE over the three
# reads, and t_half and the slope of the read at 22 ns (word 0, BLB falling)
proc model::column_figures {path vdd} {
    set half [expr {$vdd / 2}]
    lassign [read_waves $path 7] times clk wl0 wl15 sae q0 bl0 blb0

    set split 1e9
    set from 1e-9
    foreach stored {1 0 1} {
        set rise [crossing $times $clk $half rise $from]
        set fall [crossing $times $clk $half fall $rise]
        set t_sae [crossing $times $sae $half rise $fall]
        set difference [expr {[value_at $times $bl0 $t_sae] - [value_at $times $blb0 $t_sae]}]
        set signed [expr {$stored ? $difference : -$difference}]
        set split [expr {min($split, $signed)}]
        set from [expr {$fall + 1e-9}]
    }

    set t_wl50 [crossing $times $wl0 $half rise $rise]
    set t_wl10 [crossing $times $wl0 [expr {0.1 * $vdd}] rise $rise]
    set start [value_at $times $blb0 $t_wl10]
    set t_half [expr {[crossing $times $blb0 $half fall $t_wl50] - $t_wl50}]
    set t_first [crossing $times $blb0 [expr {$start - 0.010}] fall $t_wl10]
    set t_last [crossing $times $blb0 [expr {$start - 0.110}] fall $t_first]
    return [dict create split_mv [expr {$split * 1000}] t_half_ns [expr {$t_half * 1e9}] \
        slope_mv_ns [expr {-100.0 / (($t_last - $t_first) * 1e9)}]]
}

# parameter file of the model
proc model::write_parameters {path parameters} {
    set out [open $path w]
    foreach key {vdd t_wl50 t_wl_off t_sae t_precharge t_resolve_full t_resolve_small
            split_small offset e_periphery r_header c_rail i_idle c_lumped e_cycle swing_path t_sae_width} {
        puts $out [format "%s %.6g" $key [dict get $parameters $key]]
    }
    dict for {k point} [dict get $parameters wl_rise] {
        puts $out [format "wl_rise %d %.6g %.6g" $k {*}$point]
    }
    dict for {i value} [dict get $parameters wl_level] {
        puts $out [format "wl_level %d %.6g" $i $value]
    }
    dict for {j value} [dict get $parameters bl_level] {
        puts $out [format "bl_level %d %.6g" $j $value]
    }
    dict for {j value} [dict get $parameters bitline_cap] {
        puts $out [format "bitline_cap %d %.6g" $j $value]
    }
    dict for {key value} [dict get $parameters cell_current] {
        puts $out [format "cell_current %s %.6g" $key $value]
    }
    close $out
}

# capacitor standing for the bitline of a lumped column beside its two cells
proc model::lumped {parameters} {
    set array [dict get $parameters array_cap_mean]
    return [expr {($array - 2 * ($array - 5.12) / 16) * 1e-15}]
}

# block runs for a parameter file: the cell run and the path run; with
# slice 1 the slice run adds the offset and the small-split resolve time,
# otherwise both take the path run's full-split figures
proc model::parameters {dir vdd {slice 1}} {
    set log [run_block $dir model_cell.sp {}]
    set parameters [cell_parameters $dir $vdd [figure [figures $log] r_header_ohm]]
    dict set parameters c_lumped [lumped $parameters]
    run_block $dir model_path.sp [dict create c_lumped [dict get $parameters c_lumped]]
    set parameters [path_parameters $dir $parameters]
    set current [read_current $parameters]
    set ramp [turn_on $parameters]
    run_block $dir model_bitline.sp [dict create i_read $current t_ramp $ramp]
    set parameters [bitline_parameters $dir $parameters $current $ramp]
    dict set parameters e_periphery [periphery_energy $parameters]
    if {$slice} {
        set log [run_block $dir model_slice.sp {}]
        set parameters [slice_parameters $dir $parameters $log]
    } else {
        dict set parameters t_resolve_small [dict get $parameters t_resolve_full]
        dict set parameters split_small $model::small_split
        dict set parameters offset 0.0
    }
    return $parameters
}

# parameter file for the sequencer's bench: the cell and path runs at tt on
# the schematic cells and the schematic slice that make netlists layout builds
proc model::sequencer_parameters {dir} {
    variable root
    file mkdir $dir
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

    set header [file join $dir header.spice]
    set out [open $header w]
    puts $out "* tt"
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        puts $out ".lib [file join $kit models $library] $section"
    }
    puts $out ".option seed=1 method=gear reltol=1e-4"
    puts $out ".temp 27"
    puts $out ".param vdd=1.2"
    close $out

    set netlist [file join $dir cells.spice]
    set out [open $netlist w]
    foreach path [list {*}[lsort [glob [file join $root build xschem ps_*.spice]]] \
            [file join $root build lvs ps_colslice.spice]] {
        set channel [open $path r]
        puts $out [read $channel]
        close $channel
    }
    close $out

    set init [file join $dir spice]
    file mkdir $init
    set out [open [file join $init .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    foreach model {psp103.osdi psp103_nqs.osdi mosvar.osdi r3_cmc.osdi} {
        puts $out "osdi [file join $kit osdi $model]"
    }
    close $out

    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SPICE_USERINIT_DIR) $init
    set parameters [parameters $dir 1.2 0]
    set path [file join $dir model.params]
    write_parameters $path $parameters
    return $path
}

# compiles and runs an Icarus bench of the model; returns its output
proc model::icarus {dir bench parameters_path {extra {}}} {
    variable root
    set binary [file join $dir [file rootname [file tail $bench]].vvp]
    exec iverilog -g2012 -o $binary [file join $root model ps_core_model.sv] $bench 2>@1
    set status [catch {exec vvp -n $binary +model_params=$parameters_path {*}$extra 2>@1} output]
    if {$status} {
        error "vvp [file tail $bench] failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR).*$} $output line]} {
        error "vvp [file tail $bench]: $line"
    }
    return $output
}

proc model::main {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)

    set parameters [parameters $dir $vdd]
    set parameters_path [file join $dir model.params]
    write_parameters $parameters_path $parameters

    set output [icarus $dir [file join $root model benches macro_read_tb.sv] $parameters_path]
    set found [figures $output]
    if {[figure $found errors] != 0 || [figure $found violations] != 0} {
        error "the model read the macro sequence wrong:\n$output"
    }

    run_block $dir model_column.sp [dict create c_lumped [dict get $parameters c_lumped]]
    set column [column_figures [file join $dir column.dat] $vdd]

    set lines {}
    foreach name {split_mv t_half_ns slope_mv_ns} prefix {split t_half slope} {
        lappend lines [format "%s_err_pct = %.2f" $prefix \
            [error_pct [figure $found $name] [dict get $column $name]]]
    }
    foreach name {split_mv t_half_ns slope_mv_ns t_access_ns p_active_uw} {
        lappend lines [format "model_%s = %.4g" $name [figure $found $name]]
    }
    foreach name {split_mv t_half_ns slope_mv_ns} {
        lappend lines [format "column_%s = %.4g" $name [dict get $column $name]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
