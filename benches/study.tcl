#!/usr/bin/env tclsh
# Runs the integration study of benches/study.sp at typical: trapezoidal at 10, 14,
# 20 and 40 points an RF cycle and gear at 20 and 80, at -16 and -20 dBm, and prints
# the output of the last microsecond and the CPU seconds of each run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

foreach {method gear points} {trap 0 {10,14,20,40} gear 1 {20,80}} {
    set out [file join build study $method]
    set log [exec signoff sim benches/study.toml study -j 2 --corner typical --at pin_dbm=-16,-20 \
        --at points=$points --at gear=$gear --out $out 2>@1]
    foreach line [split $log "\n"] {
        if {[regexp {^study typical gear=\S+ pin_dbm=(\S+) points=(\S+): .*vout_v=(\S+), cpu_s=(\S+)} $line -> dbm count vout cpu]} {
            puts [format "%-5s %6.0f dBm %4.0f points  vout %s V  cpu %s s" $method $dbm $count $vout $cpu]
        }
    }
}
