package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] tools power.tcl]

# The stand-in core of tests/cases/power_core.sp holds resistors only: the
# array draws vdd / 12k from VDD, ps_phase vddp / 6k, each of two slices
# vddp / 24k (precharge), vddp / 48k (write driver) and vddp / 12k (sense
# amplifier), all through a 100 Ohm header, and the write-enable gate draws
# vdd / 1.2k while WE is low in the write cycle. Two resistors of the core
# itself, vdd / 120k on VDD and vddp / 240k on VDDP, are its other blocks.

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set vdd 1.2
set parallel [expr {1.0 / (1.0 / 6e3 + 2 * (1.0 / 24e3 + 1.0 / 48e3 + 1.0 / 12e3) + 1.0 / 240e3)}]
set vddp [expr {$vdd * $parallel / ($parallel + 100.0)}]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc deck_lines {cells} {
    global cases
    set dir [makeDirectory deck_$cells]
    power::write_deck [file join $cases power_bench.sp] [file join $cases power_header.spice] \
        [file join $cases power_cells_$cells.spice] [file join $dir power.sp]
    set channel [open [file join $dir power.sp] r]
    set text [read $channel]
    close $channel
    removeDirectory deck_$cells
    return [split $text \n]
}

proc run_toy {cells} {
    global cases
    set dir [makeDirectory run_$cells]
    set text [power::run [file join $cases power_bench.sp] [file join $cases power_header.spice] \
        [file join $cases power_cells_$cells.spice] $dir]
    removeDirectory run_$cells
    return [power::printed $text]
}

# a bench of the stand-in core with one line changed
proc bench_with {name from to} {
    global cases
    set channel [open [file join $cases power_bench.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list "power_core.sp" [file join $cases power_core.sp] \
        "power_measure.inc" [file join $cases power_measure.inc]] $text]
    return [makeFile [string map [list $from $to] $text] $name]
}

test power-1.1 {the core's blocks stand at the top level under their hierarchical names} -body {
    set lines [deck_lines hier]
    list [expr {"xcore.xarray vdd 0 ps_array" in $lines}] \
        [expr {"xcore.xcol1.xsense xcore.vddp vdd 0 ps_senseamp" in $lines}] \
        [llength [lsearch -all -regexp $lines {^xcore\s}]]
} -result {1 1 0}

test power-1.2 {a probe on every supply pin and on no other pin} -body {
    list [llength [lsearch -all -regexp [deck_lines hier] {^\.probe }]] \
        [llength [lsearch -all -regexp [deck_lines flat] {^\.probe }]] \
        [expr {".probe i(xcore.xwen_gate,1)" in [deck_lines flat]}] \
        [expr {".probe i(xcore.xwen_gate,2)" in [deck_lines flat]}]
} -result {21 13 1 0}

test power-1.3 {the netlist's slice replaces the bench's own copy} -body {
    llength [lsearch -all -regexp [deck_lines flat] {^\.subckt ps_colslice}]
} -result 0

test power-1.4 {a bench with no core fails} -body {
    set bench [bench_with nocore.sp "xcore we vdd 0 ps_core" "xother we vdd 0 ps_other"]
    power::write_deck $bench [file join $cases power_header.spice] \
        [file join $cases power_cells_flat.spice] [makeFile {} nocore.run.sp]
} -returnCodes error -match glob -result {*places no ps_core}

test power-1.5 {a bench with no read window fails} -body {
    set measure [makeFile ".control\ntran 0.1n 100n\nprint i(vvdd)\n.endc" nowindow.inc]
    set bench [bench_with nowindow.sp [file join $cases power_measure.inc] $measure]
    power::write_deck $bench [file join $cases power_header.spice] \
        [file join $cases power_cells_flat.spice] [makeFile {} nowindow.run.sp]
} -returnCodes error -match glob -result {*measures no average supply current*}

test power-1.6 {a bench with no transient fails} -body {
    set measure [makeFile ".control\nop\n.endc" notran.inc]
    set bench [bench_with notran.sp [file join $cases power_measure.inc] $measure]
    power::write_deck $bench [file join $cases power_header.spice] \
        [file join $cases power_cells_flat.spice] [makeFile {} notran.run.sp]
} -returnCodes error -match glob -result {*runs no transient}

test power-1.8 {a missing netlist fails} -body {
    power::write_deck [file join $cases power_bench.sp] [file join $cases power_header.spice] \
        [file join $cases no_such_cells.spice] [makeFile {} missing.run.sp]
} -returnCodes error -match glob -result {cannot read*}

