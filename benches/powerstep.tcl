#!/usr/bin/env tclsh
# Steps the core (match, rect_core, storage, limiter with its reference, 1 Mohm) from -24 to -10 to
# -24 dBm in 1 dB steps at typical, and records the selected count against the best forced
# count at each power. The result is written to doc/powerstep.rst.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas harvest.tcl]
set work [file join $root build powerstep]
file delete -force $work
file mkdir $work
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set env(PDK) ihp-sg13g2
file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $work .spiceinit]
# the match netlist includes spice/inductor.spice from the project root
set f [open [file join $work .spiceinit] a]
puts $f "setcs sourcepath = ( \$sourcepath $root )"
close $f

set step_us 5.0                    ;# each power of the sweep
set workers 4
set rising {-24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10}
set falling [lrange [lreverse $rising] 1 end]
set powers [concat $rising $falling]

# DECK PARTS
proc header {title} {
    global root kit
    set models [file join $kit libs.tech ngspice models]
    set text "$title\n.options num_threads=1 method=gear reltol=1e-4\n.temp 27\n"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerCAP.lib cap_typ cornerRES.lib res_typ} {
        append text ".lib [file join $models $lib] $section\n"
    }
    foreach cell {match rect_stage1 rect_stage rect_select storage mon_ref limiter} {
        append text ".include [file join $root build netlist $cell.spice]\n"
    }
    append text ".include [file join $root spice rect_core.spice]\n"
    return $text
}

# forces: the five override nets f3..f7, each 0 or vout
proc core {forces} {
    return [string cat \
        "xmatch rf_in rf 0 match\n" \
        "xcore rf vout v3 v4 v5 v6 v7 [join $forces] 0 rect_core\n" \
        "xstorage vout 0 storage\n" \
        "xref vout vref nbias pbias ready 0 mon_ref\n" \
        "xlimiter vout vout vref nbias ready 0 limiter\n" \
        "rload vout 0 1meg\n"]
}

proc precharge {vstart} {
    set step [expr {$vstart / 7.0}]
    set text ".ic v(vout)=$vstart"
    foreach k {1 2} { append text " v(xcore.v$k)=[expr {$k * $step}]" }
    foreach k {3 4 5 6 7} { append text " v(v$k)=[expr {$k * $step}]" }
    foreach k {1 2 3 4 5 6 7} { append text " v(xcore.x$k)=[expr {($k - 0.5) * $step}]" }
    return "$text\n"
}

proc emf {dbm} { expr {sqrt(8 * 50 * 1e-3 * pow(10, $dbm / 10.0))} }
proc estimate {dbm} { expr {min(2.8, pow(10, ($dbm + 20) / 20.0))} }

# SWEEP DECK
# One transient through every power, from one precharge at the first power.
proc sweep_deck {} {
    global powers step_us
    set text [header "lomtap power step, self-selecting"]
    set points {}
    set t 0.0
    foreach dbm $powers {
        lappend points [format %.9e $t] [emf $dbm] [format %.9e [expr {$t + $step_us * 1e-6 - 2e-9}]] [emf $dbm]
        set t [expr {$t + $step_us * 1e-6}]
    }
    append text "vamplitude amplitude 0 pwl([join $points])\n"
    append text "bsource source 0 v=v(amplitude)*sin(2*3.14159265358979*915e6*time)\n"
    append text "rsource source rf_in 50\n"
    append text [core {0 0 0 0 0}]
    append text [precharge [estimate [lindex $powers 0]]]
    append text ".control\nset num_threads=1\nsave v(vout)"
    foreach k {3 4 5 6 7} { append text " @n.xcore.xsel$k.xm1.nsg13_hv_pmos\[ids\]" }
    append text "\ntran 36p [expr {$t * 1e6}]u 0 36p\n"
    foreach k {3 4 5 6 7} { append text "let isel$k = abs(@n.xcore.xsel$k.xm1.nsg13_hv_pmos\[ids\])\n" }
    set index 0
    foreach dbm $powers {
        set stop [expr {($index + 1) * $step_us}]
        set start [expr {$stop - 1.0}]
        append text "meas tran vout_$index avg v(vout) from=${start}u to=${stop}u\n"
        foreach k {3 4 5 6 7} { append text "meas tran i${k}_$index avg isel$k from=${start}u to=${stop}u\n" }
        append text "echo \"step $index $dbm \$&vout_$index \$&i3_$index \$&i4_$index \$&i5_$index \$&i6_$index \$&i7_$index\"\n"
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

# FORCED DECK
# One power with one count forced, from its own precharge and a two-pass restart.
proc forced_deck {dbm count} {
    set text [header "lomtap power step, count $count forced at $dbm dBm"]
    append text ".param vstart=[estimate $dbm]\n"
    append text "vsource source 0 sin(0 [emf $dbm] 915meg)\nrsource source rf_in 50\n"
    # forced counts raise f_k up to f7
    append text [core [lmap k {3 4 5 6 7} { expr {$k >= $count ? "vout" : "0"} }]]
    set step {vstart/7}
    append text ".ic v(vout)={vstart} v(xcore.v1)={$step} v(xcore.v2)={2*$step}"
    foreach k {3 4 5 6 7} { append text " v(v$k)={$k*$step}" }
    foreach k {1 2 3 4 5 6 7} { append text " v(xcore.x$k)={[expr {$k - 0.5}]*$step}" }
    append text "\n.control\nset num_threads=1\nsave v(vout)\n"
    append text "tran 36p 1u 0 36p\n"
    append text "meas tran a avg v(vout) from=0 to=0.333u\nmeas tran b avg v(vout) from=0.333u to=0.667u\nmeas tran c avg v(vout) from=0.667u to=1u\n"
    append text "let r = (c - b)/(b - a)\nlet vnext = c\nif r > 0\nif r < 1\nlet vnext = c + (c - b)*r/(1 - r)\nend\nend\n"
    append text "set vnext = \"\$&vnext\"\nalterparam vstart = \$vnext\nreset\n"
    append text "tran 36p 3u 0 36p\nmeas tran vout avg v(vout) from=2u to=3u\necho \"forced $dbm $count \$&vout\"\n.endc\n.end\n"
    return $text
}

# RUN
# At most $workers ngspice processes at a time, each on one thread.
proc start_next {} {
    global queue running work logs
    set name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open "|ngspice -b [file join $work $name.sp] 2>@1" r]
    fconfigure $channel -blocking 0
    dict set logs $name {}
    incr running
    fileevent $channel readable [list collect $name $channel]
}

proc collect {name channel} {
    global logs running queue done
    dict append logs $name [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} { dict append logs $name "\nngspice: $message\n" }
        incr running -1
        if {[llength $queue]} { start_next } elseif {!$running} { set done 1 }
    }
}

