package provide lomtap::waveform 1.0

namespace eval waveform {
    namespace export read_raw read_table column
}

# NGSPICE RAW FILES
# Reads a file written by the ngspice `write` command, in either the binary or
# the ASCII form of a real transient. Returns a dict of vector name -> list.
proc waveform::read_raw {path} {
    if {![file exists $path]} { error "waveform $path: no such file" }
    set f [open $path rb]
    set data [read $f]
    close $f

    set header {}
    set offset 0
    while 1 {
        set end [string first "\n" $data $offset]
        if {$end < 0} { error "waveform $path: header ends early" }
        set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        if {$line in {Binary: Values:}} { set form $line; break }
        lappend header $line
    }

    set count -1
    set points -1
    set names {}
    set complex 0
    set in_variables 0
    foreach line $header {
        if {$in_variables} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] >= 3 && [string is integer -strict [lindex $words 0]]} {
                lappend names [string tolower [lindex $words 1]]
                continue
            }
            set in_variables 0
        }
        switch -glob -- $line {
            "No. Variables:*" { set count [string trim [string range $line 14 end]] }
            "No. Points:*" { set points [string trim [string range $line 11 end]] }
            "Flags:*" { set complex [string match -nocase *complex* $line] }
            "Variables:*" { set in_variables 1 }
        }
    }
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 1} {
        error "waveform $path: garbled header"
    }
    if {[llength $names] != $count} { error "waveform $path: header lists [llength $names] of $count vectors" }
    if {$complex} { error "waveform $path: complex data, a transient was expected" }

    if {$form eq "Binary:"} {
        set need [expr {8 * $count * $points}]
        set have [expr {[string length $data] - $offset}]
        if {$have < $need} { error "waveform $path: truncated ($have of $need bytes)" }
        binary scan $data "@${offset}q[expr {$count * $points}]" values
    } else {
        set values {}
        foreach word [regexp -all -inline {\S+} [string range $data $offset end]] {
            lappend values $word
        }
        # each point starts with its index
        set stride [expr {$count + 1}]
        if {[llength $values] != $stride * $points} { error "waveform $path: truncated or garbled values" }
        set plain {}
        for {set i 0} {$i < [llength $values]} {incr i $stride} {
            lappend plain {*}[lrange $values [expr {$i + 1}] [expr {$i + $count}]]
        }
        set values $plain
    }

    set result [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set vector {}
        for {set i $column} {$i < $count * $points} {incr i $count} {
            set value [lindex $values $i]
            if {![finite $value]} {
                error "waveform $path: value '$value' of [lindex $names $column] is not a number"
            }
            lappend vector $value
        }
        dict set result [lindex $names $column] $vector
    }
    check_time $path [lindex [dict keys $result] 0] [lindex [dict values $result] 0]
    return $result
}

# TEXT TABLES
# Reads a whitespace table whose first line names the columns (ngspice wrdata
# with wr_singlescale and wr_vecnames set). Returns a dict of column -> list.
proc waveform::read_table {path} {
    if {![file exists $path]} { error "waveform $path: no such file" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    if {[llength $lines] < 2} { error "waveform $path: no data" }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set columns [lmap name $names { list }]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "waveform $path: line $number has [llength $words] of [llength $names] columns"
        }
        set i 0
        foreach word $words {
            if {![finite $word]} {
                error "waveform $path: line $number: '$word' is not a number"
            }
            lset columns $i end+1 $word
            incr i
        }
    }
    set result [dict create]
    foreach name $names column $columns { dict set result $name $column }
    check_time $path [lindex $names 0] [lindex $columns 0]
    return $result
}

proc waveform::finite {word} {
    expr {[string is double -strict $word] && ![string match -nocase *n* $word] && abs($word) < 1e300}
}

proc waveform::check_time {path name times} {
    if {$name ne "time"} { error "waveform $path: first vector is '$name', not time" }
    if {[llength $times] < 3} { error "waveform $path: only [llength $times] points" }
    set last [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $last} { error "waveform $path: time runs backwards at $t" }
        set last $t
    }
}

proc waveform::column {waves name} {
    set name [string tolower $name]
    if {![dict exists $waves $name]} { error "waveform: no vector '$name'" }
    return [dict get $waves $name]
}

# The part of every vector with time in [t0, t1].
proc waveform::slice {waves t0 t1} {
    set times [dict get $waves time]
    set first -1
    set last -1
    set index 0
    foreach t $times {
        if {$t >= $t0 && $first < 0} { set first $index }
        if {$t <= $t1} { set last $index }
        incr index
    }
    if {$first < 0 || $last < $first} { error "waveform: nothing in \[$t0, $t1\]" }
    set result [dict create]
    dict for {name vector} $waves { dict set result $name [lrange $vector $first $last] }
    return $result
}
