#!/usr/bin/env tclsh
# Peak PCE of one peak run, from the segments.txt and segment_INDEX.raw files that
# benches/peak.sp wrote, and the load at rf at -16 dBm.

source [file join [file dirname [file normalize [info script]]] post.tcl]

set dir [post::need SIGNOFF_DIR]
set rload 1e6
set segments [post::segments [file join $dir segments.txt]]
set powers [lmap segment $segments { expr {int(round([dict get $segment power]))} }]
if {$powers ne {-16 -14 -12}} { error "peak_post: powers $powers, expected -16, -14 and -12 dBm" }

set best {}
foreach segment $segments power $powers {
    set raw [dict get $segment raw]
    lassign [post::settled [waveform::read_raw [file join $dir $raw]] "the run at $power dBm"] waves settle
    set pce [post::pce $waves $rload $power]
    puts [format "pce_m%d_pct = %.4f" [expr {-$power}] $pce]
    puts [format "vout_m%d_v = %.5f" [expr {-$power}] [dict get $settle c]]
    if {$best eq {} || $pce > $best} {
        set best $pce
        set best_power $power
    }
    if {$power == -16} {
        set t [waveform::column $waves time]
        set t1 [lindex $t end]
        set t0 [expr {$t1 - [harvest::window $post::period]}]
        lassign [harvest::rf_load $t [waveform::column $waves v(source)] [waveform::column $waves v(rf_in)] \
            [waveform::column $waves v(rf)] $post::period $t0 $t1] rin crf
        puts [format "rf_rin_kohm = %.3f" [expr {$rin / 1e3}]]
        # The susceptance is that of 915 MHz, not of the drive's own frequency
        set crf [expr {$crf / ($post::period * $post::frequency)}]
        puts [format "rf_c_pf = %.4f" [expr {$crf * 1e12}]]
    }
}
puts [format "pce_pct = %.4f" $best]
puts "peak_dbm = $best_power"
puts "cpu_s = [cpu_seconds $dir]"
puts "memory_mb = [memory_mb $dir]"
