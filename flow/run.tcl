#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl [ORFS target], from the project root

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set target [expr {$argc > 0 ? [lindex $argv 0] : "finish"}]
set pdk_cdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]

# a whole run starts clean, because the flow does not track its own settings
if {$target eq "finish"} {
  foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
  }
}
file mkdir $work
set make [list make -C $::env(FLOW_HOME) \
  DESIGN_CONFIG=[file join $root flow config.mk] \
  WORK_HOME=$work FLOW_VARIANT=base]

# stock flow, one step at a time: under `make -j` the jobserver of the
# project's make reaches the flow's own make, whose steps then race (a
# floorplan step started before its inputs were written)
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
  unset -nocomplain ::env($name)
}
exec {*}$make $target >@ stdout 2>@ stderr
if {$target ne "finish"} {
  exit 0
}

set results [file join $work results ihp-sg13g2 ps_pmseq base]
foreach name {6_final.odb 6_final.gds 6_final.sdc 6_final.spef} {
  if {![file exists [file join $results $name]]} {
    puts stderr "flow: $name not written"
    exit 1
  }
}

# routed netlist in kit cells and in transistors, fill cells left out
set script [file join $work export.tcl]
set handle [open $script w]
puts $handle [string map [list @RESULTS@ $results @WORK@ $work @CDL@ $pdk_cdl] {
read_db @RESULTS@/6_final.odb
set fill {}
foreach master [[ord::get_db] getLibs] {
  foreach cell [$master getMasters] {
    if {[string match sg13g2_fill_* [$cell getName]]} {
      lappend fill [$cell getName]
    }
  }
}
write_verilog -remove_cells $fill @WORK@/ps_pmseq.v
write_cdl -masters @CDL@ @WORK@/ps_pmseq.cdl
exit
}]
close $handle
exec openroad -no_init -exit $script >@ stdout 2>@ stderr

# write_cdl leaves the fill cells out unless told otherwise. The sleep bench
# instantiates ps_pmseq by position, so the port order is checked as well.
set handle [open [file join $work ps_pmseq.cdl]]
set text [read $handle]
close $handle
if {![regexp -nocase -line {^\.subckt\s+ps_pmseq\s+(.*)$} $text -> ports]} {
  puts stderr "flow: ps_pmseq.cdl has no subcircuit ps_pmseq"
  exit 1
}
if {[string toupper [string trim $ports]] ne "CLAMP CLK HDR_OFF PD RST_N VDD VSS"} {
  puts stderr "flow: ps_pmseq.cdl has ports {$ports}, the sleep bench expects CLAMP CLK HDR_OFF PD RST_N VDD VSS"
  exit 1
}
if {[regexp -nocase {sg13g2_fill_} $text]} {
  puts stderr "flow: ps_pmseq.cdl holds fill cells"
  exit 1
}
puts "flow: wrote [file join $work ps_pmseq.cdl] and [file join $work ps_pmseq.v]"
