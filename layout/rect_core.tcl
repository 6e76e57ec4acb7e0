# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rect_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# DEVICES
# Terminals are leaf nets in the order d g s b (MOS), top bottom (cap_cmim) and ends, bulk (rsil).
set devices {
    rect_stage1 M1  sg13_lv_nmos 12    0.13  {vss v x vss}
    rect_stage1 M2  sg13_lv_pmos 12    0.13  {v vss x v}
    rect_stage1 C1  cap_cmim     11.55 11.55 {rf x}
    rect_stage1 C2  cap_cmim     8.16  8.16  {v vss}
    rect_stage  M1  sg13_lv_pmos 12    0.13  {x xin vin x}
    rect_stage  M2  sg13_lv_pmos 12    0.13  {v gb x v}
    rect_stage  C1  cap_cmim     11.55 11.55 {rf x}
    rect_stage  C2  cap_cmim     8.16  8.16  {v vss}
    rect_select MS  sg13_hv_pmos 8     0.5   {c ms a c}
    rect_select MS2 sg13_hv_pmos 8     0.5   {c ms a c}
    rect_select MA  sg13_hv_pmos 2     1     {na na a a}
    rect_select MAS sg13_hv_nmos 0.3   4     {na nbias vsel vss}
    rect_select MC  sg13_hv_pmos 4     0.5   {ms na c c}
    rect_select MIP sg13_hv_pmos 0.3   0.5   {fb f vout vout}
    rect_select MIN sg13_hv_nmos 0.3   0.6   {fb f vsel vss}
    rect_select MD  sg13_hv_pmos 1     0.5   {gb fb a a}
    rect_select MK  sg13_hv_pmos 1     0.5   {gb f vprev gb}
    rect_select CG  cap_cmim     4.5   4.5   {gb vss}
    rect_select MF  sg13_hv_nmos 1     0.6   {ms f vsel vss}
    rect_select MFA sg13_hv_pmos 0.5   0.5   {fm f c c}
    rect_select MFB sg13_hv_pmos 0.5   0.5   {ms fz fm c}
    rect_select CB  cap_cmim     4.4   11    {a na}
    rect_select MR  sg13_hv_pmos 2     1     {r nc a a}
    rect_select MRN sg13_hv_nmos 0.5   1     {r r vsel vss}
    rect_select MRM sg13_hv_nmos 2     1     {ms r vsel vss}
    rect_exit   R1  rsil         4     0.5   {a vout vss}
    rect_exit   MZP sg13_hv_pmos 0.3   0.5   {fz f vout vout}
    rect_exit   MZN sg13_hv_nmos 0.3   0.6   {fz f vsel vss}
    rect_exit   MA  sg13_hv_pmos 2     1     {na na a a}
    rect_exit   MAS sg13_hv_nmos 0.3   4     {na nbias vsel vss}
    rect_exit   CB  cap_cmim     4.4   11    {a na}
}

# FLOORPLAN
# Every cell sits in its own column of one pitch, so the taps repeat exactly. A row holds
# groups: the hv devices of a group share one well or one substrate tie, and the stage
# devices each keep their own guard ring.
set pitch 37.0
set columns {xs1 0 xs2 1 xs3 2 xs4 3 xs5 4 xs6 5 xs7 6 xsel3 2 xsel4 3 xsel5 4 xsel6 5 xexit 6}
set rows {
    A  {rect_stage1 {{M1} {M2}} rect_stage {{M1} {M2}}}
    B1 {rect_select {{MA MR} {MC MS MS2}} rect_exit {{MA}}}
    B2 {rect_select {{MFA MFB} {MIP} {MK} {MD}} rect_exit {{MZP} {R1}}}
    B3 {rect_select {{MAS} {MF MIN} {MRN MRM}} rect_exit {{MZN MAS}}}
}
set caps {rect_stage1 {C1 C2} rect_stage {C1 C2} rect_select {CG CB} rect_exit {CB}}
set labelled {ms3 ms4 ms5 ms6}

# GEOMETRY
set wire 0.3     ;# M3 tracks, M4 verticals, via pads
set stub 0.2     ;# M2 verticals, as wide as the PCell strips
set track 0.6
set slot 0.6

