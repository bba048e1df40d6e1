package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools model.tcl]

# value of a PWL list of time and level pairs at t
proc pwl_at {points t} {
    set last_t [lindex $points 0]
    set last_v [lindex $points 1]
    if {$t <= $last_t} {
        return $last_v
    }
    foreach {time level} [lrange $points 2 end] {
        if {$t <= $time} {
            return [expr {$last_v + ($level - $last_v) * ($t - $last_t) / ($time - $last_t)}]
        }
        set last_t $time
        set last_v $level
    }
    return $last_v
}

# wrdata file of PWL signals sampled every 5 ps from 0 to 30 ns
proc write_waves {name signals} {
    set lines {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 5e-12}]
        set row {}
        foreach points $signals {
            lappend row [format %.6e $t] [format %.6e [pwl_at $points $t]]
        }
        lappend lines [join $row " "]
    }
    return [makeFile [join $lines \n] $name]
}

# Synthetic column run at 1.2 V: rises at 2, 12 and 22 ns, falls 5 ns later;
# the selected wordline reaches 50 % 0.35 ns after the rise, SAE 0.45 ns
# after the fall. The falling bitline leaves its level 0.05 ns after the
# wordline's 50 % at rate V/ns; the other holds the given level at SAE.
proc column_case {name rate highs {bitline_first 0}} {
    set clk {0 0}
    set wl0 {0 0}
    set wl15 {0 0}
    set sae {0 0}
    set bl {0 1.2}
    set blb {0 1.2}
    foreach rise {2 12 22} stored {1 0 1} high $highs {
        set r [expr {$rise * 1e-9}]
        set f [expr {$r + 5e-9}]
        lappend clk [expr {$r - 50e-12}] 0 [expr {$r + 50e-12}] 1.2 [expr {$f - 50e-12}] 1.2 [expr {$f + 50e-12}] 0
        set wl_points [list [expr {$r + 0.3e-9}] 0 [expr {$r + 0.4e-9}] 1.2 [expr {$f + 0.2e-9}] 1.2 [expr {$f + 0.3e-9}] 0]
        if {$stored} {
            lappend wl0 {*}$wl_points
        } else {
            lappend wl15 {*}$wl_points
        }
        lappend sae [expr {$f + 0.4e-9}] 0 [expr {$f + 0.5e-9}] 1.2 [expr {$f + 1.9e-9}] 1.2 [expr {$f + 2.0e-9}] 0
        set start [expr {$r + 0.4e-9}]
        set t_empty [expr {$start + 1.2 / $rate * 1e-9}]
        set falling [list $start 1.2 $t_empty 0 [expr {$f + 0.8e-9}] 0 [expr {$f + 1.0e-9}] 1.2]
        set holding [list $start 1.2 [expr {$f + 0.3e-9}] $high [expr {$f + 0.8e-9}] $high [expr {$f + 1.0e-9}] 1.2]
        if {$stored != $bitline_first} {
            lappend blb {*}$falling
            lappend bl {*}$holding
        } else {
            lappend bl {*}$falling
            lappend blb {*}$holding
        }
    }
    lappend clk 30e-9 0
    lappend wl0 30e-9 0
    lappend wl15 30e-9 0
    lappend sae 30e-9 0
    lappend bl 30e-9 1.2
    lappend blb 30e-9 1.2
    return [write_waves $name [list $clk $wl0 $wl15 $sae {0 0 30e-9 0} $bl $blb]]
}

test model-column-known {known split, t_half and slope} -body {
    set path [column_case model_column_known.dat 2.0 {1.15 1.10 1.18}]
    set found [model::column_figures $path 1.2]
    list [near [dict get $found split_mv] 1100 2] [near [dict get $found t_half_ns] 0.35 0.005] \
        [near [dict get $found slope_mv_ns] -2000 20]
} -cleanup {
    removeFile model_column_known.dat
} -result {1 1 1}

test model-column-rate-doubled {a cell current twice as strong halves the fall time} -body {
    set path [column_case model_column_fast.dat 4.0 {1.15 1.10 1.18}]
    set found [model::column_figures $path 1.2]
    list [near [dict get $found t_half_ns] 0.2 0.005] [near [dict get $found slope_mv_ns] -4000 40]
} -cleanup {
    removeFile model_column_fast.dat
} -result {1 1}

