package require tcltest
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set rules [file join $root layout rules.tcl]

# Runs the rule script and returns its exit code and output.
proc run_rules {args} {
    set code [catch {exec [info nameofexecutable] $::rules {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} { return [list error $output] }
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

# DRAWN CORE
# make layout writes the core; without it the test fails rather than skips.
test rules-core {the drawn core keeps LU.a, LU.b and the wide-metal spacing} -body {
    set gds [file join $root build layout rect_core.gds]
    if {![file exists $gds]} { error "no $gds: run make layout" }
    lassign [run_rules $gds rect_core] code output
    list $code [regexp -line {^LU.a: .* ok$} $output] [regexp -line {^LU.b: .* ok$} $output] [regexp {BROKEN} $output]
} -result {0 1 1 0}

# PLANTED CASES
test rules-latchup {an NMOS 30 um from its only substrate tie breaks LU.b} -body {
    lassign [run_rules [file join $root tests cases latchup_far_tie.cif]] code output
    list $code [regexp -line {^LU.b: .*farthest 30\.\d+ um .*BROKEN$} $output]
} -result {1 1}

test rules-wide-metal {a narrow Metal2 line 0.22 um from a wide one breaks M2.e} -body {
    lassign [run_rules [file join $root tests cases wide_metal_space.cif]] code output
    list $code [regexp -line {^M2.e: .*closest 0\.220 um .*BROKEN$} $output] [regexp -line {^LU.b: .* ok$} $output]
} -result {1 1 1}

test rules-unreadable {a file that is no layout fails} -body {
    set path [file join [temporaryDirectory] rules-[pid].gds]
    set f [open $path w]
    puts $f "not a layout"
    close $f
    lassign [run_rules $path] code output
    file delete $path
    set code
} -result 2

test rules-missing {a missing layout fails} -body {
    lindex [run_rules [file join [temporaryDirectory] none-[pid].gds]] 0
} -result 2

cleanupTests
