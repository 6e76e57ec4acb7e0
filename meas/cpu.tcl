#!/usr/bin/env tclsh
# Prints cpu_s, the CPU seconds of an ngspice run, and memory_mb, its peak resident
# memory, from the cpu.txt and memory.txt that the deck's
# `shell tclsh meas/cpu_mark.tcl cpu.txt` line wrote in its run folder.

proc run_figure {dir name what {floor 0}} {
    set path [file join $dir $name]
    if {![file exists $path]} { error "cpu: the deck wrote no $name" }
    set f [open $path]
    set value [string trim [read $f]]
    close $f
    if {![string is double -strict $value] || $value < $floor} { error "cpu: '$value' in $name is not a $what" }
    return $value
}

proc cpu_seconds {dir} { run_figure $dir cpu.txt time }
proc memory_mb {dir} { run_figure $dir memory.txt size 1e-9 }

if {[info script] eq $argv0} {
    if {![info exists env(SIGNOFF_DIR)]} { error "cpu: SIGNOFF_DIR is not set" }
    puts "cpu_s = [cpu_seconds $env(SIGNOFF_DIR)]"
    puts "memory_mb = [memory_mb $env(SIGNOFF_DIR)]"
}
