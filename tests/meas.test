package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set period [expr {1.0 / 915e6}]

# WAVEFORM FILES
test raw-1 {a binary raw file reads back exactly} -body {
    set path [file join $scratch good.raw]
    write_raw $path {time {0 1e-9 2e-9 3e-9} v(out) {0.5 -0.25 1.75 2.0}}
    set waves [waveform::read_raw $path]
    list [dict keys $waves] [dict get $waves v(out)]
} -result {{time v(out)} {0.5 -0.25 1.75 2.0}}

test raw-2 {a missing file fails} -body {
    waveform::read_raw [file join $scratch none.raw]
} -returnCodes error -match glob -result {*no such file*}

test raw-3 {a truncated binary file fails} -body {
    set path [file join $scratch short.raw]
    write_raw $path {time {0 1e-9 2e-9 3e-9} v(out) {0.5 -0.25 1.75 2.0}} 6
    waveform::read_raw $path
} -returnCodes error -match glob -result {*truncated*}

test raw-4 {a garbled header fails} -body {
    set path [file join $scratch garbled.raw]
    set f [open $path w]
    puts $f "Title: x\nNo. Variables: two\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:"
    close $f
    waveform::read_raw $path
} -returnCodes error -match glob -result {*garbled*}

test raw-5 {a NaN in the data fails} -body {
    set path [file join $scratch nan.raw]
    write_raw $path {time {0 1e-9 2e-9} v(out) {0.5 NaN 1.0}}
    waveform::read_raw $path
} -returnCodes error -match glob -result {*not a number*}

test raw-6 {time running backwards fails} -body {
    set path [file join $scratch backwards.raw]
    write_raw $path {time {0 2e-9 1e-9} v(out) {0.5 0.6 0.7}}
    waveform::read_raw $path
} -returnCodes error -match glob -result {*backwards*}

test table-1 {a wrdata table with a short line fails} -body {
    set path [file join $scratch short.txt]
    set f [open $path w]
    puts $f "time v(out)\n0 1\n1e-9 1.1\n2e-9"
    close $f
    waveform::read_table $path
} -returnCodes error -match glob -result {*line 4 has 1 of 2 columns*}

test table-2 {a wrdata table with text in it fails} -body {
    set path [file join $scratch text.txt]
    set f [open $path w]
    puts $f "time v(out)\n0 1\n1e-9 abc\n2e-9 1"
    close $f
    waveform::read_table $path
} -returnCodes error -match glob -result {*'abc' is not a number*}

test table-3 {a good table reads back} -body {
    set path [file join $scratch good.txt]
    set f [open $path w]
    puts $f "time v(out)\n0 1\n1e-9 1.5\n2e-9 2"
    close $f
    dict get [waveform::read_table $path] v(out)
} -result {1 1.5 2}

# MEANS AND WINDOWS
test mean-1 {mean of a ramp over a window} -body {
    lassign [sampled 4e-6 401 {expr {$t * 1e6}}] t v
    format %.6f [harvest::mean $t $v 1e-6 3e-6]
} -result 2.000000

test mean-2 {a window that misses the start by rounding is taken to the start} -body {
    lassign [sampled 3e-6 301 {expr {2.0}}] t v
    format %.6f [harvest::mean $t $v -4e-22 1e-6]
} -result 2.000000

test mean-3 {a window well outside the run fails} -body {
    lassign [sampled 3e-6 301 {expr {2.0}}] t v
    harvest::mean $t $v -1e-7 1e-6
} -returnCodes error -match glob -result {*outside the run*}

test window-1 {a window is whole RF cycles of at least 1 us} -body {
    set width [harvest::window $period]
    list [expr {$width >= 1e-6}] [expr {$width - 1e-6 < $period}] [format %.6f [expr {$width / $period}]]
} -result {1 1 915.000000}

# SETTLING
test settle-1 {a fast exponential seen for many time constants is settled} -body {
    lassign [sampled 8e-6 4001 {expr {1.5 * (1 - exp(-$t / 0.5e-6))}}] t v
    set result [harvest::settle $t $v $period]
    list [dict get $result settled] [format %.4f [dict get $result c]]
} -result {1 1.5000}