# NETLISTS
proc read_lines {path} {
    set f [open $path]
    set text [string map [list "\n+" " "] [read $f]]
    close $f
    split $text \n
}

set subckt_ports {}
foreach cell {rect_stage1 rect_stage rect_select rect_exit} {
    foreach line [read_lines [file join $root build netlist $cell.spice]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            dict set subckt_ports $name [string tolower $ports]
        }
    }
}

set instances {}
set ports {}
foreach line [read_lines [file join $root spice rect_core.spice]] {
    set line [string tolower [string trim $line]]
    if {[regexp {^\.subckt\s+rect_core\s+(.*)$} $line -> ports]} { continue }
    if {[string index $line 0] ne "x"} { continue }
    set words [regexp -all -inline {\S+} $line]
    set cell [lindex $words end]
    set map {}
    foreach port [dict get $subckt_ports $cell] net [lrange $words 1 end-1] { dict set map $port $net }
    dict set instances [lindex $words 0] [list $cell $map]
}

proc global_net {inst net} {
    set map [lindex [dict get $::instances $inst] 1]
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return ${inst}_$net
}

# DRAWING
proc snap {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vertical {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc bounds {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc label_at {inst name} {
    findlabel $inst/$name
    lrange [box values] 0 1
}

proc place {inst type w l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$type eq "cap_cmim"} {
        magic::gencell sg13g2::$type $inst w $w l $l
    } elseif {$type eq "rsil"} {
        # The rsil guard ring breaks EXTB.c in the extra rules; the ties of the neighbouring groups serve it.
        magic::gencell sg13g2::$type $inst w $w l $l bar 0 guard 0
    } else {
        # With one gate contact a ring comes close to the open gate end, and its tap
        # implant then cuts pSD below pSD.i; contacts at both ends keep it clear.
        set guard [string match sg13_lv* $type]
        magic::gencell sg13g2::$type $inst w $w l $l nf 1 guard $guard topc 1 botc 1
    }
    select cell $inst
    move to ${x}um ${y}um
    select clear
}

load rect_core

# The PCell puts the gate contact of a 0.3/0.5 um hv PMOS 0.177 um from the drain contact
# metal, below M1.b; moving the contact 20 nm further out of the channel clears it.
dict set sg13g2::ruleset gate_to_polycont 0.24

# DEVICE TABLE
set table {}
foreach {cell name type w l terminals} $devices {
    dict set table $cell $name [list $type $w $l $terminals]
}

# PLACE ROWS
# Rows are drawn at y = 0 first and moved down once the channel heights are known.
set pins {}
set pads {}
set ties {}
set row_height {}
set row_devices {}
foreach {row content} $rows {
    set height 0
    foreach {inst column} $columns {
        set cell [lindex [dict get $instances $inst] 0]
        if {![dict exists $content $cell]} { continue }
        set x [expr {$column * $pitch + 1.5}]
        foreach group [dict get $content $cell] {
            set first $x
            foreach name $group {
                lassign [dict get $table $cell $name] type w l
                place ${inst}_$name $type $w $l $x 0
                lassign [bounds ${inst}_$name] x1 y1 x2 y2
                set x [expr {$x2 + 1.2}]
                set height [expr {max($height, $y2 - $y1)}]
                dict lappend row_devices $row [list $inst $name]
            }
            if {![string match sg13_hv* $type]} {
                set x [expr {$x2 + 1.8}]
                continue
            }

            # Shared tie at the right end of the group, and the well around a PMOS group.
            # The via sits on metal beside the tap, since a via painted on the tap replaces its contact.
            set tie [list [expr {$x2 + 1.0}] 0.65 [expr {$x2 + 1.34}] 1.35]
            lappend pads [list $row metal1 [expr {$x2 + 1.34}] 0.85 [expr {$x2 + 1.74}] 1.15]
            lappend ties [list $row $inst $name [expr {$x2 + 1.59}] 1.0]
            if {$type eq "sg13_hv_pmos"} {
                lappend pads [list $row hvnsc {*}$tie]
                lappend pads [list $row nwell $first 0 [expr {$x2 + 1.96}] 2.0]
                set x [expr {$x2 + 1.96 + 1.8}]
            } else {
                lappend pads [list $row hvpsc {*}$tie]
                set x [expr {$x2 + 1.74 + 1.2}]
            }
        }
    }
    dict set row_height $row $height
}

# CAPACITORS
# Pump, hold and select capacitors share one row, bottom-aligned, under the rf bar on TopMetal1.
set cap_row {}
foreach {inst column} $columns {
    set cell [lindex [dict get $instances $inst] 0]
    if {![dict exists $caps $cell]} { continue }
    set x [expr {$column * $pitch + 1.0}]
    if {[string match xsel* $inst] || $inst eq "xexit"} { set x [expr {$column * $pitch + 24.8}] }
    foreach name [dict get $caps $cell] {
        lassign [dict get $table $cell $name] type w l
        place ${inst}_$name $type $w $l $x 0
        lassign [bounds ${inst}_$name] x1 y1 x2 y2
        lappend cap_row [list $inst $name]
        set x [expr {$x2 + 1.0}]
    }
}

# PINS
# Each pin is {net channel x y how pad}. Gates and upper resistor ends go up to the channel
# above their row. Drains and sources leave sideways on M2 past the device, because the
# lower gate contact sits between them, and go down with the ties and the lower resistor
# ends to the channel below. The stage rings tie upwards, clear of those exits.
proc pin {net channel x y how {pad 0}} {
    lappend ::pins [list $net $channel [snap $x] [snap $y] $how [snap $pad]]
}

set row_index 0
foreach {row content} $rows {
    set upper [expr {2 * $row_index}]
    set lower [expr {$upper + 1}]
    foreach device [dict get $row_devices $row] {
        lassign $device inst name
        set cell [lindex [dict get $instances $inst] 0]
        lassign [dict get $table $cell $name] type w l terminals
        set nets [lmap t $terminals { global_net $inst $t }]
        if {$type eq "rsil"} {
            lassign $nets top bottom bulk
            pin $top $upper {*}[label_at ${inst}_$name R1] m2
            pin $bottom $lower {*}[label_at ${inst}_$name R2] m2
            continue
        }
        lassign $nets drain gate source bulk
        lassign [bounds ${inst}_$name] x1 y1 x2 y2
        lassign [label_at ${inst}_$name G] gx gy
        lassign [label_at ${inst}_$name D] dx cy
        lassign [label_at ${inst}_$name S] sx
        set offset [expr {min(1.0, max(0.0, $w / 2.0 - 0.35))}]
        pin $gate $upper $gx $gy m2
        pin $drain $lower [expr {$x1 - 0.3}] [expr {$cy + $offset}] side $dx
        pin $source $lower [expr {$x2 + 0.3}] [expr {$cy - $offset}] side $sx

        # The lower gate via pad is below the M2.d area on its own; lengthen it downwards.
        set bottom [expr {2 * $cy - $gy}]
        lappend pads [list $row metal2 [expr {$gx - 0.1}] [expr {$bottom - 0.8}] [expr {$gx + 0.1}] $bottom]

        # A 0.3 um contact pad is below the M1.d area; lengthen it outwards.
        if {$w < 0.5} {
            lappend pads [list $row metal1 [expr {$dx - 0.35}] [expr {$cy - 0.095}] [expr {$dx + 0.15}] [expr {$cy + 0.095}]]
            lappend pads [list $row metal1 [expr {$sx - 0.15}] [expr {$cy - 0.095}] [expr {$sx + 0.35}] [expr {$cy + 0.095}]]
        }

        if {[string match sg13_lv* $type]} {
            set ring [expr {$x2 - 0.38}]
            lappend pads [list $row metal1 $ring [expr {$cy + 2.85}] [expr {$ring + 0.3}] [expr {$cy + 3.15}]]
            pin $bulk $upper [expr {$ring + 0.15}] [expr {$cy + 3.0}] tie
        }
    }
    foreach tie $ties {
        lassign $tie tie_row inst name x y
        if {$tie_row ne $row} { continue }
        set cell [lindex [dict get $instances $inst] 0]
        set bulk [global_net $inst [lindex [dict get $table $cell $name] 3 3]]
        pin $bulk $lower $x $y tie
    }
    incr row_index
}
set channel_count [expr {2 * $row_index}]

# M4 SLOTS
set used_slots {}
proc take_slot {x} {
    set best {}
    for {set i 0} {$i < 2000} {incr i} {
        set s [snap [expr {0.6 + $i * $::slot}]]
        if {$s in $::used_slots} { continue }
        if {$best eq "" || abs($s - $x) < abs($best - $x)} { set best $s }
    }
    lappend ::used_slots $best
    return $best
}

# Capacitor plates come down on M4 to the top channel.
set cap_pins {}
foreach device $cap_row {
    lassign $device inst name
    set cell [lindex [dict get $instances $inst] 0]
    lassign [dict get $table $cell $name] type w l terminals
    lassign [lmap t $terminals { global_net $inst $t }] top bottom
    lassign [bounds ${inst}_$name] x1 y1 x2 y2
    lappend cap_pins [list $bottom [take_slot [expr {$x1 + 0.8}]] plate ${inst}_$name]
    if {$top ne "rf"} {
        lappend cap_pins [list $top [take_slot [expr {$x2 - 2.0}]] top ${inst}_$name]
    }
}

# LINKS
# A net seen in more than one channel, or on a capacitor plate, gets one M4 vertical
# through all its channels.
set net_channels {}
foreach p $pins {
    lassign $p net channel x
    dict lappend net_channels $net $channel
    dict lappend net_xs $net $x
}
foreach c $cap_pins {
    lassign $c net x
    dict lappend net_channels $net 0
    dict lappend net_xs $net $x
}
set links {}
foreach net [dict keys $net_channels] {
    set chans [lsort -unique -integer [dict get $net_channels $net]]
    set capx {}
    foreach c $cap_pins { if {[lindex $c 0] eq $net} { set capx [lindex $c 1]; break } }
    if {[llength $chans] < 2} { continue }
    if {$capx ne ""} {
        dict set links $net [list $capx $chans]
    } else {
        set xs [dict get $net_xs $net]
        dict set links $net [list [take_slot [lindex $xs 0]] $chans]
    }
}

# TRACKS
# Left-edge assignment in each channel: every net is one M3 segment spanning its pins and its link.
set spans {}
foreach p $pins {
    lassign $p net channel x
    dict lappend spans $channel $net $x
}
foreach c $cap_pins {
    lassign $c net x
    dict lappend spans 0 $net $x
}
dict for {net link} $links {
    lassign $link x chans
    foreach ch $chans { dict lappend spans $ch $net $x }
}
set tracks {}
set channel_tracks {}
for {set ch 0} {$ch < $channel_count} {incr ch} {
    set intervals {}
    set seen {}
    if {[dict exists $spans $ch]} {
        foreach {net x} [dict get $spans $ch] { dict lappend seen $net $x }
    }
    dict for {net xs} $seen {
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
        lappend intervals [list $lo $hi $net]
    }
    set ends {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval lo hi net
        set index -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + $track + $wire < $lo} { set index $i; break }
        }
        if {$index < 0} { set index [llength $ends]; lappend ends $hi } else { lset ends $index $hi }
        dict set tracks $ch $net [list $index $lo $hi]
    }
    dict set channel_tracks $ch [llength $ends]
}

