#!/usr/bin/env tclsh
# Called from an ngspice deck by `shell`: writes the CPU seconds used so far by the
# ngspice process that called it to the file named on the command line, and its
# peak resident memory in MB to memory.txt beside it.

proc stat {pid} {
    set f [open /proc/$pid/stat]
    set text [read $f]
    close $f
    # the command name is in parentheses and may hold spaces
    regexp {^\d+ \((.*)\) (.*)$} [string trim $text] -> name rest
    return [list $name {*}[split $rest]]
}

set pid [pid]
for {set depth 0} {$depth < 6} {incr depth} {
    set fields [stat $pid]
    if {[string match ngspice* [lindex $fields 0]]} {
        set ticks [expr {[lindex $fields 12] + [lindex $fields 13]}]
        set f [open [lindex $argv 0] w]
        puts $f [format %.2f [expr {$ticks / 100.0}]]
        close $f
        set f [open /proc/$pid/status]
        set status [read $f]
        close $f
        if {![regexp -line {^VmHWM:\s+(\d+) kB} $status -> peak]} { puts stderr "cpu_mark: no VmHWM for $pid"; exit 1 }
        set f [open [file join [file dirname [lindex $argv 0]] memory.txt] w]
        puts $f [format %.1f [expr {$peak / 1024.0}]]
        close $f
        exit 0
    }
    set pid [lindex $fields 2]
}
puts stderr "cpu_mark: no ngspice process above [pid]"
exit 1