test settle-2 {tau 100 us seen for 10 us is rejected} -body {
    lassign [sampled 10e-6 2001 {expr {1.0 + 0.1 * exp(-$t / 100e-6)}}] t v
    dict get [harvest::settle $t $v $period] settled
} -result 0

test settle-3 {an exponential 2% from its end is rejected} -body {
    # tau 2 us, 3.9 tau seen: about 2% of the step remains
    lassign [sampled 7.824e-6 4001 {expr {1.2 * (1 - exp(-$t / 2e-6))}}] t v
    set result [harvest::settle $t $v $period]
    # measured from the last window's mean, about 2.6% remains
    list [dict get $result settled] [expr {[dict get $result drift_pct] > 2.0 && [dict get $result drift_pct] < 3.0}]
} -result {0 1}

test settle-4 {the extrapolated end of an exponential is its final value} -body {
    lassign [sampled 6e-6 3001 {expr {2.0 - 0.3 * exp(-$t / 1.5e-6)}}] t v
    format %.3f [dict get [harvest::settle $t $v $period] final]
} -result 2.000

test settle-5 {a falling exponential settles to its lower end} -body {
    lassign [sampled 6e-6 3001 {expr {0.8 + 0.6 * exp(-$t / 0.4e-6)}}] t v
    set result [harvest::settle $t $v $period]
    list [dict get $result settled] [format %.3f [dict get $result final]]
} -result {1 0.800}

test settle-6 {a ringing output with steps over 0.05% is rejected} -body {
    lassign [sampled 6e-6 3001 {expr {1.0 + 0.01 * sin(2 * 3.14159265 * $t / 2e-6)}}] t v
    dict get [harvest::settle $t $v $period] settled
} -result 0

test settle-7 {a run shorter than three windows fails} -body {
    lassign [sampled 2e-6 101 {expr {1.0}}] t v
    harvest::settle $t $v $period
} -returnCodes error -match glob -result {*shorter than three windows*}

# PCE
test pce-1 {1 V into 1 Mohm from -20 dBm is 10%} -body {
    lassign [sampled 3e-6 301 {expr {1.0}}] t v
    format %.4f [harvest::pce_pct $t $v $period 1e6 10e-12 [harvest::emf -20]]
} -result 10.0000

test pce-2 {charging storage adds its stored power} -body {
    # 10 pF charged at 1 V/us from 1 V: C v dv/dt over the last window
    lassign [sampled 3e-6 3001 {expr {1.0 + $t * 1e6}}] t v
    set pce [harvest::pce_pct $t $v $period 1e12 10e-12 [harvest::emf -20]]
    set width [harvest::window $period]
    set v0 [expr {1.0 + (3e-6 - $width) * 1e6}]
    set expected [expr {100.0 * 10e-12 * (16.0 - $v0 * $v0) / (2 * $width) / 1e-5}]
    expr {abs($pce - $expected) < 1e-3 * $expected && $pce > 0}
} -result 1

test pce-3 {a discharging output lowers PCE} -body {
    lassign [sampled 3e-6 3001 {expr {1.0 - $t * 1e4}}] t v
    expr {[harvest::pce_pct $t $v $period 1e6 10e-12 [harvest::emf -20]] < 9.5}
} -result 1

test pce-4 {EMF for -20 dBm from 50 ohm} -body {
    format %.6f [harvest::emf -20]
} -result 0.063246

# TAP ERROR
test tap-1 {a forced neighbour above the selected output} -body {
    format %.3f [harvest::tap_error_pct 1.0 {0.9 1.15}]
} -result 13.043

test tap-2 {the same values in the other order} -body {
    format %.3f [harvest::tap_error_pct 1.0 {1.15 0.9}]
} -result 13.043

test tap-3 {the selected output is the highest} -body {
    format %.3f [harvest::tap_error_pct 1.2 {1.1 0.7}]
} -result 0.000

test tap-4 {a missing value fails} -body {
    harvest::tap_error_pct 1.0 {0.9 {}}
} -returnCodes error -match glob -result {*not a number*}

