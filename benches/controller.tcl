#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build rtl]
}
file mkdir $work
set image [file join $work test_ctrl_tb.vvp]

# COMPILE
if {[catch {exec iverilog -g2012 -s test_ctrl_tb -o $image \
        [file join $root rtl test_ctrl.sv] [file join $root rtl test_ctrl_tb.sv] 2>@1} message]} {
    puts stderr "compile failed: $message"
    exit 1
}

# RUN
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts stderr "simulation failed: $log"
    exit 1
}
puts $log

# A log without its final count means the testbench stopped early.
if {![regexp -line {^failures = \d+$} $log]} {
    puts stderr "no failure count in the simulation log"
    exit 1
}
