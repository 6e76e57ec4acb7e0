#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# OPERATING POINTS
# Each power runs at a forced count, so that the select cannot move with the method.
set operating_points {
    -16 7
    -20 3
}

# SETTINGS
set settings {
    trap14          {points=14}
    trap14_prewarp  {points=14 prewarp=1}
    trap40_prewarp  {points=40 prewarp=1}
    trap40          {points=40}
    gear80          {points=80 gear=1}
}

foreach {name values} $settings {
    foreach {dbm count} $operating_points {
        set arguments [list --at pin_dbm=$dbm --at forced=$count]
        foreach value $values { lappend arguments --at $value }
        set out [file join build study $name[string map {- m} $dbm]]
        set log [exec signoff sim benches/study.toml study -j 1 --corner typical --samples 0 \
            {*}$arguments --out $out 2>@1]
        set vout void
        set time_points -
        set cpu -
        regexp {vout_v=([^,\s]+)} $log -> vout
        regexp {time_points=([^,\s]+)} $log -> time_points
        regexp {cpu_s=([^,\s]+)} $log -> cpu
        puts [format "%-15s %4s dBm count %s  vout %s V  %s points  cpu %s s" $name $dbm $count $vout $time_points $cpu]
    }
}
