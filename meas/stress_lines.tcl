#!/usr/bin/env tclsh
# Called from an ngspice deck by `shell` after its transient: writes stress.cir, a
# control script that the deck sources to take the peak of every terminal pair of
# every rated MOS under one instance, from the netlist that was simulated (run.sp
# and cells.spice in the run folder). Each peak goes to stress_peaks.txt, a line a
# pair, so the raw waveforms never leave the run.
#   tclsh stress_lines.tcl CELL INSTANCE

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas stress.tcl]

proc stress::script {text cell instance} {
    set deck [regsub -all {\n\+} $text " "]
    if {![regexp -line -nocase "^\\s*$instance\\s+(.*\\S)\\s+$cell\\s*\$" $deck -> nets]} {
        error "stress_lines: no $instance line of $cell in the deck"
    }
    set nets [lmap net [regexp -all -inline {\S+} [string tolower $nets]] { expr {$net in {gnd vss} ? "0" : $net} }]
    set pairs [pairs [devices [subcircuits $text] $cell $instance $nets]]
    set lines [list "* stress peaks" ".control" "echo \"pairs [dict size $pairs]\" > stress_peaks.txt"]
    set index 0
    dict for {key value} $pairs {
        set terms [lmap node $key { expr {$node eq "0" ? "0" : "v($node)"} }]
        lappend lines "let peak = vecmax(abs([join $terms -]))" "echo \"$index \$&peak\" >> stress_peaks.txt"
        incr index
    }
    lappend lines ".endc" ".end"
    return [list [join $lines "\n"] $pairs]
}

# Reads stress_peaks.txt back against the same pairs and returns their peaks.
proc stress::read_peaks {path pairs} {
    if {![file exists $path]} { error "stress: no peaks file $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    if {[lindex $lines 0] ne "pairs [dict size $pairs]"} { error "stress: $path is not for these [dict size $pairs] pairs" }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\d+) (\S+)$} [string trim $line] -> index peak] || ![string is double -strict $peak]} {
            error "stress: garbled line '$line' in $path"
        }
        dict set values $index $peak
    }
    set peaks [dict create]
    set index 0
    dict for {key value} $pairs {
        if {![dict exists $values $index]} { error "stress: no peak for [join $key { - }] in $path" }
        dict set peaks $key [dict get $values $index]
        incr index
    }
    return $peaks
}

proc stress::netlist_text {dir} {
    set text {}
    foreach name {cells.spice run.sp} {
        set f [open [file join $dir $name]]
        append text [read $f] "\n"
        close $f
    }
    return $text
}

if {[info script] eq $argv0} {
    lassign $argv cell instance
    if {$instance eq {}} { error "usage: stress_lines.tcl CELL INSTANCE" }
    set f [open stress.cir w]
    puts $f [lindex [stress::script [stress::netlist_text .] $cell $instance] 0]
    close $f
}
