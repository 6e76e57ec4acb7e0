#!/usr/bin/env tclsh
# Figures of one rf run, from the segments.txt and segment_INDEX.raw files that
# benches/rf.sp wrote in its run folder.

source [file join [file dirname [file normalize [info script]]] post.tcl]

set dir [post::need SIGNOFF_DIR]
set pin_dbm [post::need SIGNOFF_PIN_DBM]
set rload [post::need SIGNOFF_RLOAD]
set period $post::period
set segments [post::segments [file join $dir segments.txt]]
if {[dict get [lindex $segments 0] forced] != 0} { error "rf_post: the run does not start with the self-selecting segment" }

# SELF-SELECTING SEGMENT
lassign [post::settled [waveform::read_raw [file join $dir [dict get [lindex $segments 0] raw]]] "the self-selecting segment"] self settle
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
set taps [lmap k {3 4 5 6 7} { harvest::mean $t [waveform::column $self v(v$k)] $w0 $w1 }]
set count [post::count_of $self xcore.]
puts "count = $count"
puts [format "select_na = %.3f" [expr {1e9 * abs([harvest::mean $t [waveform::column $self i(vselect)] $w0 $w1])}]]

# FORCED NEIGHBOURS
set forced {}
set seen {}
foreach segment [lrange $segments 1 end] {
    set k [dict get $segment forced]
    if {abs($k - $count) != 1} { error "rf_post: forced count $k is no neighbour of the selected count $count" }
    lassign [post::settled [waveform::read_raw [file join $dir [dict get $segment raw]]] "forced count $k"] waves settle_k
    post::forced_readback $waves xcore. $k
    puts [format "vout_forced%d_v = %.5f" $k [dict get $settle_k c]]
    lappend forced [dict get $settle_k c]
    lappend seen $k
}
set expected [lmap k [list [expr {$count - 1}] [expr {$count + 1}]] { expr {$k >= 3 && $k <= 7 ? $k : [continue]} }]

# The unloaded run has no forced segments, and prints no tap error.
if {$rload < 1e9} {
    if {[lsort $seen] ne [lsort $expected]} { error "rf_post: forced counts [lsort $seen], expected [lsort $expected]" }
    puts [format "tap_error_pct = %.4f" [harvest::tap_error_pct $selected [concat $taps $forced]]]
} elseif {[llength $seen]} {
    error "rf_post: the unloaded run has forced segments"
}
puts "cpu_s = [cpu_seconds $dir]"
puts "memory_mb = [memory_mb $dir]"
