set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas post.tcl]

set scratch [file join [tcltest::temporaryDirectory] lomtap-tests-[pid]]
file mkdir $scratch

# Writes vectors (a dict of name -> list, time first) as an ngspice binary raw file.
proc write_raw {path vectors {points {}}} {
    set names [dict keys $vectors]
    set count [llength $names]
    set length [llength [dict get $vectors time]]
    if {$points eq {}} { set points $length }
    set header "Title: test waveform\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: $count\nNo. Points: $points\nVariables:\n"
    set i 0
    foreach name $names {
        append header "\t$i\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]\n"
        incr i
    }
    append header "Binary:\n"
    set values {}
    for {set k 0} {$k < $length} {incr k} {
        foreach name $names { lappend values [lindex [dict get $vectors $name] $k] }
    }
    set f [open $path wb]
    puts -nonewline $f [encoding convertto ascii $header][binary format q* $values]
    close $f
}

# A time axis of n points over [0, stop] and f(t) on it.
proc sampled {stop n body} {
    set t {}
    set v {}
    for {set i 0} {$i < $n} {incr i} {
        set time [expr {$stop * $i / ($n - 1.0)}]
        lappend t $time
        lappend v [apply [list t $body] $time]
    }
    return [list $t $v]
}
