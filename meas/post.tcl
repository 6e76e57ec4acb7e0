package provide lomtap::post 1.0

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {waveform harvest stress cpu} { source [file join $root meas $file.tcl] }

namespace eval post {
    variable period [expr {1.0 / 915e6}]
    variable cstore 10e-12        ;# on-chip storage on vout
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