test count-1 {the lowest select gate below half of vout is the count} -body {
    harvest::count_from_gates {3 1.9 4 0.02 5 0.01 6 0.0 7 0.0} 2.0
} -result 4

test count-2 {a gate just above half of vout is off, just below it is on} -body {
    list [harvest::count_from_gates {3 1.01 4 0.1 5 0.1 6 0.1 7 0.1} 2.0] \
        [harvest::count_from_gates {3 0.99 4 0.1 5 0.1 6 0.1 7 0.1} 2.0]
} -result {4 3}

test count-3 {seven stages when no bypass gate is low} -body {
    harvest::count_from_gates {3 1.2 4 1.2 5 1.19 6 1.18 7 0.0} 1.2
} -result 7

test count-4 {a vout of zero fails} -body {
    harvest::count_from_gates {3 0 4 0 5 0 6 0 7 0} 0
} -returnCodes error -match glob -result {*not a positive voltage*}

test count-5 {a missing gate fails} -body {
    harvest::count_from_gates {3 1.0 4 1.0 7 0.0} 1.0
} -returnCodes error -match glob -result {*no gate voltage for switch 5*}

test count-6 {a garbled gate voltage fails} -body {
    harvest::count_from_gates {3 1.0 4 nan? 5 1.0 6 1.0 7 0.0} 1.0
} -returnCodes error -match glob -result {*not a number*}

# PRECHARGE AND SEGMENTS
proc write_segments {lines} {
    set path [file join $::scratch segments.txt]
    set f [open $path w]
    puts $f [join $lines "\n"]
    close $f
    return $path
}

test precharge-1 {a pass on its precharge holds, one 5% low does not} -body {
    list [harvest::precharge_held 1.8 1.795] [harvest::precharge_held 1.8 1.71] [harvest::precharge_held 0 0.0004]
} -result {1 0 1}

test precharge-2 {a pass that starts near 0 V instead of its precharge voids the run} -body {
    post::segments [write_segments {{run 1E+06} {pass first 0 1.83 1.83} {pass final 0 1.70 0.003} {segment 0 -16 0 segment_0.raw}}]
} -returnCodes error -match glob -result {*segment 0 started at 0.003 V against its precharge of 1.70 V*}

test precharge-3 {a waveform that starts off its precharge fails through its segment list} -body {
    set path [file join $scratch segment_0.raw]
    write_raw $path {time {0 1e-6 2e-6} v(vout) {0.9 1.6 1.7}}
    set waves [waveform::read_raw $path]
    set first [lindex [waveform::column $waves v(vout)] 0]
    post::segments [write_segments [list {run 1E+06} {pass first 0 1.83 1.83} "pass final 0 1.70 $first" {segment 0 -16 0 segment_0.raw}]]
} -returnCodes error -match glob -result {*so the run is void*}

test segments-1 {a good list gives its segments in run order, a retried pass included} -body {
    set found [post::segments [write_segments {{run 1E+06} {pass first 0 1.83 1.8301} {pass final 0 1.70 1.70}
        {pass final 0 1.66 1.66} {segment 0 -16 0 segment_0.raw} {pass first 1 1.70 1.70} {pass final 1 1.62 1.62}
        {segment 1 -16 3 segment_1.raw}}]]
    lmap segment $found { list [dict get $segment forced] [dict get $segment raw] }
} -result {{0 segment_0.raw} {3 segment_1.raw}}

test segments-2 {a garbled line fails} -body {
    post::segments [write_segments {{run 1E+06} {pass first 0 1.83} {segment 0 -16 0 segment_0.raw}}]
} -returnCodes error -match glob -result {*garbled line*}

test segments-3 {a segment without its first pass fails} -body {
    post::segments [write_segments {{run 1E+06} {pass final 0 1.70 1.70} {segment 0 -16 0 segment_0.raw}}]
} -returnCodes error -match glob -result {*segment 0 has the passes 'final'*}

test segments-4 {a power-up run from 0 V is one whole pass} -body {
    set found [post::segments [write_segments {{run field} {pass whole 0 0 0.0002} {segment 0 -10 0 segment_0.raw}}]]
    dict get [lindex $found 0] power
} -result -10

