#!/usr/bin/env tclsh
# usage: tclsh tools/seq_sim.tcl, from the project root

namespace eval seq_sim {
  variable design rtl/ps_pmseq.sv
  variable routed build/flow/ps_pmseq.v
  variable model_bench rtl/ps_pmseq_tb.sv
}

source [file join [file dirname [file normalize [info script]]] model.tcl]

# the one "name = N" line of a bench's output
proc seq_sim::parse_count {text name} {
  set values {}
  foreach line [split $text \n] {
    if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
      lappend values $value
    }
  }
  if {[llength $values] == 0} {
    error "no '$name' line"
  }
  if {[llength $values] > 1} {
    error "'$name' printed [llength $values] times"
  }
  set value [lindex $values 0]
  if {![regexp {^\d+$} $value]} {
    error "'$name' is '$value', not a count"
  }
  return [scan $value %d]
}

proc seq_sim::work_dir {} {
  if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
  } else {
    set work build/seq/sim
  }
  file mkdir $work
  return $work
}

proc seq_sim::compile {name sources} {
  set image [file join [work_dir] $name.vvp]
  if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    error "iverilog $name: $output"
  }
  return $image
}

proc seq_sim::run {image args} {
  if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
    error "vvp [file tail $image] $args: $output"
  }
  set handle [open [file rootname $image][string map {+ _ / _ = _} [join $args ""]].log w]
  puts $handle $output
  close $handle
  return $output
}

# Icarus rejects the kit's specify blocks, so the routed netlist runs on a
# copy of the cell models without them, each delayed_ input wired to its pin
proc seq_sim::functional_cells {source path} {
  if {![file isfile $source]} {
    error "$source: missing"
  }
  set handle [open $source]
  set text [read $handle]
  close $handle
  set blocks [regsub -all {\mspecify\M.*?\mendspecify\M} $text {} text]
  regsub -all -line {^\s*wire\s+delayed_[^;]*;\s*$} $text {} text
  regsub -all {\mdelayed_(\w+)} $text {\1} text
  if {$blocks == 0 || [string match *delayed_* $text]} {
    error "$source: cell models not in the expected form"
  }
  set handle [open $path w]
  puts $handle $text
  close $handle
}

proc seq_sim::main {} {
  variable design
  variable routed
  variable model_bench

  if {![file isfile $routed]} {
    error "$routed: missing, run make flow"
  }
  set cell_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
  set cells [file join [work_dir] sg13g2_functional.v]
  functional_cells [file join $cell_models sg13g2_stdcell.v] $cells
  set views [list rtl [list $design] gate [list $cells [file join $cell_models sg13g2_udp.v] $routed]]

  # reset test, power-up with the clock running and with it stopped
  set unknown 0
  foreach {view sources} $views {
    set image [compile reset_$view [concat $sources rtl/ps_pmseq_reset_tb.sv]]
    set count 0
    foreach arguments {{} {+stopped} {+stopped +asleep}} {
      incr count [parse_count [run $image {*}$arguments] unknown_outputs]
    }
    puts "${view}_unknown_outputs = $count"
    incr unknown $count
  }
  puts "unknown_outputs = $unknown"

  # self-check of the sequencer alone
  set own 0
  foreach {view sources} $views {
    set image [compile sequence_$view [concat $sources rtl/ps_pmseq_seq_tb.sv]]
    set count [parse_count [run $image] failures]
    puts "${view}_sequencer_failures = $count"
    incr own $count
  }
  puts "sequencer_failures = $own"

  # bench around the macro model, with the figures of its power-mode rules
  # from block runs at tt
  if {![file isfile $model_bench]} {
    error "$model_bench: missing"
  }
  set parameters [model::sequencer_parameters [file join [work_dir] model_blocks]]
  set image [compile model [concat $design model/ps_core_model.sv $model_bench]]
  set model [parse_count [run $image +model_params=$parameters] failures]
  puts "model_bench_failures = $model"
  puts "failures = [expr {$own + $model}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {[catch seq_sim::main message]} {
    puts stderr "seq_sim: $message"
    exit 1
  }
}
