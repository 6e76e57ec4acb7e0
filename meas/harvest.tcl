package provide lomtap::harvest 1.0

namespace eval harvest {
    variable source_ohm 50.0
    variable window_min 1e-6          ;# each settling window, s
    variable drift_max 0.01           ;# remaining drift, share of the output
    variable step_max 0.0005          ;# escape when r lies outside 0 to 1
}

# WINDOWS
# Mean of v over [t0, t1] by the trapezoid rule, with the ends interpolated.
proc harvest::mean {t v t0 t1} {
    if {$t1 <= $t0} { error "mean: empty window" }
    # window ends computed from whole cycles may miss the run's ends by rounding
    set slack [expr {1e-9 * ([lindex $t end] - [lindex $t 0])}]
    if {$t0 < [lindex $t 0] - $slack || $t1 > [lindex $t end] + $slack} { error "mean: window \[$t0, $t1\] outside the run" }
    set t0 [expr {max($t0, [lindex $t 0])}]
    set t1 [expr {min($t1, [lindex $t end])}]
    set area 0.0
    set last_t {}
    foreach ti $t vi $v {
        if {$last_t ne {} && $ti > $t0 && $last_t < $t1} {
            set a [expr {max($last_t, $t0)}]
            set b [expr {min($ti, $t1)}]
            if {$b > $a} {
                set slope [expr {($vi - $last_v) / ($ti - $last_t)}]
                set va [expr {$last_v + $slope * ($a - $last_t)}]
                set vb [expr {$last_v + $slope * ($b - $last_t)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set last_t $ti
        set last_v $vi
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc harvest::value_at {t v at} {
    set last_t {}
    foreach ti $t vi $v {
        if {$ti >= $at} {
            if {$last_t eq {} || $ti == $last_t} { return $vi }
            return [expr {$last_v + ($vi - $last_v) * ($at - $last_t) / ($ti - $last_t)}]
        }
        set last_t $ti
        set last_v $vi
    }
    error "value_at: $at is after the run"
}

# Window length: whole RF cycles adding up to at least window_min.
proc harvest::window {period} {
    variable window_min
    if {$period <= 0} { error "window: period must be positive" }
    return [expr {ceil($window_min / $period - 1e-9) * $period}]
}

# SETTLING
# Three equal windows at the end of the run give means a, b, c. With
# r = (c - b)/(b - a) between 0 and 1, the remaining drift |(c - b) r/(1 - r)|
# must be under drift_max of c. Outside that range both steps must be under
# step_max of c.
proc harvest::settle {t v period} {
    variable drift_max
    variable step_max
    set width [window $period]
    set t_end [lindex $t end]
    if {$t_end - 3 * $width < [lindex $t 0] - 1e-15} {
        error "settle: run of [expr {$t_end - [lindex $t 0]}] s is shorter than three windows of $width s"
    }
    lassign [lmap k {3 2 1} {
        mean $t $v [expr {$t_end - $k * $width}] [expr {$t_end - ($k - 1) * $width}]
    }] a b c
    if {$c == 0} { error "settle: output is zero" }

    set first [expr {$b - $a}]
    set second [expr {$c - $b}]
    if {$first != 0 && $second / $first >= 0 && $second / $first < 1} {
        set r [expr {$second / $first}]
        set drift [expr {abs($second * $r / (1 - $r))}]
        set final [expr {$c + $second * $r / (1 - $r)}]
        set settled [expr {$drift < $drift_max * abs($c)}]
    } else {
        set r [expr {$first == 0 ? "inf" : $second / $first}]
        set drift [expr {max(abs($first), abs($second))}]
        set final $c
        set settled [expr {abs($first) < $step_max * abs($c) && abs($second) < $step_max * abs($c)}]
    }
    return [dict create a $a b $b c $c r $r settled $settled \
        drift_pct [expr {100.0 * $drift / abs($c)}] final $final]
}

# PCE
# Load power plus the rate of energy stored on cstore, over the last window,
# against the power available from a 50 ohm source of EMF amplitude emf.
proc harvest::pce_pct {t v period rload cstore emf} {
    variable source_ohm
    if {$rload <= 0 || $cstore < 0 || $emf <= 0} { error "pce: rload, cstore and emf must be positive" }
    set width [window $period]
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $width}]
    set squares [lmap x $v { expr {$x * $x} }]
    set p_load [expr {[mean $t $squares $t0 $t1] / $rload}]
    set v0 [value_at $t $v $t0]
    set v1 [value_at $t $v $t1]
    set p_store [expr {$cstore * ($v1 * $v1 - $v0 * $v0) / (2.0 * $width)}]
    set p_avail [expr {$emf * $emf / (8.0 * $source_ohm)}]
    return [expr {100.0 * ($p_load + $p_store) / $p_avail}]
}

# EMF amplitude of a 50 ohm source that makes pin_dbm available.
proc harvest::emf {pin_dbm} {
    variable source_ohm
    return [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $pin_dbm / 10.0))}]
}

# TAP ERROR
# Selected output below the highest of the taps and forced outputs, percent.
proc harvest::tap_error_pct {selected others} {
    set highest $selected
    foreach value $others {
        if {![string is double -strict $value]} { error "tap_error: '$value' is not a number" }
        set highest [expr {max($highest, $value)}]
    }
    if {$highest <= 0} { error "tap_error: no tap stands above 0 V" }
    return [expr {100.0 * ($highest - $selected) / $highest}]
}

# SELECTED COUNT
# gates is a dict of count -> mean voltage of the bypass switch gates Ms3 to Ms6,
# whose nets survive extraction. Msk conducts with its gate low, and with count k
# selected the bypass Msk carries the load past the stages above tap k, so the count
# is the lowest k from 3 to 6 whose gate sits below half of vout, else 7 (v7 is
# strapped to vout, so Ms7 has no gate of its own).
proc harvest::count_from_gates {gates vout} {
    if {![string is double -strict $vout] || $vout <= 0} { error "count_from_gates: vout '$vout' is not a positive voltage" }
    foreach k {3 4 5 6} {
        if {![dict exists $gates $k]} { error "count_from_gates: no gate voltage for switch $k" }
        if {![string is double -strict [dict get $gates $k]]} { error "count_from_gates: '[dict get $gates $k]' is not a number" }
    }
    foreach k {3 4 5 6} {
        if {[dict get $gates $k] < 0.5 * $vout} { return $k }
    }
    return 7
}

# PRECHARGE
# A failed operating point falls back to a transient one that drops every .ic, so
# a pass that starts more than 1% (or 1 mV near 0 V) off its precharge is void.
proc harvest::precharge_held {target first} {
    foreach value [list $target $first] {
        if {![string is double -strict $value]} { error "precharge: '$value' is not a number" }
    }
    return [expr {abs($first - $target) <= max(0.01 * abs($target), 1e-3)}]
}

# INPUT ADMITTANCE
# Phasor {re im} of the fundamental of v over [t0, t1], which must hold whole
# cycles of period: v = re cos(wt) - im sin(wt).
proc harvest::phasor {t v period t0 t1} {
    set w [expr {2.0 * acos(-1) / $period}]
    set cosine [lmap ti $t vi $v { expr {$vi * cos($w * $ti)} }]
    set sine [lmap ti $t vi $v { expr {$vi * sin($w * $ti)} }]
    return [list [expr {2.0 * [mean $t $cosine $t0 $t1]}] [expr {-2.0 * [mean $t $sine $t0 $t1]}]]
}

# Shunt resistance and capacitance at rf, from the source EMF, the match input and
# rf: the source current through its 50 ohm over the rf voltage. The match's
# series branch carries that current, so this is all that loads rf, match
# capacitor included.
proc harvest::rf_load {t source rf_in rf period t0 t1} {
    variable source_ohm
    lassign [phasor $t $source $period $t0 $t1] s_re s_im
    lassign [phasor $t $rf_in $period $t0 $t1] i_re i_im
    lassign [phasor $t $rf $period $t0 $t1] v_re v_im
    set c_re [expr {($s_re - $i_re) / $source_ohm}]
    set c_im [expr {($s_im - $i_im) / $source_ohm}]
    set magnitude [expr {$v_re * $v_re + $v_im * $v_im}]
    if {$magnitude <= 0} { error "rf_load: no voltage at rf" }
    set g [expr {($c_re * $v_re + $c_im * $v_im) / $magnitude}]
    set b [expr {($c_im * $v_re - $c_re * $v_im) / $magnitude}]
    if {$g <= 0} { error "rf_load: rf takes no power" }
    return [list [expr {1.0 / $g}] [expr {$b * $period / (2.0 * acos(-1))}]]
}