proc gate_waves {gates} {
    set t {}
    for {set i 0} {$i <= 3000} {incr i} { lappend t [expr {$i * 1e-9}] }
    set waves [dict create time $t v(vout) [lrepeat 3001 2.0]]
    foreach k {3 4 5 6 7} { dict set waves v(xcore.ms$k) [lrepeat 3001 [dict get $gates $k]] }
    return $waves
}

test readback-1 {a forced segment that reads back its count stands} -body {
    post::forced_readback [gate_waves {3 2.0 4 2.0 5 0.0 6 0.0 7 0.0}] xcore. 5
} -result 5

test readback-2 {a forced segment that reads back the self-selected count is void} -body {
    post::forced_readback [gate_waves {3 2.0 4 0.0 5 0.0 6 0.0 7 0.0}] xcore. 5
} -returnCodes error -match glob -result {*forced count 5 read back as count 4*}

# RF LOAD
test phasor-1 {a cosine of 0.3 V at 30 degrees} -body {
    set period 1e-9
    lassign [sampled 4e-9 4001 {expr {0.3 * cos(2 * acos(-1) * $t / 1e-9 + acos(-1) / 6)}}] t v
    lmap x [harvest::phasor $t $v $period 1e-9 3e-9] { format %.4f $x }
} -result {0.2598 0.1500}

test rfload-1 {2 kohm in parallel with 0.5 pF behind a 50 ohm source} -body {
    # rf = source x Z/(50 + Z) for Z = 2 kohm || 0.5 pF, worked out with complex phasors
    set period [expr {1 / 915e6}]
    set w [expr {2 * acos(-1) / $period}]
    set y_re [expr {1 / 2000.0}]
    set y_im [expr {$w * 0.5e-12}]
    set z_den [expr {$y_re * $y_re + $y_im * $y_im}]
    set z_re [expr {$y_re / $z_den}]
    set z_im [expr {-$y_im / $z_den}]
    set d_re [expr {50 + $z_re}]
    set d_im $z_im
    set d2 [expr {$d_re * $d_re + $d_im * $d_im}]
    set h_re [expr {($z_re * $d_re + $z_im * $d_im) / $d2}]
    set h_im [expr {($z_im * $d_re - $z_re * $d_im) / $d2}]
    set amplitude [expr {hypot($h_re, $h_im)}]
    set phase [expr {atan2($h_im, $h_re)}]
    lassign [sampled [expr {4 * $period}] 4001 {expr {0.1 * sin(2 * acos(-1) * 915e6 * $t)}}] t source
    lassign [sampled [expr {4 * $period}] 4001 "expr {0.1 * $amplitude * sin(2 * acos(-1) * 915e6 * \$t + $phase)}"] t rf
    lassign [harvest::rf_load $t $source $rf $rf $period $period [expr {3 * $period}]] r c
    list [format %.0f $r] [format %.3f [expr {$c * 1e12}]]
} -result {2000 0.500}

test rfload-2 {no voltage at rf fails} -body {
    lassign [sampled 4e-9 401 {expr {sin(2 * acos(-1) * $t / 1e-9)}}] t source
    harvest::rf_load $t $source $source [lrepeat 401 0.0] 1e-9 1e-9 3e-9
} -returnCodes error -match glob -result {*no voltage at rf*}

# CPU AND MEMORY
test memory-1 {a run folder without memory.txt fails} -body {
    set dir [file join $scratch memory_missing]
    file mkdir $dir
    memory_mb $dir
} -returnCodes error -match glob -result {*wrote no memory.txt*}

test memory-2 {a garbled memory.txt fails, a good one reads back} -body {
    set dir [file join $scratch memory_read]
    file mkdir $dir
    set f [open [file join $dir memory.txt] w]
    puts $f "412.5 MB"
    close $f
    set first [catch {memory_mb $dir}]
    set f [open [file join $dir memory.txt] w]
    puts $f "412.5"
    close $f
    list $first [memory_mb $dir]
} -result {1 412.5}

