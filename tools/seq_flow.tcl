#!/usr/bin/env tclsh
# usage: tclsh tools/seq_flow.tcl, from the project root after make flow

namespace eval seq_flow {
  variable results build/flow/results/ihp-sg13g2/ps_pmseq/base
  variable reports build/flow/reports/ihp-sg13g2/ps_pmseq/base
  variable logs build/flow/logs/ihp-sg13g2/ps_pmseq/base
  variable libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
  }
}

proc seq_flow::read_text {path} {
  if {![file isfile $path]} {
    error "$path: missing"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# violations listed by the detailed router, each a line and its indented details
proc seq_flow::count_drc_report {text} {
  set count 0
  foreach line [split $text \n] {
    if {[regexp {^violation type:} $line]} {
      incr count
    } elseif {[string trim $line] eq ""} {
      continue
    } elseif {$count > 0 && [regexp {^\s+\S} $line]} {
      continue
    } else {
      error "drc report: unread line '$line'"
    }
  }
  return $count
}

# violation count of the router's last iteration
proc seq_flow::last_route_count {text} {
  set matches [regexp -all -inline {Number of violations = (\d+)\.} $text]
  if {[llength $matches] == 0} {
    error "route log: no violation count"
  }
  return [lindex $matches end]
}

# worst setup and hold slack from one sta run
proc seq_flow::parse_sta {text} {
  set found {}
  foreach line [split $text \n] {
    if {[regexp {^seq_flow (setup|hold) (\S+)$} $line -> kind value]} {
      if {![regexp {^-?\d+(\.\d+)?$} $value]} {
        error "sta: $kind slack '$value' is not a number"
      }
      if {[dict exists $found $kind]} {
        error "sta: $kind slack printed twice"
      }
      dict set found $kind $value
    }
  }
  foreach kind {setup hold} {
    if {![dict exists $found $kind]} {
      error "sta: no $kind slack"
    }
  }
  return $found
}

# loads of the CLK port in the routed netlist, as {instance master pin}
proc seq_flow::clock_loads {text} {
  set loads {}
  set statement ""
  foreach line [split $text \n] {
    append statement " " [string trim $line]
    if {![string match *\; $statement]} {
      continue
    }
    if {[regexp {^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*)\)\s*;$} $statement -> master instance pins]} {
      foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $pins] {
        if {$net eq "CLK"} {
          lappend loads [list $instance $master $pin]
        }
      }
    }
    set statement ""
  }
  return $loads
}

proc seq_flow::worst {values} {
  return [tcl::mathfunc::min {*}$values]
}

proc seq_flow::run_sta {corner library} {
  variable results
  set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/seq/flow_sta"}]
  file mkdir $work
  set script [file join $work sta_$corner.tcl]
  set handle [open $script w]
  puts $handle [join [list \
    "set sta_recovery_removal_checks_enabled 1" \
    "set sta_gated_clock_checks_enabled 1" \
    "read_liberty $library" \
    "read_verilog $results/6_final.v" \
    "link_design ps_pmseq" \
    "read_sdc flow/constraint.sdc" \
    "set_propagated_clock \[all_clocks\]" \
    "set_timing_derate -early 0.95" \
    "set_timing_derate -late 1.05" \
    "read_spef $results/6_final.spef" \
    "report_checks -path_delay max -format full_clock_expanded -digits 3 > $work/paths_$corner.rpt" \
    "report_checks -path_delay min -format full_clock_expanded -digits 3 >> $work/paths_$corner.rpt" \
    "puts \"seq_flow setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"" \
    "puts \"seq_flow hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"" \
    "exit"] \n]
  close $handle
  if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
    error "sta at $corner failed: $output"
  }
  set handle [open [file join $work sta_$corner.log] w]
  puts $handle $output
  close $handle
  return [parse_sta $output]
}

proc seq_flow::main {} {
  variable results
  variable reports
  variable logs
  variable libraries

  foreach name {6_final.odb 6_final.gds 6_final.v 6_final.spef} {
    if {![file isfile [file join $results $name]]} {
      error "[file join $results $name]: missing, run make flow"
    }
  }

  # routing
  set report_count [count_drc_report [read_text [file join $reports 5_route_drc.rpt]]]
  set log_count [last_route_count [read_text [file join $logs 5_2_route.log]]]
  puts "drc_report_violations = $report_count"
  puts "route_log_violations = $log_count"
  puts "drc_violations = [expr {max($report_count, $log_count)}]"

  # clock pin
  set loads [clock_loads [read_text [file join $results 6_final.v]]]
  set gate_loads 0
  foreach load $loads {
    if {[regexp {^sg13g2_n?and2_\d+$} [lindex $load 1]]} {
      incr gate_loads
    }
  }
  puts "clock_pin_loads = [llength $loads]"
  puts "clock_pin_gate_loads = $gate_loads"

  # timing, one corner a run
  set setup {}
  set hold {}
  set library_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
  foreach {corner library} $libraries {
    set slack [run_sta $corner [file join $library_dir $library]]
    puts "setup_slack_${corner}_ns = [dict get $slack setup]"
    puts "hold_slack_${corner}_ns = [dict get $slack hold]"
    lappend setup [dict get $slack setup]
    lappend hold [dict get $slack hold]
  }
  puts "setup_slack_ns = [worst $setup]"
  puts "hold_slack_ns = [worst $hold]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {[catch seq_flow::main message]} {
    puts stderr "seq_flow: $message"
    exit 1
  }
}
