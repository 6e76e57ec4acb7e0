package provide lomtap::stress 1.0

namespace eval stress {
    # Ratings of every terminal pair, from the SG13G2 Process Specification, section 2
    variable ratings {sg13_lv_nmos 1.65 sg13_lv_pmos 1.65 sg13_hv_nmos 3.3 sg13_hv_pmos 3.3}
    # kit passives and the off-core inductor carry no MOS rating
    variable unrated {cap_cmim cap_rfcmim rhigh rppd rsil ptap1 ntap1 lomtap_ind}
}

# NETLIST
# Subcircuits of a SPICE text as a dict of name -> {ports lines}.
proc stress::subcircuits {text} {
    set text [regsub -all {\n\+} $text " "]
    set result [dict create]
    set current {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {(\s\$\s.*|;.*)$} $line ""]]
        if {$line eq {} || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] { if {[string match *=* $word] || $word eq "params:"} break; set word }]
                dict set result $current [list $ports {}]
            }
            .ends { set current {} }
            default {
                if {$current ne {}} {
                    lassign [dict get $result $current] ports body
                    lappend body $words
                    dict set result $current [list $ports $body]
                }
            }
        }
    }
    return $result
}

# Every rated MOS under instance `path` of subcircuit `cell`, whose ports
# connect to the vector names in `nets`, as a list of {name model d g s b}.
proc stress::devices {subcircuits cell path nets} {
    variable ratings
    variable unrated
    if {![dict exists $subcircuits $cell]} { error "stress: no subcircuit $cell" }
    lassign [dict get $subcircuits $cell] ports body
    if {[llength $ports] != [llength $nets]} { error "stress: $path has [llength $nets] nets for [llength $ports] ports of $cell" }
    set map [dict create 0 0]
    foreach port $ports net $nets { dict set map $port $net }

    set found {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} { continue }
        set nodes [lmap word [lrange $words 1 end] { if {[string match *=* $word]} break; set word }]
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set names [lmap node $nodes {
            if {[dict exists $map $node]} { dict get $map $node } else { string cat $path . $node }
        }]
        if {[dict exists $ratings $model]} {
            if {[llength $names] != 4} { error "stress: $path.$name has [llength $names] terminals" }
            lappend found [list $path.$name $model {*}$names]
        } elseif {[dict exists $subcircuits $model]} {
            lappend found {*}[devices $subcircuits $model $path.$name $names]
        } elseif {$model ni $unrated} {
            error "stress: $path.$name is a $model, which is neither rated nor a known subcircuit"
        }
    }
    return $found
}

# PAIRS
# Every terminal pair of the devices, once, with the lowest rating that
# applies to it and the device that carries that rating.
proc stress::pairs {devices} {
    variable ratings
    if {![llength $devices]} { error "stress: no devices" }
    set pairs [dict create]
    foreach device $devices {
        lassign $device name model d g s b
        set rating [dict get $ratings $model]
        foreach {one two} [list $d $g $d $s $d $b $g $s $g $b $s $b] {
            if {$one eq $two || ($one eq "0" && $two eq "0")} { continue }
            set key [lsort [list $one $two]]
            if {![dict exists $pairs $key] || $rating < [lindex [dict get $pairs $key] 0]} {
                dict set pairs $key [list $rating $name]
            }
        }
    }
    return $pairs
}

# PEAKS
# Highest |v(a) - v(b)| of each pair from waveforms held in Tcl (`waves`
# maps node names to lists, time first; node 0 is ground).
proc stress::peaks {waves pairs} {
    set zero [lrepeat [llength [dict get $waves time]] 0.0]
    set peaks [dict create]
    dict for {key value} $pairs {
        lassign [lmap node $key {
            if {$node eq "0"} { set zero } elseif {[dict exists $waves $node]} { dict get $waves $node } else {
                error "stress: node $node of [lindex $value 1] was not saved"
            }
        }] first second
        set peak 0.0
        foreach x $first y $second {
            set difference [expr {abs($x - $y)}]
            if {$difference > $peak} { set peak $difference }
        }
        dict set peaks $key $peak
    }
    return $peaks
}

# The same from a raw file too large for Tcl: ngspice loads it and prints
# each pair's peak.
proc stress::peaks_raw {raw pairs {scratch .}} {
    set script [file join $scratch stress_peaks.sp]
    set f [open $script w]
    puts $f "stress peaks\n.control\nload [file normalize $raw]"
    set index 0
    dict for {key value} $pairs {
        set terms [lmap node $key { expr {$node eq "0" ? "0" : "v($node)"} }]
        puts $f "let peak = vecmax(abs([join $terms -]))"
        puts $f "echo \"peak $index = \$&peak\""
        incr index
    }
    puts $f "quit\n.endc\n.end"
    close $f
    if {[catch {exec ngspice -b $script 2>@1} log]} { error "stress: ngspice failed on $raw: [string range $log 0 400]" }

    set peaks [dict create]
    set index 0
    dict for {key value} $pairs {
        if {![regexp -line "^peak $index = (\\S+)\$" $log -> peak] || ![string is double -strict $peak]} {
            error "stress: no peak for [join $key { - }] in $raw"
        }
        dict set peaks $key $peak
        incr index
    }
    return $peaks
}

# STRESS
# Highest peak over its rating, in percent, with the device and pair.
proc stress::worst {pairs peaks} {
    set worst -1
    dict for {key value} $pairs {
        lassign $value rating name
        if {![dict exists $peaks $key]} { error "stress: no peak for [join $key { - }]" }
        set share [expr {100.0 * [dict get $peaks $key] / $rating}]
        if {$share > $worst} {
            set worst $share
            set where [list $name {*}$key]
        }
    }
    return [list $worst $where]
}
