#!/usr/bin/env tclsh
# Types out xschem/CELL.sch from the device list xschem/src/CELL.tcl, for every cell
# or the cells named on the command line. Each device is placed on a grid with a
# net label on every pin, so the schematic needs no wires.

set root [file normalize [file join [file dirname [info script]] ..]]

# SYMBOLS
# pin offsets from the symbol origin, unrotated
array set shape {
    sg13_lv_nmos {sg13g2_pr/sg13_lv_nmos.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
    sg13_lv_pmos {sg13g2_pr/sg13_lv_pmos.sym {S {20 -30} G {-20 0} D {20 30} B {20 0}}}
    sg13_hv_nmos {sg13g2_pr/sg13_hv_nmos.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
    sg13_hv_pmos {sg13g2_pr/sg13_hv_pmos.sym {S {20 -30} G {-20 0} D {20 30} B {20 0}}}
    cap_cmim     {sg13g2_pr/cap_cmim.sym     {c0 {0 -30} c1 {0 30}}}
    rhigh        {sg13g2_pr/rhigh.sym        {P {0 -30} M {0 30}}}
    rppd         {sg13g2_pr/rppd.sym         {P {0 -30} M {0 30}}}
    rsil         {sg13g2_pr/rsil.sym         {P {0 -30} M {0 30}}}
    capacitor    {devices/capa.sym           {p {0 -30} m {0 30}}}
}

proc attributes {model name sizes body} {
    switch -glob -- $model {
        sg13_*  { set text "name=$name l=[dict get $sizes l] w=[dict get $sizes w] ng=[expr {[dict exists $sizes ng] ? [dict get $sizes ng] : 1}] m=1 model=$model spiceprefix=X" }
        capacitor { set text "name=$name value=[dict get $sizes c] m=1" }
        cap_*   { set text "name=$name model=$model w=[dict get $sizes w] l=[dict get $sizes l] m=1 spiceprefix=X" }
        default { set text "name=$name w=[dict get $sizes w] l=[dict get $sizes l] model=$model body=$body spiceprefix=X b=[expr {[dict exists $sizes b] ? [dict get $sizes b] : 0}] m=1" }
    }
    return $text
}

proc typeout {cell} {
    global root shape
    set source [file join $root xschem src $cell.tcl]
    set ::ports {}
    set ::devices {}
    set reader [interp create -safe]
    $reader alias port apply {{kind net} { lappend ::ports [list $kind $net] }}
    $reader alias device apply {{name model sizes pins reason} { lappend ::devices [list $name $model $sizes $pins $reason] }}
    set f [open $source]
    $reader eval [read $f]
    close $f
    interp delete $reader
    set ports $::ports
    set devices $::devices

    set lines [list "v {xschem version=3.4.6 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Typed out by xschem/typeout.tcl from xschem/src/$cell.tcl} -600 -520 0 0 0.3 0.3 {}"

    # PORTS
    set y -440
    set index 0
    foreach port $ports {
        lassign $port kind net
        if {$kind ni {ipin opin iopin}} { error "$cell: port $net has kind $kind" }
        lappend lines "C {devices/$kind.sym} -600 $y 0 0 {name=p[incr index] lab=$net}"
        incr y 40
    }

    # DEVICES
    set label 0
    set position 0
    foreach device $devices {
        lassign $device name model sizes pins reason
        if {![info exists shape($model)]} { error "$cell: $name has no symbol for $model" }
        lassign $shape($model) symbol offsets
        set x [expr {300 * ($position % 5)}]
        set y [expr {260 * ($position / 5)}]
        incr position
        set body [expr {[dict exists $pins body] ? [dict get $pins body] : "sub!"}]
        lappend lines "C {$symbol} $x $y 0 0 {[attributes $model $name $sizes $body]}"
        dict for {pin offset} $offsets {
            if {![dict exists $pins $pin]} { error "$cell: $name has no net on pin $pin" }
            lassign $offset dx dy
            lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l[incr label] lab=[dict get $pins $pin]}"
        }
        if {$reason ne {}} {
            lappend lines "T {$reason} [expr {$x - 60}] [expr {$y + 45}] 0 0 0.2 0.2 {}"
        }
    }

    set f [open [file join $root xschem $cell.sch] w]
    puts $f [join $lines "\n"]
    close $f
}

set cells $argv
if {![llength $cells]} {
    set cells [lmap path [lsort [glob -directory [file join $root xschem src] *.tcl]] { file rootname [file tail $path] }]
}
foreach cell $cells {
    typeout $cell
    puts "typed out xschem/$cell.sch"
}