# VERTICAL PLAN
# From the rf bar down: capacitor row, plate tabs, then per row its upper channel, devices, lower channel.
set rf_bottom -2.0
set cap_top [expr {$rf_bottom - 1.0}]
set cap_bottom [expr {$cap_top - 12.75}]
set tab_y [expr {$cap_bottom - 0.91}]
set y [expr {$cap_bottom - 2.4}]
set channel_top {}
set row_y {}
set ch 0
foreach {row content} $rows {
    dict set channel_top $ch $y
    set y [expr {$y - [dict get $channel_tracks $ch] * $track - 0.8}]
    set y [expr {$y - [dict get $row_height $row]}]
    dict set row_y $row $y
    incr ch
    set y [expr {$y - 0.8}]
    dict set channel_top $ch $y
    set y [expr {$y - [dict get $channel_tracks $ch] * $track - 0.8}]
    incr ch
}
set core_bottom $y

proc track_y {ch index} {
    expr {[dict get $::channel_top $ch] - 0.5 - $index * $::track}
}

# Move rows and capacitors into place.
foreach {row content} $rows {
    foreach device [dict get $row_devices $row] {
        set inst [join $device _]
        lassign [bounds $inst] x1 y1
        select cell $inst
        move to ${x1}um [snap [dict get $row_y $row]]um
        select clear
    }
}
foreach device $cap_row {
    set inst [join $device _]
    lassign [bounds $inst] x1 y1
    select cell $inst
    move to ${x1}um ${cap_bottom}um
    select clear
}

