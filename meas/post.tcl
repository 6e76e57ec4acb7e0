package provide lomtap::post 1.0

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {waveform harvest stress cpu} { source [file join $root meas $file.tcl] }

namespace eval post {
    # The RF decks drive at 915 MHz times theta/tan(theta), theta = pi/8, which trapezoidal
    # integration at 8 points a cycle shows every reactance as 915 MHz. Windows and phasors
    # take the drive's own period. points is the decks' own parameter of that name.
    variable points 8
    variable frequency 915e6
    variable period [expr {tan(acos(-1) / $points) / (acos(-1) / $points) / $frequency}]
    variable cstore 5e-12         ;# on-chip storage on vout
}

proc post::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} { error "$name is not set" }
    return $::env($name)
}

# A settled segment's waveforms and settling result. An unsettled one prints
# its drift and ends the script with an error, so no figure is printed for it.
proc post::settled {waves what} {
    variable period
    set settle [harvest::settle [waveform::column $waves time] [waveform::column $waves v(vout)] $period]
    if {![dict get $settle settled]} {
        puts stderr "$what has not settled: drift [format %.3f [dict get $settle drift_pct]]%, r [dict get $settle r]"
        exit 1
    }
    return [list $waves $settle]
}

proc post::pce {waves rload pin_dbm} {
    variable period
    variable cstore
    harvest::pce_pct [waveform::column $waves time] [waveform::column $waves v(vout)] $period $rload $cstore [harvest::emf $pin_dbm]
}

# SEGMENT LIST
# Reads the segments.txt that an RF deck writes: a pass line for each transient
# (pass first|final INDEX PRECHARGE FIRST_POINT, or pass whole for a segment run
# as one transient from its start) and a line for each segment (segment INDEX
# POWER FORCED RAW, FORCED 0 when self-selecting). Every pass must start on its
# precharge, and every segment needs a first and a final pass, or one whole pass.
# Returns the segments in the order the deck ran them, each a dict of index,
# power, forced and raw.
proc post::segments {path} {
    if {![file exists $path]} { error "segments: no file $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set found {}
    set passes [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^run \S+$} $line]} { continue }
        if {[regexp {^pass (first|final|whole) (\d+) (\S+) (\S+)$} $line -> kind index target first]} {
            if {![harvest::precharge_held $target $first]} {
                error "segments: the $kind pass of segment $index started at $first V against its precharge of $target V, so the run is void"
            }
            dict lappend passes $index $kind
        } elseif {[regexp {^segment (\d+) (\S+) (\d) (\S+)$} $line -> index power forced raw] && [string is double -strict $power]} {
            if {[lsearch -index 1 $found $index] >= 0} { error "segments: segment $index appears twice" }
            lappend found [dict create index $index power $power forced $forced raw $raw]
        } else {
            error "segments: garbled line '$line'"
        }
    }
    if {![llength $found]} { error "segments: no segment in $path" }
    foreach segment $found {
        set index [dict get $segment index]
        set kinds [expr {[dict exists $passes $index] ? [dict get $passes $index] : {}}]
        if {$kinds ne "whole" && ([lsearch -all $kinds first] ne "0" || "final" ni $kinds)} {
            error "segments: segment $index has the passes '$kinds'"
        }
    }
    return $found
}

# Mean gate voltages of Ms3 to Ms6 and vout over the last window of a segment,
# and the count that they decode to.
proc post::count_of {waves prefix} {
    variable period
    set t [waveform::column $waves time]
    set width [harvest::window $period]
    set w1 [lindex $t end]
    set w0 [expr {$w1 - $width}]
    set vout [harvest::mean $t [waveform::column $waves v(vout)] $w0 $w1]
    set gates [dict create]
    foreach k {3 4 5 6} {
        dict set gates $k [harvest::mean $t [waveform::column $waves v(${prefix}ms$k)] $w0 $w1]
    }
    return [harvest::count_from_gates $gates $vout]
}

# A forced segment counts only if its select gates read back the count forced.
proc post::forced_readback {waves prefix forced} {
    set count [count_of $waves $prefix]
    if {$count != $forced} { error "forced count $forced read back as count $count, so the segment is void" }
    return $count
}