test power-1.7 {a source inside the core fails} -body {
    set core [makeFile ".subckt ps_core WE VDD VSS\nvbad VDD VSS 1\n.ends" badcore.sp]
    set bench [bench_with badcore.bench.sp [file join $cases power_core.sp] $core]
    power::write_deck $bench [file join $cases power_header.spice] \
        [file join $cases power_cells_flat.spice] [makeFile {} badcore.run.sp]
} -returnCodes error -match glob -result {*does not take}

test power-2.1 {mean over the samples inside the window} -body {
    list [power::mean {0 1 2 3 4} {0 1 2 3 4} 1 3] [power::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5] \
        [power::mean {0 1 2 3 4} {0 0 4 4 4} 0 4]
} -result {2.0 2.0 2.5}

test power-2.2 {a window outside the run fails} -body {
    power::mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*not inside the run}

test power-3.1 {blocks of the stand-in core through ngspice, slice as its hierarchy} -constraints ngspice -body {
    set found [run_toy hier]
    list [near [dict get $found i_array_ua] 100.0 0.01] \
        [near [dict get $found i_clock_ua] [expr {$vddp / 6e3 * 1e6}] 0.01] \
        [near [dict get $found i_precharge_ua] [expr {2 * $vddp / 24e3 * 1e6}] 0.01] \
        [near [dict get $found i_wdrv_ua] [expr {2 * $vddp / 48e3 * 1e6}] 0.01] \
        [near [dict get $found i_senseamp_ua] [expr {2 * $vddp / 12e3 * 1e6}] 0.01] \
        [near [dict get $found header_loss_uw] [expr {($vdd - $vddp) ** 2 / 100.0 * 1e6}] 0.01] \
        [near [dict get $found i_other_ua] [expr {($vdd / 120e3 + $vddp / 240e3) * 1e6}] 0.01] \
        [near [dict get $found sum_error_pct] 0 0.001]
} -result {1 1 1 1 1 1 1 1}

test power-3.2 {the write cycle's energy, the read's energy and the flat slice} -constraints ngspice -body {
    set found [run_toy flat]
    list [near [dict get $found e_write_wen_fj] [expr {$vdd * $vdd / 1.2e3 * 9.9e-9 * 1e15}] 5] \
        [near [dict get $found e_read_array_fj] [expr {$vdd * $vdd / 12e3 * 10e-9 * 1e15}] 0.5] \
        [near [dict get $found e_read_pj] [expr {$vdd * ($vdd / 12e3 + $vdd / 120e3 + $vddp / $parallel) * 10e-9 * 1e12}] 0.001] \
        [near [dict get $found i_slice_ua] [expr {($vddp / $parallel - $vddp / 6e3 - $vddp / 240e3) * 1e6}] 0.01] \
        [near [dict get $found p_total_uw] [dict get $found p_active_uw] 0.01]
} -result {1 1 1 1 1}

# waveforms of known currents: 100 uA into the array from VDD, 200 uA into
# ps_phase from VDDP through the header, VDDP 10 mV below VDD
proc known_table {args} {
    set options [dict merge {phase 200e-6 supply -300e-6} $args]
    set times {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 1e-9}]
    }
    set count [llength $times]
    return [dict create time $times vref [lrepeat $count 1.2] vvdd#branch [lrepeat $count [dict get $options supply]] \
        vdd [lrepeat $count 1.2] xcore.vddp [lrepeat $count 1.19] \
        xcore.xarray:vdd#branch [lrepeat $count 100e-6] \
        xcore.xphase:vddp#branch [lrepeat $count [dict get $options phase]] \
        xcore.xheader:vdd#branch [lrepeat $count 200e-6] \
        xcore.xheader:vddp#branch [lrepeat $count -200e-6]]
}