proc run_all {decks} {
    global queue running workers logs done
    set queue $decks
    set running 0
    set logs [dict create]
    while {$running < $workers && [llength $queue]} { start_next }
    vwait done
    return $logs
}

cd $work
set f [open sweep.sp w]; puts $f [sweep_deck]; close $f
set decks {sweep}
foreach dbm $rising {
    foreach count {3 4 5 6 7} {
        set f [open forced_${dbm}_$count.sp w]; puts $f [forced_deck $dbm $count]; close $f
        lappend decks forced_${dbm}_$count
    }
}
set logs [run_all $decks]
dict for {name log} $logs {
    set f [open $name.log w]; puts -nonewline $f $log; close $f
}

# RESULTS
set best [dict create]
foreach dbm $rising {
    foreach count {3 4 5 6 7} {
        if {![regexp -line "^forced $dbm $count (\\S+)" [dict get $logs forced_${dbm}_$count] -> vout] || ![string is double -strict $vout]} {
            set vout {}
        }
        dict set best $dbm $count $vout
    }
}
set rows {}
set misses 0
foreach line [split [dict get $logs sweep] "\n"] {
    if {![regexp {^step (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> index dbm vout i3 i4 i5 i6 i7]} { continue }
    set selected [harvest::selected_count [dict create 3 $i3 4 $i4 5 $i5 6 $i6 7 $i7]]
    set top {}
    dict for {k value} [dict get $best $dbm] {
        if {$value ne {} && ($top eq {} || $value > [dict get $best $dbm $top])} { set top $k }
    }
    set direction [expr {$index < [llength $rising] ? "rising" : "falling"}]
    set agree [expr {$top ne {} && $selected == $top ? "yes" : "no"}]
    if {$agree eq "no"} { incr misses }
    lappend rows [list $direction $dbm [format %.3f $vout] $selected $top [expr {$top eq {} ? "failed" : [format %.3f [dict get $best $dbm $top]]}] $agree]
}
if {[llength $rows] != [llength $powers]} { error "powerstep: the sweep gave [llength $rows] of [llength $powers] steps; see build/powerstep/sweep.log" }

set f [open [file join $root doc powerstep.rst] w]
puts $f "Power step\n==========\n"
puts $f "Recorded by ``make powerstep`` (benches/powerstep.tcl) on the schematic at the typical corner. The core with its match, storage, limiter (with its reference) and 1 Mohm is stepped from -24 to -10 to -24 dBm in 1 dB steps of $step_us us in one transient, and the selected count (read from the select-switch currents over the last 1 us of each step, as in the rf bench) is compared with the forced count that gives the highest settled output at that power. Each forced run has its own precharge and two-pass restart.\n"
puts $f ".. list-table::\n   :header-rows: 1\n"
puts $f "   * - Direction\n     - Power (dBm)\n     - vout (V)\n     - Selected\n     - Best forced\n     - Its vout (V)\n     - Agree"
foreach row $rows {
    set first 1
    foreach cell $row {
        puts $f [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
}
puts $f "\n$misses of [llength $rows] steps select another count than the best forced one."
close $f
puts "powerstep: $misses of [llength $rows] steps disagree; table in doc/powerstep.rst"
