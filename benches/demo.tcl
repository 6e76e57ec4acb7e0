#!/usr/bin/env tclsh
# Runs the whole macro at -16 dBm into 1 Mohm at typical and prints vout, PCE and the selected count.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set log [exec signoff sim signoff/lomtap.toml rf --corner typical --at pin_dbm=-16,rload=1e6 2>@1]
if {![regexp -line {^rf typical[^:]*: (.*)$} $log -> figures]} {
    puts $log
    error "demo: the rf run printed no figures"
}
set found 0
foreach item [split $figures ,] {
    if {[regexp {^\s*(vout_v|pce_pct|count)=(\S+)} $item -> name value]} {
        puts [format "%-8s %s" $name $value]
        incr found
    }
}
if {$found != 3} {
    puts $log
    error "demo: vout_v, pce_pct or count is missing from the run"
}
puts "(schematic, typical corner; run folder build/signoff/lomtap.sim.rf)"
