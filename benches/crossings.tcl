#!/usr/bin/env tclsh
# Runs each block's shortest bench once at each crossing of benches/crossings.toml and
# prints the figures of every run, failures too, for doc/crossings.rst.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# BLOCKS AND BENCHES
set runs {
    monitor     {monitor {--samples 0}}
    reference   {startup {}}
    limiter     {limiter_loop {}}
    clamp       {clamp_startup {}}
    core        {rf {--at pin_dbm=-20 --at rload=1e6 --samples 0}}
    test_path   {testmode {}}
}
set corners {slow_cold fast_hot_low slow_bcs fast_wcs}

# blocks named on the command line, else all
if {$argc} {
    set runs [dict filter $runs script {block run} { expr {$block in $argv} }]
    if {[dict size $runs] != $argc} { error "crossings: unknown block among '$argv'" }
}

set failures 0
foreach corner $corners {
    foreach {block run} $runs {
        lassign $run bench options
        set out [file join build crossings $corner $bench]
        set status ok
        if {[catch {exec signoff sim benches/crossings.toml $bench --corner $corner {*}$options --out $out 2>@1} log]} {
            set status failed
            incr failures
        }
        set figures [lmap line [split $log "\n"] { expr {[string match "$bench $corner*" $line] ? $line : [continue]} }]
        if {![llength $figures]} { set figures [list "no figures; see $out"] }
        puts "$corner $block $bench $status: [join $figures {; }]"
    }
}
puts "$failures of [expr {[llength $corners] * [dict size $runs]}] runs failed"
