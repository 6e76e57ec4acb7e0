#!/usr/bin/env tclsh
# Runs the whole macro in field mode at -16 dBm into 1 Mohm at typical, one run, and prints vout, PCE and the selected count.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set log [exec signoff sim signoff/lomtap.toml field --corner typical --at pin_dbm=-16 --at rload=1e6 --samples 0 2>@1]
if {![regexp -line {^field typical[^:]*: (.*)$} $log -> figures]} {
    puts $log
    error "demo: the field run printed no figures"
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
puts "(schematic, typical corner; run folder build/signoff/lomtap.sim.field)"
