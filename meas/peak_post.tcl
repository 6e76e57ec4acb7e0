#!/usr/bin/env tclsh
# Peak PCE of one peak run, from the peak_DBM.raw files that benches/peak.sp wrote.

source [file join [file dirname [file normalize [info script]]] post.tcl]

set dir [post::need SIGNOFF_DIR]
set rload 1e6
set powers {-16 -14 -12}

set best {}
foreach power $powers {
    lassign [post::settled [waveform::read_raw [file join $dir peak_$power.raw]] "the run at $power dBm"] waves settle
    set pce [post::pce $waves $rload $power]
    puts [format "pce_m%d_pct = %.4f" [expr {-$power}] $pce]
    puts [format "vout_m%d_v = %.5f" [expr {-$power}] [dict get $settle c]]
    if {$best eq {} || $pce > $best} {
        set best $pce
        set best_power $power
    }
}
puts [format "pce_pct = %.4f" $best]
puts "peak_dbm = $best_power"
puts "cpu_s = [cpu_seconds $dir]"