test model-column-smallest-first {the smallest split is found in the first read too} -body {
    set path [column_case model_column_first.dat 2.0 {1.05 1.10 1.18}]
    near [dict get [model::column_figures $path 1.2] split_mv] 1050 2
} -cleanup {
    removeFile model_column_first.dat
} -result 1

test model-column-smallest-last {the smallest split is found in the last read too} -body {
    set path [column_case model_column_last.dat 2.0 {1.15 1.10 1.02}]
    near [dict get [model::column_figures $path 1.2] split_mv] 1020 2
} -cleanup {
    removeFile model_column_last.dat
} -result 1

test model-column-swapped {bitlines swapped against the stored data fail the measurement} -body {
    set path [column_case model_column_swapped.dat 2.0 {1.15 1.10 1.18} 1]
    set found [model::column_figures $path 1.2]
    expr {[dict get $found split_mv] < -1000}
} -cleanup {
    removeFile model_column_swapped.dat
} -returnCodes error -match glob -result {no fall through*}

test model-crossing-edges {rise and fall are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 1 0}
    list [model::crossing $times $values 1.5 rise] [model::crossing $times $values 1.5 fall] \
        [model::crossing $times $values 0.5 rise 2]
} -returnCodes error -result {no rise through 0.5 after 2}

test model-crossing-times {crossing times interpolate} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 1 0}
    list [model::crossing $times $values 1.5 rise] [model::crossing $times $values 1.5 fall]
} -result {1.5 2.5}

test model-integral {integral and minimum of a ramp} -body {
    set times {0 1 2 3}
    set values {0 2 4 2}
    list [model::integral $times $values 0 2] [model::integral $times $values 0.5 1.5] \
        [model::minimum $times $values 1 3]
} -result {4.0 2.0 2}

test model-error-magnitude {the error is a magnitude either way} -body {
    list [model::error_pct 110 100] [model::error_pct 90 100] [model::error_pct -110 -100]
} -result {10.0 10.0 10.0}

test model-figures {figures are read from a log} -body {
    model::figures "noise\nsplit_mv = 1150.5\nt_half_ns = abc\nslope_mv_ns = -2e3\n"
} -result {split_mv 1150.5 slope_mv_ns -2e3}

test model-missing-figure {a missing figure fails} -body {
    model::figure [model::figures "split_mv = 1"] t_half_ns
} -returnCodes error -result {no figure t_half_ns}

test model-missing-file {a missing waveform file fails} -body {
    model::read_waves [file join $here cases model_none.dat] 2
} -returnCodes error -match glob -result {cannot read *}

test model-garbled-file {a garbled waveform file fails} -body {
    model::read_waves [file join $here cases model_garbled.dat] 2
} -returnCodes error -match glob -result {*is not a number}

test model-short-row {a row with a vector missing fails} -body {
    model::read_waves [file join $here cases model_short_row.dat] 2
} -returnCodes error -match glob -result {*expected 4}

test model-time-order {time that does not increase fails} -body {
    model::read_waves [file join $here cases model_time_back.dat] 2
} -returnCodes error -match glob -result {*does not increase}

test model-ngspice-error {an ngspice run that reports an error fails} -body {
    set deck [makeFile "broken deck\nr1 a 0 1k\n.control\ntran 1n 10n\nprint v(nonexistent)\n.endc\n.end\n" model_broken.sp]
    model::ngspice [file dirname $deck] [file tail $deck]
} -cleanup {
    removeFile model_broken.sp
    file delete [file join [temporaryDirectory] model_broken.log]
} -returnCodes error -match glob -result {ngspice model_broken.sp*}

# the model on a cell of constant current (60 uA) into a constant bitline
# (20 fF): 3 V/ns from the wordline start at 0.295 ns after the rise, whose
# 50 % point is at 0.3 ns
set cases [file join $here cases]
set benches [file join [file dirname $here] model benches]
set icarus [file join [temporaryDirectory] model_icarus]
file mkdir $icarus

