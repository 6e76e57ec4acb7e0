#!/usr/bin/env tclsh
# Called from an ngspice deck by `shell` after its transient: writes stress.cir, a
# control script that the deck sources to take the peak of every terminal pair of
# every rated MOS under one instance, from the netlist that was simulated (run.sp
# and cells.spice in the run folder). Each peak goes to stress_peaks.txt, a line a
# pair, so the raw waveforms never leave the run.
#   tclsh stress_lines.tcl CELL INSTANCE
# At build time it writes the .save lines of the same nodes for a deck, from the
# project's netlists, so the run holds only what the stress script reads. Each
# DRAWN netlist (a drawn cell's flat LVS netlist, whose net names are the labels
# that its extraction keeps) stands in for the schematic of its cell in a second
# list, and the lines name the nodes of both, so that the run saves what the
# script reads whether it simulates the schematic or the extracted layout. A
# .save of a node that the simulated netlist lacks is ignored by ngspice; a node
# that the script reads and the run did not save fails the script.
#   tclsh stress_lines.tcl save DECK CELL INSTANCE OUT ?DRAWN ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas stress.tcl]

proc stress::instance_pairs {text cell instance} {
    set deck [regsub -all {\n\+} $text " "]
    if {![regexp -line -nocase "^\\s*$instance\\s+(.*\\S)\\s+$cell\\s*\$" $deck -> nets]} {
        error "stress_lines: no $instance line of $cell in the deck"
    }
    set nets [lmap net [regexp -all -inline {\S+} [string tolower $nets]] { expr {$net in {gnd vss} ? "0" : $net} }]
    return [pairs [devices [subcircuits $text] $cell $instance $nets]]
}

# .save lines of every node that the pairs name
proc stress::save_lines {pairs} {
    set nodes [lsort -unique [concat {*}[dict keys $pairs]]]
    set nodes [lmap node $nodes { expr {$node eq "0" ? [continue] : "v($node)"} }]
    set lines {}
    for {set i 0} {$i < [llength $nodes]} {incr i 8} {
        lappend lines ".save [join [lrange $nodes $i [expr {$i + 7}]]]"
    }
    return [join $lines "\n"]
}

# The pairs of the schematic text and, for each drawn netlist, of the text with that netlist's
# subcircuits in place of the schematic's (a later .subckt of a name replaces an earlier one).
proc stress::union_pairs {text layouts cell instance} {
    set pairs [instance_pairs $text $cell $instance]
    foreach layout $layouts {
        set pairs [dict merge $pairs [instance_pairs "$text\n$layout" $cell $instance]]
    }
    return $pairs
}

proc stress::script {text cell instance} {
    set pairs [instance_pairs $text $cell $instance]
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
    if {[lindex $argv 0] eq "save"} {
        lassign $argv - deck cell instance out
        set drawn [lrange $argv 5 end]
        if {$out eq {}} { error "usage: stress_lines.tcl save DECK CELL INSTANCE OUT ?DRAWN ...?" }
        set text {}
        if {![info exists env(PDK_ROOT)]} { error "stress_lines: PDK_ROOT is not set" }
        set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        foreach path [list $deck {*}[glob [file join $root build netlist *.spice]] {*}[glob [file join $root spice *.spice]] $stdcells] {
            set f [open $path]
            append text [read $f] "\n"
            close $f
        }
        set layouts [lmap path $drawn {
            set f [open $path]
            set layout [read $f]
            close $f
            set layout
        }]
        set pairs [stress::union_pairs $text $layouts $cell $instance]
        file mkdir [file dirname $out]
        set f [open $out w]
        puts $f "* generated by meas/stress_lines.tcl from the project's netlists[expr {[llength $drawn] ? " and [join $drawn {, }]" : ""}]:"
        puts $f "* the nodes that the stress script of $deck reads"
        puts $f [stress::save_lines $pairs]
        close $f
    } else {
        lassign $argv cell instance
        if {$instance eq {}} { error "usage: stress_lines.tcl CELL INSTANCE" }
        set f [open stress.cir w]
        puts $f [lindex [stress::script [stress::netlist_text .] $cell $instance] 0]
        close $f
    }
}
