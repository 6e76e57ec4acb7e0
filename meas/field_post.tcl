#!/usr/bin/env tclsh
# Figures of one field run, from the files that benches/field.sp wrote in its run
# folder: the harvest at a settled output, or the stress of a power-up from 0 V.

source [file join [file dirname [file normalize [info script]]] post.tcl]
source [file join $root meas stress_lines.tcl]

set dir [post::need SIGNOFF_DIR]
set pin_dbm [post::need SIGNOFF_PIN_DBM]
set rload [post::need SIGNOFF_RLOAD]
set segments [post::segments [file join $dir segments.txt]]
if {[llength $segments] != 1} { error "field_post: [llength $segments] segments, expected one" }
set waves [waveform::read_raw [file join $dir [dict get [lindex $segments 0] raw]]]

if {$pin_dbm >= -10} {

    # POWER-UP
    set pairs [lindex [stress::script [stress::netlist_text $dir] lomtap_analog xdut] 1]
    lassign [stress::worst $pairs [stress::read_peaks [file join $dir stress_peaks.txt] $pairs]] stress where
    puts [format "stress_pct = %.3f" $stress]
    puts "stress_worst: $where"
    puts [format "vout_peak_v = %.4f" [tcl::mathfunc::max {*}[waveform::column $waves v(vout)]]]

} else {

    # HARVEST
    lassign [post::settled $waves "the field run"] waves settle
    set vout [dict get $settle c]
    puts [format "vout_v = %.5f" $vout]
    puts [format "pce_pct = %.4f" [post::pce $waves $rload $pin_dbm]]
    set t [waveform::column $waves time]
    set w1 [lindex $t end]
    set w0 [expr {$w1 - [harvest::window $post::period]}]
    set pgood [harvest::mean $t [waveform::column $waves v(pgood)] $w0 $w1]
    puts "pgood = [expr {$pgood > 0.5 * $vout ? 1 : 0}]"
    puts "count = [post::count_of $waves xdut.xcore.]"
}
puts "cpu_s = [cpu_seconds $dir]"
puts "memory_mb = [memory_mb $dir]"
