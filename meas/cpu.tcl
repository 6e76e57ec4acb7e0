#!/usr/bin/env tclsh
# Prints cpu_s, the CPU seconds of an ngspice run, and memory_mb, its peak resident
# memory, from the cpu.txt and memory.txt that the deck's
# `shell tclsh meas/cpu_mark.tcl cpu.txt` line wrote in its run folder.

proc cpu_seconds {dir} {
    set path [file join $dir cpu.txt]
    if {![file exists $path]} { error "cpu: the deck wrote no cpu.txt" }
    set f [open $path]
    set value [string trim [read $f]]
    close $f
    if {![string is double -strict $value] || $value < 0} { error "cpu: '$value' in cpu.txt is not a time" }
    return $value
}

proc memory_mb {dir} {
    set path [file join $dir memory.txt]
    if {![file exists $path]} { error "cpu: the deck wrote no memory.txt" }
    set f [open $path]
    set value [string trim [read $f]]
    close $f
    if {![string is double -strict $value] || $value <= 0} { error "cpu: '$value' in memory.txt is not a size" }
    return $value
}

if {[info script] eq $argv0} {
    if {![info exists env(SIGNOFF_DIR)]} { error "cpu: SIGNOFF_DIR is not set" }
    puts "cpu_s = [cpu_seconds $env(SIGNOFF_DIR)]"
    puts "memory_mb = [memory_mb $env(SIGNOFF_DIR)]"
}