set known_probes {
    {xcore.xarray:vdd#branch 1 vdd xcore.xarray}
    {xcore.xphase:vddp#branch 1 xcore.vddp xcore.xphase}
    {xcore.xheader:vdd#branch 1 vdd xcore.xheader}
    {xcore.xheader:vddp#branch 1 xcore.vddp xcore.xheader}
}

proc known_report {table probes {measured {errors 0 p_active_uw 360.0}}} {
    power::printed [power::report [power::figures $table $probes {vdd xcore.vddp} {30e-9 70e-9}] $measured]
}

test power-4.1 {known currents give their blocks, power and header loss} -body {
    set found [known_report [known_table] $known_probes]
    list [dict get $found i_array_ua] [dict get $found i_clock_ua] [dict get $found p_clock_uw] \
        [dict get $found i_header_ua] [dict get $found header_loss_uw] [dict get $found e_read_clock_fj]
} -result {100.000 200.000 240.000 0.000 2.000 2400.00}

test power-4.2 {a block read twice over does not add up} -body {
    known_report [known_table phase 400e-6] $known_probes
} -returnCodes error -match glob -result {blocks add up*}

test power-4.3 {a probe of swapped sign does not add up} -body {
    known_report [known_table] [lreplace $known_probes 1 1 {xcore.xphase:vddp#branch -1 xcore.vddp xcore.xphase}]
} -returnCodes error -match glob -result {blocks add up*}

test power-4.4 {a total off the measure's active power fails} -body {
    known_report [known_table] $known_probes {errors 0 p_active_uw 720.0}
} -returnCodes error -match glob -result {total 360.00 uW is not*}

test power-4.5 {a wrong read fails} -body {
    known_report [known_table] $known_probes {errors 3 p_active_uw 360.0}
} -returnCodes error -match glob -result {*3 wrong bits}

test power-4.6 {a measure with no active power fails} -body {
    known_report [known_table] $known_probes {errors 0}
} -returnCodes error -match glob -result {*printed no p_active_uw}

test power-4.7 {a supply that delivers nothing fails} -body {
    known_report [known_table supply 300e-6] $known_probes
} -returnCodes error -match glob -result {the supply delivers no current*}

test power-4.8 {a probe missing from the waveforms fails} -body {
    known_report [known_table] [linsert $known_probes 0 {xcore.xrowdec:vddp#branch 1 xcore.vddp xcore.xrowdec}]
} -returnCodes error -match glob -result {no vector xcore.xrowdec:vddp#branch*}

test power-5.1 {a missing waveform file fails} -body {
    power::read_table [file join $cases power_none.dat]
} -returnCodes error -match glob -result {cannot read*}

test power-5.2 {a garbled number fails} -body {
    power::read_table [file join $cases power_garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test power-5.3 {a cut line fails} -body {
    power::read_table [file join $cases power_cut.dat]
} -returnCodes error -match glob -result {*has 2 fields, expected 3}

test power-5.4 {time that goes back fails} -body {
    power::read_table [file join $cases power_back.dat]
} -returnCodes error -match glob -result {*does not increase}

test power-5.5 {waveforms with no vector names fail} -body {
    power::read_table [file join $cases power_unnamed.dat]
} -returnCodes error -match glob -result {*no vector names*}

test power-6.1 {the slice's parts take their shares of the split run} -body {
    set text [power::table [power::run_figures [file join $cases power_run]] \
        [power::run_figures [file join $cases power_split]]]
    list [regexp {precharge, scaled\s+60\.00\s+72\.00\s+20\.0\s+720\.0\s+750\.0} $text] \
        [regexp {write drivers, scaled\s+20\.00\s+24\.00\s+6\.7\s+240\.0\s+1500\.0} $text] \
        [regexp {\ntotal\s+300\.00\s+360\.00\s+100\.0\s+3600\.0\s+4500\.0} $text]
} -result {1 1 1}

test power-6.2 {a folder with no log of the bench fails} -body {
    power::run_figures $cases
} -returnCodes error -match glob -result {*0 logs of the power bench*}

test power-6.3 {a split run with no slice parts fails} -body {
    power::table [power::run_figures [file join $cases power_run]] [power::run_figures [file join $cases power_run]]
} -returnCodes error -match glob -result {the split run has no precharge}

test power-7.1 {the split netlist takes the slice's schematic hierarchy in place of its extraction} -body {
    set dir [makeDirectory swap]
    set out [file join $dir cells.spice]
    set dropped [power::swap_slice [file join $cases power_cells_flat.spice] \
        [file join $cases power_slice_schematic.spice] $out]
    lassign [power::subcircuits [power::logical_lines $out]] - defs
    removeDirectory swap
    list $dropped [power::hierarchical [dict get $defs ps_colslice]] [lsort [dict keys $defs]] \
        [llength [dict get $defs ps_colslice body]]
} -result {1 1 {ps_array ps_colslice ps_header ps_phase ps_precharge ps_senseamp ps_wdrv ps_wen} 3}

test power-7.2 {a schematic whose slice is flat fails} -body {
    set dir [makeDirectory swap]
    set code [catch {power::swap_slice [file join $cases power_cells_flat.spice] \
        [file join $cases power_cells_flat.spice] [file join $dir cells.spice]} message]
    removeDirectory swap
    list $code $message
} -match glob -result {1 {*holds no hierarchical ps_colslice}}

test power-7.3 {a missing schematic fails} -body {
    power::swap_slice [file join $cases power_cells_flat.spice] [file join $cases power_none.spice] \
        [file join [temporaryDirectory] cells.spice]
} -returnCodes error -match glob -result {cannot read*power_none.spice}

test power-7.4 {a netlist with no slice fails} -body {
    power::swap_slice [file join $cases power_header.spice] [file join $cases power_slice_schematic.spice] \
        [file join [temporaryDirectory] cells.spice]
} -returnCodes error -match glob -result {*holds no ps_colslice}

cleanupTests