test model-linear-known {the model's figures on a linear bitline} -body {
    set found [model::figures [model::icarus $icarus [file join $benches macro_read_tb.sv] \
        [file join $cases model_linear.params]]]
    list [near [dict get $found split_mv] 1200 6] [near [dict get $found t_half_ns] 0.197 0.003] \
        [near [dict get $found slope_mv_ns] -3000 30] [near [dict get $found t_access_ns] 6.2 0.01] \
        [near [dict get $found p_active_uw] 146.1 2] [dict get $found errors] [dict get $found violations]
} -result {1 1 1 1 1 0 0}

test model-missing-parameter {a parameter file without a figure fails} -body {
    model::icarus $icarus [file join $benches macro_read_tb.sv] [file join $cases model_missing.params]
} -returnCodes error -match glob -result {*incomplete*}

test model-garbled-parameter {a parameter that is not a number fails} -body {
    model::icarus $icarus [file join $benches macro_read_tb.sv] [file join $cases model_garbled.params]
} -returnCodes error -match glob -result {*no value for t_sae*}

test model-no-parameter-file {a parameter file that is not there fails} -body {
    model::icarus $icarus [file join $benches macro_read_tb.sv] [file join $cases model_none.params]
} -returnCodes error -match glob -result {*cannot open*}

test model-rules {each power-mode rule counts once and makes Q unknown} -body {
    set found [model::figures [model::icarus $icarus [file join $cases model_rules_tb.sv] \
        [file join $cases model_linear.params]]]
    dict with found {
        list $q_read $header_rule $clamp_rule $q_unknown $recovery_rule $q_recovered $violations
    }
} -result {1 1 2 1 3 1 3}

# block-run measurements on synthetic waveforms
proc write_rows {name rows} {
    set lines {}
    foreach row $rows {
        set fields {}
        foreach {t v} $row {
            lappend fields [format %.6e $t] [format %.6e $v]
        }
        lappend lines [join $fields " "]
    }
    return [makeFile [join $lines \n] $name]
}

# one bitline of c fF falling under a current of i A that rises from 1 ns
# in ramp seconds
proc fall_rows {c i ramp} {
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        set v [expr {1.2 - [model::ramp_charge $i 1e-9 $ramp $t] / ($c * 1e-15)}]
        lappend rows [list $t $v]
    }
    return $rows
}

test model-ramp-charge {charge of a ramped current} -body {
    list [near [expr {[model::ramp_charge 90e-6 1e-9 0.1e-9 1.05e-9] * 1e15}] 1.125 1e-6] \
        [near [expr {[model::ramp_charge 90e-6 1e-9 0.1e-9 1.2e-9] * 1e15}] 13.5 1e-6] \
        [model::ramp_charge 90e-6 1e-9 0.1e-9 0.9e-9]
} -result {1 1 0.0}

test model-capacitance-ramped {the capacitance table of a ramped fall} -body {
    set path [write_rows model_fall.dat [fall_rows 20 90e-6 0.1e-9]]
    lassign [model::read_waves $path 1] times values
    set table [model::capacitance_table $times $values 90e-6 1.2 0.1e-9]
    set right 0
    dict for {j c} $table {
        incr right [near $c 20 0.2]
    }
    list $right [dict size $table]
} -cleanup {
    removeFile model_fall.dat
} -result {13 13}

test model-capacitance-constant {a constant current read as ramped gives a larger capacitance} -body {
    set path [write_rows model_fall_step.dat [fall_rows 10 40e-6 0]]
    lassign [model::read_waves $path 1] times values
    set step [model::capacitance_table $times $values 40e-6 1.2 0]
    set ramped [model::capacitance_table $times $values 40e-6 1.2 0.2e-9]
    list [near [dict get $step 12] 10 0.1] [near [dict get $step 6] 10 0.1] [expr {[dict get $ramped 12] < 9}]
} -cleanup {
    removeFile model_fall_step.dat
} -result {1 1 1}

