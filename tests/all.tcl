#!/usr/bin/env tclsh
package require tcltest
namespace import tcltest::*

# TOTALS
# runAllTests resets its counts when it prints them, so keep the totals of that last call.
array set totals {Passed 0 Failed 0 Skipped 0}
rename tcltest::cleanupTests tcltest::cleanupTests_counted
proc tcltest::cleanupTests {{calledFromAllFile 0}} {
    if {$calledFromAllFile} {
        foreach kind {Passed Failed Skipped} { set ::totals($kind) $tcltest::numTests($kind) }
    }
    uplevel 1 [list tcltest::cleanupTests_counted $calledFromAllFile]
}

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests

puts "$totals(Passed) passed, $totals(Failed) failed, $totals(Skipped) skipped"
if {$totals(Failed) || !$totals(Passed) || [llength $tcltest::failFiles]} { exit 1 }
