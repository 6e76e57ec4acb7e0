#!/usr/bin/env tclsh
# Figures of one rf run, from the files that benches/rf.sp wrote in its run folder:
#   self.raw      final pass of the self-selecting segment (vout, pgood, taps, switch currents)
#   forced_K.raw  vout of the segment with count K forced, one for each neighbour
#   all_*.raw     every node of each segment, for stress over the whole run

source [file join [file dirname [file normalize [info script]]] post.tcl]

set dir [post::need SIGNOFF_DIR]
set pin_dbm [post::need SIGNOFF_PIN_DBM]
set rload [post::need SIGNOFF_RLOAD]
set period $post::period

# SELF-SELECTING SEGMENT
lassign [post::settled [file join $dir self.raw] "the self-selecting segment"] waves settle
set t [waveform::column $waves time]
puts [format "settle_drift_pct = %.4f" [dict get $settle drift_pct]]
set selected [dict get $settle c]
puts [format "vout_v = %.5f" $selected]
puts [format "pce_pct = %.4f" [post::pce $waves $rload $pin_dbm]]

set width [harvest::window $period]
set t1 [lindex $t end]
set t0 [expr {$t1 - $width}]
set pgood [harvest::mean $t [waveform::column $waves v(pgood)] $t0 $t1]
puts "pgood = [expr {$pgood > 0.5 * $selected ? 1 : 0}]"

set currents [dict create]
set taps {}
foreach k {3 4 5 6 7} {
    dict set currents $k [harvest::mean $t [waveform::column $waves isel$k] $t0 $t1]
    lappend taps [harvest::mean $t [waveform::column $waves v(xdut.v$k)] $t0 $t1]
}
set count [harvest::selected_count $currents]
puts "count = $count"

# FORCED NEIGHBOURS
set forced {}
foreach k [list [expr {$count - 1}] [expr {$count + 1}]] {
    set path [file join $dir forced_$k.raw]
    if {$k < 3 || $k > 7} {
        if {[file exists $path]} { error "rf_post: count $k was forced, but it does not exist" }
        continue
    }
    lassign [post::settled $path "forced count $k"] other settle_k
    puts [format "vout_forced%d_v = %.5f" $k [dict get $settle_k c]]
    lappend forced [dict get $settle_k c]
}
foreach path [glob -nocomplain -directory $dir forced_*.raw] {
    if {![regexp {forced_(\d)\.raw$} $path -> k] || abs($k - $count) != 1} {
        error "rf_post: [file tail $path] is no neighbour of the selected count $count"
    }
}
# The unloaded run has no forced segments, and prints no tap error.
if {$rload < 1e9} {
    if {![llength $forced]} { error "rf_post: no forced neighbour segment was written" }
    puts [format "tap_error_pct = %.4f" [harvest::tap_error_pct $selected [concat $taps $forced]]]
} elseif {[llength $forced]} {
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
if {![regexp -line -nocase {^\s*(xdut)\s+(.*\S)\s+lomtap\s*$} $deck -> instance nets]} { error "rf_post: no xdut line in the deck" }
set nets [lmap net [regexp -all -inline {\S+} [string tolower $nets]] { expr {$net in {gnd vss} ? "0" : $net} }]
set devices [stress::devices [stress::subcircuits $text] lomtap xdut $nets]
set pairs [stress::pairs $devices]
set peaks [dict create]
foreach path [lsort [glob -nocomplain -directory $dir all_*.raw]] {
    dict for {key peak} [stress::peaks_raw $path $pairs $dir] {
        if {![dict exists $peaks $key] || $peak > [dict get $peaks $key]} { dict set peaks $key $peak }
    }
}
if {![dict size $peaks]} { error "rf_post: no all_*.raw file for stress" }
lassign [stress::worst $pairs $peaks] stress where
puts [format "stress_pct = %.3f" $stress]
puts "stress_worst: $where"
puts "cpu_s = [cpu_seconds $dir]"