# slice run: SAE at 4.3 and 10.3 ns, Q rising and then falling
proc resolve_rows {rise fall} {
    set rows {}
    for {set k 0} {$k <= 1230} {incr k} {
        set t [expr {$k * 1e-11}]
        set sae [expr {($t > 4.25e-9 && $t < 5.5e-9) || ($t > 10.25e-9 && $t < 11.5e-9) ? 1.2 : 0.0}]
        if {abs($t - 4.3e-9) < 0.05e-9} { set sae [expr {1.2 * ($t - 4.25e-9) / 0.1e-9}] }
        if {abs($t - 10.3e-9) < 0.05e-9} { set sae [expr {1.2 * ($t - 10.25e-9) / 0.1e-9}] }
        set q [expr {$t < 4.3e-9 + $rise ? 0.0 : ($t < 10.3e-9 + $fall ? 1.2 : 0.0)}]
        lappend rows [list $t $sae $t $q]
    }
    return $rows
}

test model-slice-resolve {the slower of the two decisions and the offset} -body {
    set dir [file join [temporaryDirectory] model_slice_a]
    file mkdir $dir
    set path [write_rows model_slice_a/resolve.dat [resolve_rows 0.7e-9 0.9e-9]]
    set first [model::slice_parameters $dir {vdd 1.2} "offset_mv = -1.5"]
    set path [write_rows model_slice_a/resolve.dat [resolve_rows 0.9e-9 0.7e-9]]
    set second [model::slice_parameters $dir {vdd 1.2} "offset_mv = 2.0"]
    list [near [dict get $first t_resolve_small] 0.9 0.02] [near [dict get $second t_resolve_small] 0.9 0.02] \
        [dict get $first offset] [dict get $second offset]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_slice_a]
} -result {1 1 -0.0015 0.002}

test model-slice-no-offset {a slice log without the offset fails} -body {
    set dir [file join [temporaryDirectory] model_slice_b]
    file mkdir $dir
    write_rows model_slice_b/resolve.dat [resolve_rows 0.7e-9 0.9e-9]
    model::slice_parameters $dir {vdd 1.2} "offset_mv = nan"
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_slice_b]
} -returnCodes error -result {no figure offset_mv}

test model-turn-on {wordline turn-on time from 30 % to 95 %} -body {
    near [expr {[model::turn_on {wl_rise {0 {0.3 0.30} 1 {0.5 0.32} 2 {0.95 0.41}}}] * 1e9}] 0.11 1e-9
} -result 1

# path run: rises at 2, 12 and 22 ns, 100 ps edges; the wordline ramps from
# 0.25 to 0.45 ns after its rise and falls 0.25 ns after the fall, SAE at the
# fall + 0.4 ns for 1.55 ns, precharge from the fall + 0.7 ns, Q0 at SAE +
# 0.6 ns, the supply drawing 300 uA throughout
proc path_case {name} {
    set clk {0 0}
    set wl0 {0 0}
    set wl15 {0 0}
    set sae {0 0}
    set pre_n {0 0}
    set q0 {0 0}
    set blb0 {0 1.2}
    foreach rise {2e-9 12e-9 22e-9} row {0 15 0} {
        set fall [expr {$rise + 5e-9}]
        lappend clk [expr {$rise - 50e-12}] 0 [expr {$rise + 50e-12}] 1.2 [expr {$fall - 50e-12}] 1.2 [expr {$fall + 50e-12}] 0
        set line [list [expr {$rise + 0.25e-9}] 0 [expr {$rise + 0.45e-9}] 1.2 [expr {$fall + 0.2e-9}] 1.2 [expr {$fall + 0.3e-9}] 0]
        if {$row == 0} { lappend wl0 {*}$line } else { lappend wl15 {*}$line }
        lappend sae [expr {$fall + 0.35e-9}] 0 [expr {$fall + 0.45e-9}] 1.2 [expr {$fall + 1.9e-9}] 1.2 [expr {$fall + 2.0e-9}] 0
        lappend pre_n [expr {$rise}] 0 [expr {$rise + 0.1e-9}] 1.2 [expr {$fall + 0.65e-9}] 1.2 [expr {$fall + 0.75e-9}] 0
        set level [expr {$row == 0 ? 1.2 : 0.0}]
        lappend q0 [expr {$fall + 0.95e-9}] [expr {1.2 - $level}] [expr {$fall + 1.05e-9}] $level
        if {$row == 0} {
            lappend blb0 [expr {$rise + 0.3e-9}] 1.2 [expr {$rise + 0.9e-9}] 0 [expr {$fall + 0.8e-9}] 0 [expr {$fall + 1.0e-9}] 1.2
        }
    }
    set rows {}
    for {set k 0} {$k <= 3100} {incr k} {
        set t [expr {$k * 1e-11}]
        set row {}
        foreach signal [list $clk $wl0 $wl15 $sae $pre_n $q0 {0 1.2} $blb0 {0 1.2} {0 -300e-6}] {
            lappend row $t [pwl_at $signal $t]
        }
        lappend rows $row
    }
    write_rows $name $rows
}

