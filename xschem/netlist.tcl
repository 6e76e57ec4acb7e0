#!/usr/bin/env tclsh
# Writes build/netlist/CELL.spice for every xschem/CELL.sch (or the cells named on the command line).

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
file mkdir $out
if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set env(PDK) ihp-sg13g2
file mkdir [file join $env(HOME) .xschem]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

set cells $argv
if {![llength $cells]} {
    foreach path [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]] {
        lappend cells [file rootname [file tail $path]]
    }
}

# NETLIST EACH CELL
foreach cell $cells {
    set target [file join $out $cell.spice]
    file delete -force $target
    cd [file join $root xschem]
    set log [exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $out -N $cell.spice $cell.sch 2>@1]
    if {![file exists $target] || ![regexp -line {^\.subckt } [read [set f [open $target]]][close $f]]} {
        puts stderr $log
        error "xschem wrote no subcircuit for $cell"
    }
    puts "netlist $cell"
}