# STRESS
set netlist {
.subckt pair a b c vss
XM1 a c b b sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 c b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
.subckt top in out vss
x1 in mid out vss pair
.ends
}

test stress-1 {an lv pair at 1.65 V reads 100%} -body {
    set devices [stress::devices [stress::subcircuits $netlist] top xdut {in out 0}]
    set waves [dict create time {0 1 2} in {0 1.65 0} xdut.mid {0 0 0} out {0 0.2 0.1}]
    set pairs [stress::pairs $devices]
    lassign [stress::worst $pairs [stress::peaks $waves $pairs]] pct where
    list [format %.2f $pct] [lindex $where 0]
} -result {100.00 xdut.x1.xm1}

test stress-2 {the hv device is judged on 3.3 V, whichever comes first} -body {
    set devices [stress::devices [stress::subcircuits $netlist] top xdut {in out 0}]
    set waves [dict create time {0 1 2} in {0 -2.9 0} xdut.mid {0 -2.9 0} out {0 -2.97 0}]
    set pairs [stress::pairs $devices]
    set first [stress::worst $pairs [stress::peaks $waves $pairs]]
    set pairs [stress::pairs [lreverse $devices]]
    set second [stress::worst $pairs [stress::peaks $waves $pairs]]
    list [format %.1f [lindex $first 0]] [lindex $first 1 0] [format %.1f [lindex $second 0]]
} -result {90.0 xdut.x1.xm2 90.0}

test stress-3 {a node that was not saved fails} -body {
    set devices [stress::devices [stress::subcircuits $netlist] top xdut {in out 0}]
    stress::peaks [dict create time {0 1} in {0 1}] [stress::pairs $devices]
} -returnCodes error -match glob -result {*was not saved*}

test stress-4 {devices are found through the hierarchy with their nets} -body {
    lsort [stress::devices [stress::subcircuits $netlist] top xdut {in out 0}]
} -result {{xdut.x1.xm1 sg13_lv_pmos in out xdut.mid xdut.mid} {xdut.x1.xm2 sg13_hv_nmos out xdut.mid 0 0}}

test stress-5 {ngspice reads the peaks of a raw file} -body {
    set path [file join $scratch stress.raw]
    write_raw $path {time {0 1e-9 2e-9 3e-9} v(in) {0 0.5 -1.0 0.2} v(xdut.mid) {0 0.1 0.3 0.2} v(out) {0 2.0 0.1 0.0}}
    set pairs [stress::pairs [stress::devices [stress::subcircuits $netlist] top xdut {in out 0}]]
    set peaks [stress::peaks_raw $path $pairs $scratch]
    list [format %.3f [dict get $peaks {in xdut.mid}]] [format %.3f [dict get $peaks {0 out}]] [format %.1f [lindex [stress::worst $pairs $peaks] 0]]
} -result {1.300 2.000 115.2}

test stress-6 {the save lines name every node of the pairs once, ground left out} -body {
    source [file join $root meas stress_lines.tcl]
    set text "$netlist\nxdut in out 0 top\n"
    stress::save_lines [stress::instance_pairs $text top xdut]
} -result {.save v(in) v(out) v(xdut.mid)}

test stress-8 {the save lines name the nodes of the schematic and of a drawn netlist of the same cell} -body {
    set drawn ".subckt pair a b c vss\nX0 a c b b sg13_lv_pmos w=1u l=0.13u\nX1 c b_int vss vss sg13_hv_nmos w=1u l=0.6u\nR0 b b_int 1\n.ends\n"
    stress::save_lines [stress::union_pairs "$netlist\nxdut in out 0 top\n" [list $drawn] top xdut]
} -result {.save v(in) v(out) v(xdut.mid) v(xdut.x1.b_int)}

test stress-7 {a peaks file for another netlist fails} -body {
    set pairs [stress::instance_pairs "$netlist\nxdut in out 0 top\n" top xdut]
    set path [file join $scratch stress_peaks.txt]
    set f [open $path w]
    puts $f "pairs 2\n0 0.5\n1 0.7"
    close $f
    stress::read_peaks $path $pairs
} -returnCodes error -match glob -result {*not for these*}

file delete -force $scratch
cleanupTests