test model-path-known {row path, sense timing, energy and idle current} -body {
    set dir [file join [temporaryDirectory] model_path]
    file mkdir $dir
    path_case model_path/path.dat
    set found [model::path_parameters $dir {vdd 1.2}]
    set wordline {}
    dict for {k point} [dict get $found wl_rise] {
        lassign $point fraction at
        lappend wordline [near $at [expr {0.25 + 0.2 * $fraction}] 1e-3]
    }
    set times {}
    foreach {key value} {t_wl50 0.35 t_wl_off 0.25 t_sae 0.4 t_sae_width 1.55 t_precharge 0.7 t_resolve_full 0.6} {
        lappend times [near [dict get $found $key] $value 2e-3]
    }
    list [lsort -unique $wordline] [llength $wordline] [lsort -unique $times] \
        [near [dict get $found e_cycle] 3.6 0.01] [near [dict get $found i_idle] 300 0.5] \
        [near [dict get $found swing_path] 1.2 1e-3]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_path]
} -result {1 12 1 1 1 1}

test model-path-missing {a path run without its waveform file fails} -body {
    model::path_parameters [file join $here cases] {vdd 1.2}
} -returnCodes error -match glob -result {cannot read *path.dat}

# cell run: the bitline ramps from 1.2 V at 1 ns to 0 at 25 ns, each cell
# draws (wordline index + 1) * 10 uA per volt of bitline; the array bitline
# (10 fF) falls at 20 uA from 1 ns, the rail (3 pF) rises at 1 mA from 1.1 ns
proc cell_case {dir} {
    set rows {}
    for {set k 0} {$k <= 2500} {incr k} {
        set t [expr {$k * 1e-11}]
        set ramp [pwl_at {0 1.2 1e-9 1.2 25e-9 0} $t]
        set row [list $t $ramp]
        for {set i 0} {$i < 8} {incr i} {
            lappend row $t [expr {($i + 1) * 10e-6 * $ramp}]
        }
        lappend rows $row
    }
    write_rows $dir/cell_current.dat $rows
    set rows {}
    for {set k 0} {$k <= 2500} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend rows [list $t [expr {1.2 - 20e-6 * max(0, $t - 1e-9) / 10e-15}]]
    }
    write_rows $dir/array.dat $rows
    set rows {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend rows [list $t [expr {1e-3 * max(0, $t - 1.1e-9) / 3e-12}]]
    }
    write_rows $dir/rail.dat $rows
}

test model-cell-known {cell current table, array bitline and rail} -body {
    set dir [file join [temporaryDirectory] model_cell]
    file mkdir $dir
    cell_case model_cell
    set found [model::cell_parameters $dir 1.2 16.0]
    set right 0
    dict for {key current} [dict get $found cell_current] {
        lassign $key i j
        incr right [near $current [expr {($i + 1) * 10 * 1.2 * $j / 12}] 0.1]
    }
    list $right [near [dict get $found array_cap_mean] 10 0.05] [near [dict get $found c_rail] 3000 10] \
        [dict get $found r_header] [near [dict get $found wl_level 7] 1.2 1e-9] [near [dict get $found bl_level 6] 0.6 1e-9]
} -cleanup {
    file delete -force [file join [temporaryDirectory] model_cell]
} -result {104 1 1 16.0 1 1}

file delete -force $icarus
cleanupTests