# Pin positions were taken at y = 0; shift them with their rows.
set moved {}
foreach p $pins {
    lassign $p net channel x y how pad
    set row [lindex [dict keys $rows] [expr {$channel / 2}]]
    lappend moved [list $net $channel $x [snap [expr {$y + [dict get $row_y $row]}]] $how $pad]
}
set pins $moved

# WIRES
foreach pad $pads {
    lassign $pad row layer x1 y1 x2 y2
    set dy [dict get $row_y $row]
    rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
}

dict for {ch nets} $tracks {
    dict for {net t} $nets {
        lassign $t index lo hi
        set yt [track_y $ch $index]
        rect metal3 [expr {$lo - $wire / 2}] [expr {$yt - $wire / 2}] [expr {$hi + $wire / 2}] [expr {$yt + $wire / 2}]
    }
}

foreach p $pins {
    lassign $p net channel x y how pad
    lassign [dict get $tracks $channel $net] index
    set yt [track_y $channel $index]
    if {$how eq "tie"} {
        square metal1 $x $y $wire
        square via1 $x $y $wire
    } elseif {$how eq "side"} {
        rect metal2 $pad [expr {$y - 0.145}] [expr {$x + ($x > $pad ? 0.1 : -0.1)}] [expr {$y + 0.145}]
    }
    vertical metal2 $x $y $yt $stub
    square via2 $x $yt $wire
}

