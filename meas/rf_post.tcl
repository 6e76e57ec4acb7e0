#!/usr/bin/env tclsh
# Figures of one rf run, from the files that benches/rf.sp wrote in its run folder:
#   segments.txt  one line a segment: name, forced count (0 when self-selecting), start, end
#   run.raw       vout, pgood, taps and select-switch currents over the whole run
#   all.raw       every node over the whole run, for stress

source [file join [file dirname [file normalize [info script]]] post.tcl]

set dir [post::need SIGNOFF_DIR]
set pin_dbm [post::need SIGNOFF_PIN_DBM]
set rload [post::need SIGNOFF_RLOAD]
set period $post::period

# SEGMENTS
set f [open [file join $dir segments.txt]]
set segments {}
foreach line [split [string trim [read $f]] "\n"] {
    if {![regexp {^(self|forced) (\d) (\S+) (\S+)$} [string trim $line] -> kind count t0 t1]
            || ![string is double -strict $t0] || ![string is double -strict $t1] || $t1 <= $t0} {
        error "rf_post: garbled segment line '$line'"
    }
    lappend segments [list $kind $count $t0 $t1]
}
close $f
if {[lindex $segments 0 0] ne "self"} { error "rf_post: the run does not start with the self-selecting segment" }
set waves [waveform::read_raw [file join $dir run.raw]]

# SELF-SELECTING SEGMENT
lassign [lindex $segments 0] kind count t0 t1
lassign [post::settled [waveform::slice $waves $t0 $t1] "the self-selecting segment"] self settle
puts [format "settle_drift_pct = %.4f" [dict get $settle drift_pct]]
set selected [dict get $settle c]
puts [format "vout_v = %.5f" $selected]
puts [format "pce_pct = %.4f" [post::pce $self $rload $pin_dbm]]

set t [waveform::column $self time]
set width [harvest::window $period]
set w0 [expr {[lindex $t end] - $width}]
set w1 [lindex $t end]
set pgood [harvest::mean $t [waveform::column $self v(pgood)] $w0 $w1]
puts "pgood = [expr {$pgood > 0.5 * $selected ? 1 : 0}]"

set currents [dict create]
set taps {}
foreach k {3 4 5 6 7} {
    dict set currents $k [harvest::mean $t [waveform::column $self i(isel$k)] $w0 $w1]
    lappend taps [harvest::mean $t [waveform::column $self v(xdut.v$k)] $w0 $w1]
}
set count [harvest::selected_count $currents]
puts "count = $count"

# FORCED NEIGHBOURS
set forced {}
set seen {}
foreach segment [lrange $segments 1 end] {
    lassign $segment kind k t0 t1
    if {$kind ne "forced" || abs($k - $count) != 1 || $k in $seen} {
        error "rf_post: segment '$segment' is no neighbour of the selected count $count"
    }
    lappend seen $k
    lassign [post::settled [waveform::slice $waves $t0 $t1] "forced count $k"] other settle_k
    puts [format "vout_forced%d_v = %.5f" $k [dict get $settle_k c]]
    lappend forced [dict get $settle_k c]
}
set expected [lmap k [list [expr {$count - 1}] [expr {$count + 1}]] { expr {$k >= 3 && $k <= 7 ? $k : [continue]} }]

# The unloaded run has no forced segments, and prints no tap error.
if {$rload < 1e9} {
    if {[lsort $seen] ne [lsort $expected]} { error "rf_post: forced counts [lsort $seen], expected [lsort $expected]" }
    puts [format "tap_error_pct = %.4f" [harvest::tap_error_pct $selected [concat $taps $forced]]]
} elseif {[llength $seen]} {
    error "rf_post: the unloaded run has forced segments"
}

# STRESS
set text {}
foreach path [list [file join $dir cells.spice] {*}[glob -directory [file join $root spice] *.spice] \
        [file join [post::need PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] {
    set f [open $path]
    append text [read $f] "\n"
    close $f
}
set f [open [file join $dir run.sp]]
set deck [read $f]
close $f
if {![regexp -line -nocase {^\s*xdut\s+(.*\S)\s+lomtap\s*$} $deck -> nets]} { error "rf_post: no xdut line in the deck" }
set nets [lmap net [regexp -all -inline {\S+} [string tolower $nets]] { expr {$net in {gnd vss} ? "0" : $net} }]
set pairs [stress::pairs [stress::devices [stress::subcircuits $text] lomtap xdut $nets]]
lassign [stress::worst $pairs [stress::peaks_raw [file join $dir all.raw] $pairs $dir]] stress where
puts [format "stress_pct = %.3f" $stress]
puts "stress_worst: $where"
puts "cpu_s = [cpu_seconds $dir]"
