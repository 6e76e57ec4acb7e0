#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# RUNS
# Each power runs at a forced count, so that the select cannot move with the method:
# count 7 at -16 dBm and count 3 at -20 dBm.
# The methods are compared at typical. The points of the prewarped drive are compared at
# -20 dBm at every corner, where the match's Q is highest, against the references at 40 and
# 80 points, and at -16 dBm at typical.
set runs {}
foreach {name values} {
    trap14          {points=14}
    trap14_prewarp  {points=14 prewarp=1}
    trap40_prewarp  {points=40 prewarp=1}
    trap40          {points=40}
    gear80          {points=80 gear=1}
} {
    foreach dbm {-16 -20} { lappend runs $name $values $dbm typical }
}
foreach points {8 10} {
    lappend runs trap${points}_prewarp [list points=$points prewarp=1] -16 typical
}
foreach corner {typical slow_cold fast_hot} {
    foreach points {8 10 14 40 80} {
        set name trap${points}_prewarp
        if {$corner eq "typical" && $points in {14 40}} continue
        set values [list points=$points prewarp=1]
        if {$corner eq "slow_cold"} { lappend values rshunt=1e12 }
        lappend runs $name $values -20 $corner
    }
}
set counts {-16 7 -20 3}

foreach {name values dbm corner} $runs {
    set arguments [list --at pin_dbm=$dbm --at forced=[dict get $counts $dbm]]
    foreach value $values { lappend arguments --at $value }
    set out [file join build study $name[string map {- m} $dbm]_$corner]
    set log [exec signoff sim benches/study.toml study -j 1 --corner $corner --samples 0 \
        {*}$arguments --out $out 2>@1]
    set vout void
    set time_points -
    set cpu -
    regexp {vout_v=([^,\s]+)} $log -> vout
    regexp {time_points=([^,\s]+)} $log -> time_points
    regexp {cpu_s=([^,\s]+)} $log -> cpu
    puts [format "%-15s %4s dBm count %s %-9s  vout %s V  %s points  cpu %s s" \
        $name $dbm [dict get $counts $dbm] $corner $vout $time_points $cpu]
}