foreach c $cap_pins {
    lassign $c net x how inst
    lassign [bounds $inst] x1 y1 x2 y2
    if {$how eq "plate"} {
        vertical metal5 $x [expr {$y1 + 0.3}] [expr {$tab_y - $wire / 2}] $wire
    } else {
        # Top plate inset is (boundary - TopMetal1) / 2, 0.6 um on the pump and 0.8 um on the others.
        set inset [expr {$x2 - $x1 > 12 ? 0.6 : 0.8}]
        vertical metal6 $x [expr {$y1 + $inset + 0.5}] [expr {$tab_y - 0.82}] 1.64
        square via5 $x $tab_y 0.62
    }
    square via4 $x $tab_y $wire
    lassign [dict get $tracks 0 $net] index
    set yt [track_y 0 $index]
    vertical metal4 $x $tab_y $yt $wire
    square via3 $x $yt $wire
}

dict for {net link} $links {
    lassign $link x chans
    set ys [lmap ch $chans { track_y $ch [lindex [dict get $tracks $ch $net] 0] }]
    vertical metal4 $x [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys] $wire
    foreach yt $ys { square via3 $x $yt $wire }
}

# RF BAR
set rf_left {}
set rf_right {}
foreach device $cap_row {
    if {[lindex $device 1] ne "C1"} { continue }
    lassign [bounds [join $device _]] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    rect metal6 [expr {$centre - 2.0}] [expr {$y2 - 1.0}] [expr {$centre + 2.0}] $rf_bottom
    lappend rf_left $x1
    lappend rf_right $x2
}
rect metal6 [tcl::mathfunc::min {*}$rf_left] $rf_bottom [tcl::mathfunc::max {*}$rf_right] 0

# LABELS
proc port_label {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    if {$net in $::ports} { port make }
}
port_label rf metal6 [expr {[tcl::mathfunc::min {*}$rf_left] + 1.0}] -1.0
foreach net [concat $ports $labelled] {
    if {$net eq "rf"} { continue }
    set found 0
    dict for {ch nets} $tracks {
        if {[dict exists $nets $net]} {
            lassign [dict get $nets $net] index lo
            port_label $net metal3 $lo [track_y $ch $index]
            set found 1
            break
        }
    }
    if {!$found} { error "no metal for port $net" }
}

# WRITE
select top cell
puts "rect_core: [llength $pins] pins, [dict size $links] links, core [box values]"
foreach {ch n} $channel_tracks { puts "channel $ch: $n tracks" }
cd $out
writeall force
gds write rect_core.gds
quit -noprompt
