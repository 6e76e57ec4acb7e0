#!/usr/bin/env tclsh
# Measures the latch-up tie distances and the wide-metal spacing of a layout (GDS, or CIF for
# small cases) and exits non-zero when one breaks its rule or the layout cannot be read.
#   tclsh layout/rules.tcl LAYOUT [TOPCELL]
# Rule values are read from the kit's rule tables: SG13G2 Layout Rules, section 5.16 and 5.17
# (metal), and section 7.2 with the extra rules (latch-up).

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh layout/rules.tcl LAYOUT \[TOPCELL\]"
    exit 2
}
lassign $argv layout top
foreach name {PDK_ROOT PYTHON_EXE} {
    if {![info exists env($name)]} { puts stderr "rules: $name is not set"; exit 2 }
}

# RULE VALUES
set docs [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc docs]
set table {}
foreach doc {main_rules.md extra_rules.md} {
    set f [open [file join $docs $doc]]
    fconfigure $f -encoding utf-8
    foreach line [split [read $f] \n] {
        set cells [lmap c [split $line |] { string trim $c }]
        if {[llength $cells] < 4} { continue }
        lassign [lrange $cells 1 3] rule text value
        if {[regexp {^(LU\.[ab]|M[1-5]\.[ef])$} $rule]} { dict set table $rule [list $text $value] }
    }
    close $f
}

set rules {}
foreach rule {LU.a LU.b} {
    if {![dict exists $table $rule]} { puts stderr "rules: $rule is not in the kit's rule tables"; exit 2 }
    lappend rules $rule [lindex [dict get $table $rule] 1] 0 0
}
foreach metal {1 2 3 4 5} {
    foreach kind {e f} {
        set rule M$metal.$kind
        if {![dict exists $table $rule]} { puts stderr "rules: $rule is not in the kit's rule tables"; exit 2 }
        lassign [dict get $table $rule] text value
        if {![regexp {wider than\s*([0-9.]+)\s*\S*m\s+and the parallel run is more than\s*([0-9.]+)} $text -> width run]} {
            puts stderr "rules: cannot read the width and run of $rule"
            exit 2
        }
        lappend rules $rule $value $width $run
    }
}

# MEASUREMENT
# Latch-up distances are found by bisection on the tie regions grown with round corners.
# The spacing rules take the parts of a metal wider than the rule width, as the kit's deck
# does, and report the closest other metal of that layer over a parallel run longer than the rule's.
set program {
import sys
import klayout.db as db

path, top = sys.argv[1], sys.argv[2]
rules = sys.argv[3:]
layout = db.Layout()
layout.read(path)
if top:
    cell = layout.cell(top)
    if cell is None:
        sys.exit("no cell " + top)
else:
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit("%d top cells; name one" % len(tops))
    cell = tops[0]
um = 1.0 / layout.dbu

def region(number):
    index = layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()

active, poly, psd, nwell = region(1), region(5), region(14), region(31)
if active.is_empty():
    sys.exit("no Activ in the layout")
gates = active & poly
pactive = active & psd
nactive = active - psd
substrate_ties = (pactive - nwell).not_interacting(gates)
well_ties = (nactive & nwell).not_interacting(gates)
n_devices = (nactive - nwell).interacting(gates)
p_devices = (pactive & nwell).interacting(gates)

def worst_distance(subjects, ties, limit):
    if subjects.is_empty():
        return None
    if ties.is_empty():
        return float("inf")
    low, high = 0.0, 2 * limit
    if not (subjects - ties.sized(int(high * um), 4)).is_empty():
        return float("inf")
    while high - low > 0.01:
        middle = (low + high) / 2
        if (subjects - ties.sized(int(middle * um), 4)).is_empty():
            high = middle
        else:
            low = middle
    return high

def latchup(rule, limit):
    if rule == "LU.b":
        subjects, ties, what = n_devices, substrate_ties, "N+ device diffusion to a substrate tie"
        worst = worst_distance(subjects, ties, limit)
    else:
        what = "P+ device diffusion to a tie of its own well"
        worst = None
        for well in nwell.each():
            inside = db.Region(well)
            found = worst_distance(p_devices & inside, well_ties & inside, limit)
            if found is not None and (worst is None or found > worst):
                worst = found
    if worst is None:
        print("%s: no %s to check" % (rule, what.split(" to ")[0]))
        return True
    ok = worst <= limit
    print("%s: %s, farthest %s um (max %g) %s" % (rule, what,
          "unbounded" if worst == float("inf") else "%.2f" % worst, limit, "ok" if ok else "BROKEN"))
    return ok

metal_layers = {"1": 8, "2": 10, "3": 30, "4": 50, "5": 67}

def spacing(rule, space, width, run):
    metal = region(metal_layers[rule[1]])
    wide = metal.sized(-int(width / 2 * um)).sized(int(width / 2 * um))
    if wide.is_empty():
        print("%s: no %s wider than %g um" % (rule, "Metal" + rule[1], width))
        return True
    window = max(2 * space, 1.0)
    pairs = metal.separation_check(wide, int(window * um), False, db.Region.Projection, None,
                                   int((run + 0.001) * um), None)
    closest = min((p.distance() / um for p in pairs.each()), default=None)
    ok = closest is None or closest >= space
    print("%s: Metal%s wider than %g um, run over %g um, closest %s (min %g) %s" % (rule, rule[1], width, run,
          "none within %g um" % window if closest is None else "%.3f um" % closest, space, "ok" if ok else "BROKEN"))
    return ok

passed = True
for i in range(0, len(rules), 4):
    rule, value, width, run = rules[i], float(rules[i + 1]), float(rules[i + 2]), float(rules[i + 3])
    if rule.startswith("LU"):
        passed = latchup(rule, value) and passed
    else:
        passed = spacing(rule, value, width, run) and passed
print("RESULT " + ("pass" if passed else "fail"))
}

if {![file readable $layout]} { puts stderr "rules: cannot read $layout"; exit 2 }
if {[catch {exec $env(PYTHON_EXE) - $layout $top {*}$rules << $program 2>@1} output]} {
    puts stderr "rules: the measurement failed on $layout"
    puts stderr $output
    exit 2
}
puts [string trimright [regsub -line {^RESULT.*$} $output ""]]
if {![regexp -line {^RESULT (pass|fail)$} $output -> result]} {
    puts stderr "rules: the measurement gave no result"
    exit 2
}
exit [expr {$result eq "pass" ? 0 : 1}]
