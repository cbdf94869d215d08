# The independent check of the supply-noise report (Swelk specification, §8.4; DEVELOPERS.md, Gates:
# each reported figure compared with an independent simulation tightly enough to catch a factor of
# 2, a swapped edge and a mean or minimum written for a peak).
#
#   tclsh scripts/noise/check.tcl ?-report FILE? ?-run DIR? ?-pexdir DIR? ?-kitdir DIR? ?-libdir DIR?
#                                 ?-netlist CELL=FILE? ?-cells {CELL ...}?
# -cells measures and compares only the rows of those Swelk cells of cells/noise.tsv (with their kit
# cells): a quicker check of a report edited in those rows (the tests' planted faults); the last
# line then names the rows. The report's form, conditions and cells are checked whole either way,
# but for its stand-in lines, of which only those of the cells checked are read.
#
# Reads the report (default reports/noise.md, the committed one) and re-measures every figure of it
# by a bench of its own that shares no step with scripts/noise/noise.tcl: it uses nothing of
# swelk::spice (its runner, parser and deck writer come from bench/lib.tcl and this file), writes
# its own deck, takes the pins from the Liberty files (the committed liberty/ typ file, or DIR with
# -libdir, for Swelk cells; the kit's typ Liberty for kit cells) instead of cells/noise.tsv, and
# measures otherwise:
#  - the supply current through a 0 V source in series with the cell's VDD pin (an ammeter, current
#    counted from the supply into the cell), not the supply source's own current;
#  - the raw time points of the whole run written by ngspice's wrdata; the peak is the greatest
#    sample in the window and the charge the trapezoid integral of the samples over the window,
#    both computed here in Tcl (the first bench uses .measure MIN and INTEG);
#  - its own timing: edges at 1 ns (rising) and 4 ns (falling), each edge's window from the start
#    of its ramp to the start of the next ramp or the end, 3 ns (the report's windows are 2 ns; the
#    extra nanosecond adds the settled current for 1 ns, which the report states to be below 0.01 %
#    of any charge), steps of at most 0.5 ps (the first bench: 1 ps).
# The conditions are §8.4's, held here on their own: typ (tech/corners.tsv), a 0.05 ns input edge
# (20-80 %), a 0.005 pF load. The edge has the report's shape, a raised cosine, here written
# VDD sin^2(pi/2 (t - t0) / T) with T from its own 20-80 % formula (the report's: (1 - cos) / 2),
# and its 20-80 % time is measured on the samples. The report must state the conditions as such.
# What is checked, each a PASS or FAIL line:
#  - the report states the corner, input edge and load above and names the command and the commit
#    that made it;
#  - each row of cells/noise.tsv has its Swelk cell and its kit cell in the Figures table, both
#    edges, and its ratio rows; the kit cell is one that cells/cells.tsv names for the cell; no
#    other cell and no row twice;
#  - each figure (peak in uA, charge in fC, each input edge) within tol (below) of this bench's;
#  - each ratio equals the quotient of the report's own figures (to its 4 printed digits: within
#    half a unit of the fourth digit); the figures themselves are held to this bench, so the ratio
#    is too (this bench's ratio is printed beside, not judged).
# The tolerance: 1 % of this bench's figure. The two benches agree to 0.1 % or better on these
# cells (their steps, measurement and timing differ); a factor of 2 or a mean current over a window
# in place of the peak (20 to 100 times smaller) moves a figure far past it, and so does a swapped
# edge: the closest rise and fall of one figure among the cells measured now are swbuf_4's charges,
# 2.8 % apart.
# Latches (rows of cells/noise.tsv whose cell is of kind latch in cells/cells.tsv; Liberty: the
# cell's latch group): the clock pin is the latch group's enable, the data pins the other inputs
# (each named in its data_in), the output the one output pin, each from the Liberty files (for the
# kit's sg13g2_dlhq_1: GATE, D, Q; for swtspcn_1: CLK, A and B, Q); all data pins take one waveform.
# Its own run: the clock rises at 1 ns and every 7 ns after (high 2 ns, low 5 ns); the data changes
# 3 ns after a falling edge, 2 ns before the next rising one: a first cycle with the data at 0 sets
# Q to 0; then the data rises, and the four cycles of the report follow, "switches 0 to 1" (clock
# rising at 8 ns), "steady at 1" (15 ns), the data falls, "switches 1 to 0" (22 ns), "steady at 0"
# (29 ns). Each clock edge's window is 2 ns from the start of its edge, as long as the report's:
# the settled current of a latch adds up to about 0.1 fC over a window, a share of the smallest
# charges (a steady-at-0 cycle's) that a longer window would move past the tolerance. The clock's
# and the data's 20-80 % times are measured on the samples, Q is held to the rail each cycle sets.
# What is checked besides, for latches:
#  - each of the sixteen figures of a latch (two clock edges, four cycles, peak and charge) within
#    tol of this bench's, or within the absolute floor below, whichever is larger;
#  - each ratio row equals the quotient of the report's figures (as above);
#  - the Targets section: for each latch and kind (peak, charge), the greatest of the report's eight
#    ratios (found here on its own), where it lies, §10's limit (0.75, 1.0) and the verdict (met when
#    at most the limit), and the Missed list names exactly the items missed;
#  - a "- stand-in:" line (a cell measured on another netlist than its extracted one) names the cell
#    and file given to this check's own -netlist CELL=FILE, and there is none without it.
# The floors: 0.05 uA and 0.02 fC. A latch's smallest figures (swtspcn_1's steady-at-0 cycles: about
# 1 uA and -0.5 fC) differ between the two benches (their timing, steps and integration differ) by
# more than 1 % of so small a value (0.016 uA, 1.9 %, on the stand-in); the floors stay below a
# quarter of those figures, so a factor of 2 still fails.
# Prints one line a check; exit 1 when any check fails or cannot be made (a missing or garbled
# report, a missing netlist, ngspice failing), 0 when all pass.
source [file join [file dirname [file normalize [info script]]] .. .. bench lib.tcl]

namespace eval nc {
    variable corner typ
    variable edge 0.05
    variable load 0.005
    variable t1 1.0
    variable window 3.0
    variable step 0.0005
    variable tol 0.01
    variable fails 0
    # Latches: the clock's first rise, period and high time, the data's lead before a rising edge
    # (ns); the cycles: label, data level, Q before the cycle; the absolute floors (uA, fC); §10's
    # limits (Swelk / kit, at most).
    variable lt1 1.0
    variable lperiod 7.0
    variable lhigh 2.0
    variable llead 2.0
    variable lwindow 2.0
    variable lcycles {
        "switches 0 to 1" 1 0
        "steady at 1" 1 1
        "switches 1 to 0" 0 1
        "steady at 0" 0 0
    }
    variable floor {peak 0.05 charge 0.02}
    variable limits {peak 0.75 charge 1.0}
}

proc nc::report {ok what msg} {
    variable fails
    if {!$ok} { incr fails }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what: $msg"
}

# The report: a dict with head (text before the first ##), conditions (list of lines), figures
# (cell -> edge -> {peak q}), ratios ({cell kit} -> edge -> {peak q}). Any line of the two tables
# that does not read is an error, as is a missing section.
proc nc::read_report {path} {
    set text [bench::readfile $path]
    set sec ""
    set d [dict create head "" conditions {} figures {} ratios {} order {} lfigures {} lratios {} targets {} missed {} seen {}]
    set seen [dict create]
    foreach l [split $text "\n"] {
        if {[regexp {^## (.*)$} $l -> h]} { set sec [string trim $h]; dict set seen $sec 1; continue }
        if {$sec eq ""} { dict append d head "$l "; continue }
        if {$sec eq "Conditions"} { if {[string match "- *" $l]} { dict lappend d conditions $l }; continue }
        if {$sec eq "Targets" && [string match "- *" $l]} { dict lappend d missed [string range $l 2 end]; continue }
        if {$sec in {"Latch figures" "Latches beside kit" Targets}} {
            if {![string match "|*" $l]} continue
            read_latch_row d $sec $l $path
            continue
        }
        if {$sec ni {Figures "Swelk beside kit"} || ![string match "|*" $l]} continue
        set c [lmap x [split [string trim [string trim $l] |] |] {string trim $x}]
        if {[lindex $c 0] in {cell} || [string match ---* [lindex $c 0]]} continue
        if {$sec eq "Figures"} {
            if {[llength $c] != 4} { error "$path: Figures row with [llength $c] columns, 4 expected: $l" }
            lassign $c cell edge pk q
            set kids {}
        } else {
            if {[llength $c] != 5} { error "$path: ratio row with [llength $c] columns, 5 expected: $l" }
            lassign $c cell kit edge pk q
        }
        if {$edge ni {rising falling}} { error "$path: input edge '$edge' is neither rising nor falling: $l" }
        foreach x [list $pk $q] { if {![string is double -strict $x]} { error "$path: '$x' is not a number: $l" } }
        set e [expr {$edge eq "rising" ? "rise" : "fall"}]
        if {$sec eq "Figures"} {
            if {[dict exists $d figures $cell $e]} { error "$path: $cell input $edge appears twice in Figures" }
            dict set d figures $cell $e [list $pk $q]
        } else {
            if {[dict exists $d ratios [list $cell $kit] $e]} { error "$path: the ratio of $cell to $kit, input $edge, appears twice" }
            dict set d ratios [list $cell $kit] $e [list $pk $q]
        }
    }
    if {![dict exists $seen Conditions]} { error "$path: no section '## Conditions'" }
    dict set d seen [dict keys $seen]
    return $d
}

# One table row of a latch section into the report dict (in DVAR). Any row that does not read is an
# error.
proc nc::read_latch_row {dvar sec l path} {
    variable lcycles
    upvar 1 $dvar d
    set c [lmap x [split [string trim [string trim $l] |] |] {string trim $x}]
    if {[lindex $c 0] in {cell item} || [string match ---* [lindex $c 0]]} return
    set labels [lmap {lab din qb} $lcycles {set lab}]
    switch -- $sec {
        "Latch figures" {
            if {[llength $c] != 5} { error "$path: Latch figures row with [llength $c] columns, 5 expected: $l" }
            lassign $c cell edge q pk ch
            set key [list $cell]
        }
        "Latches beside kit" {
            if {[llength $c] != 6} { error "$path: latch ratio row with [llength $c] columns, 6 expected: $l" }
            lassign $c cell kit edge q pk ch
            set key [list [list $cell $kit]]
        }
        Targets {
            if {[llength $c] != 7} { error "$path: Targets row with [llength $c] columns, 7 expected: $l" }
            lassign $c item cell kit x at lim verdict
            if {![regexp {^noise\.([A-Za-z0-9_]+)\.(peak|charge)$} $item -> icell kind] || $icell ne $cell} {
                error "$path: Targets row of item '$item' for cell $cell: not noise.$cell.peak or .charge"
            }
            foreach v [list $x $lim] { if {![string is double -strict $v]} { error "$path: '$v' is not a number: $l" } }
            if {$verdict ni {met missed}} { error "$path: verdict '$verdict' is neither met nor missed: $l" }
            if {[dict exists $d targets $item]} { error "$path: item $item appears twice in Targets" }
            dict set d targets $item [dict create cell $cell kit $kit kind $kind greatest $x at $at limit $lim verdict $verdict]
            return
        }
    }
    if {$edge ni {rising falling}} { error "$path: clock edge '$edge' is neither rising nor falling: $l" }
    if {$q ni $labels} { error "$path: cycle '$q' is none of [join $labels {, }]: $l" }
    foreach x [list $pk $ch] { if {![string is double -strict $x]} { error "$path: '$x' is not a number: $l" } }
    set which [expr {$sec eq "Latch figures" ? "lfigures" : "lratios"}]
    if {[dict exists $d $which {*}$key "$edge,$q"]} { error "$path: [join $key] clock $edge, $q appears twice in $sec" }
    dict set d $which {*}$key "$edge,$q" [list $pk $ch]
}

# Linear interpolation of the samples' crossing of V in [a, b] on column COL, going UP (1) or down.
proc nc::crossing {samples col v a b up} {
    set prev ""
    foreach s $samples {
        set t [lindex $s 0]; set x [lindex $s $col]
        if {$t < $a} { set prev $s; continue }
        if {$t > $b} break
        if {$prev ne ""} {
            set tp [lindex $prev 0]; set xp [lindex $prev $col]
            if {($up && $xp < $v && $x >= $v) || (!$up && $xp > $v && $x <= $v)} {
                return [expr {$tp + ($t - $tp) * ($v - $xp) / ($x - $xp)}]
            }
        }
        set prev $s
    }
    error "no crossing of $v V in \[$a, $b\] s"
}

# The value of column COL at time T, interpolated between the samples around it.
proc nc::at {samples col t} {
    set prev ""
    foreach s $samples {
        if {[lindex $s 0] >= $t} {
            if {$prev eq "" || [lindex $s 0] == $t} { return [lindex $s $col] }
            set t0 [lindex $prev 0]; set t1 [lindex $s 0]
            return [expr {[lindex $prev $col] + ([lindex $s $col] - [lindex $prev $col]) * ($t - $t0) / ($t1 - $t0)}]
        }
        set prev $s
    }
    error "time $t s lies past the last sample"
}

# Peak and trapezoid integral of column COL over [a, b] (the window's ends interpolated).
proc nc::peak_and_charge {samples col a b} {
    set pts [list [list $a [at $samples $col $a]]]
    foreach s $samples {
        set t [lindex $s 0]
        if {$t > $a && $t < $b} { lappend pts [list $t [lindex $s $col]] }
    }
    lappend pts [list $b [at $samples $col $b]]
    set q 0.0
    set pk [lindex $pts 0 1]
    for {set k 1} {$k < [llength $pts]} {incr k} {
        lassign [lindex $pts [expr {$k - 1}]] ta xa
        lassign [lindex $pts $k] tb xb
        set q [expr {$q + 0.5 * ($xa + $xb) * ($tb - $ta)}]
        if {$xb > $pk} { set pk $xb }
    }
    return [list $pk $q [llength $pts]]
}

# The input's expression: 0, a sin^2 rise of length T from TA, VDD, a cos^2 fall from TB, 0.
proc nc::input_expr {vdd ta tb T} {
    set h [format %.17g [expr {acos(0)}]]
    set f {apply {x {format %.10g $x}}}
    return "time < [{*}$f $ta] ? 0 : time < [{*}$f [expr {$ta + $T}]] ? $vdd * sin($h * (time - [{*}$f $ta]) / [{*}$f $T]) ^ 2 : time < [{*}$f $tb] ? $vdd : time < [{*}$f [expr {$tb + $T}]] ? $vdd * cos($h * (time - [{*}$f $tb]) / [{*}$f $T]) ^ 2 : 0"
}

# Simulates NAME (netlist NETLIST, input IN, output OUT) and returns {rise {peak_uA q_fC} fall {...}}.
proc nc::measure {dir name netlist in out} {
    variable corner; variable edge; variable load; variable t1; variable window; variable step
    file mkdir $dir
    if {![file isfile $netlist]} { error "$name: no netlist $netlist" }
    set vdd [swelk::table::corner $corner vdd]
    set map [dict create $in n_in $out n_out VDD n_vddcell VSS n_vss]
    set conn {}
    foreach p [bench::subckt_pins $netlist $name] {
        if {![dict exists $map $p]} { error "$name: pin $p of $netlist is none of $in, $out, VDD, VSS" }
        lappend conn [dict get $map $p]
    }
    if {[llength $conn] != 4} { error "$name: $netlist has pins [bench::subckt_pins $netlist $name], the check drives $in, $out, VDD and VSS" }
    # The edge: v = VDD sin^2(pi/2 (t - t0) / T) over T, whose 20-80 % time is
    # T (asin(sqrt 0.8) - asin(sqrt 0.2)) / (pi / 2).
    set ramp [expr {$edge * acos(0) / (asin(sqrt(0.8)) - asin(sqrt(0.2)))}]
    set ta $t1
    set tb [expr {$t1 + $window}]
    set tz [expr {$tb + $window}]
    set stop [expr {$tz + 20.5 * $step}]
    set ns {apply {x {format %.10gn $x}}}
    set deck "* Independent supply-noise check (scripts/noise/check.tcl): $name
[bench::corner_lines $corner].include [file normalize $netlist]
Vsupply n_vddsrc 0 $vdd
* The ammeter: its current runs from the supply into the cell's VDD pin.
Vammeter n_vddsrc n_vddcell 0
Vground n_vss 0 0
Binput n_in 0 V = [input_expr $vdd [expr {$ta * 1e-9}] [expr {$tb * 1e-9}] [expr {$ramp * 1e-9}]]
Xcell [join $conn { }] $name
Cload n_out 0 [expr {$load * 1e-12}]
.options method=gear reltol=1e-4 minbreak=1e-16
.control
tran [{*}$ns $step] [{*}$ns $stop] 0 [{*}$ns $step]
wrdata samples.txt i(Vammeter) v(n_in) v(n_out)
.endc
.end
"
    bench::writefile [file join $dir check.sp] $deck
    file delete [file join $dir samples.txt]
    bench::ngspice $dir check
    set samples {}
    set n 0
    foreach l [split [bench::readfile [file join $dir samples.txt]] "\n"] {
        incr n
        if {[string trim $l] eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 6 || [lindex $w 0] != [lindex $w 2] || [lindex $w 0] != [lindex $w 4]} {
            error "$name: samples.txt line $n does not read as three columns of time and value: $l"
        }
        foreach x $w { if {![string is double -strict $x]} { error "$name: samples.txt line $n: '$x' is not a number" } }
        lappend samples [list [lindex $w 0] [lindex $w 1] [lindex $w 3] [lindex $w 5]]
    }
    if {[llength $samples] < 1000} { error "$name: only [llength $samples] samples" }
    set tsec [expr {$tz * 1e-9}]
    if {[lindex $samples end 0] < $tsec} { error "$name: the samples end at [lindex $samples end 0] s, before $tsec s" }
    # The input's own edges.
    foreach {what a b up} [list rising [expr {$ta * 1e-9}] [expr {$tb * 1e-9}] 1 falling [expr {$tb * 1e-9}] $tsec 0] {
        set c20 [crossing $samples 2 [expr {0.2 * $vdd}] $a $b $up]
        set c80 [crossing $samples 2 [expr {0.8 * $vdd}] $a $b $up]
        set e [expr {abs($c80 - $c20) * 1e9}]
        if {abs($e - $edge) > 0.01 * $edge} { error "$name: the input's $what 20-80 % time is $e ns, not $edge ns" }
    }
    # The output at a rail before the first edge and at each window's end, changing with each edge.
    set lv {}
    foreach t [list [expr {$ta * 1e-9}] [expr {$tb * 1e-9}] $tsec] {
        set v [at $samples 3 $t]
        if {abs($v) <= 0.01 * $vdd} { lappend lv 0 } elseif {abs($v - $vdd) <= 0.01 * $vdd} { lappend lv 1 } else {
            error "$name: the output at $v V at $t s is at no rail"
        }
    }
    if {[lindex $lv 0] == [lindex $lv 1] || [lindex $lv 1] == [lindex $lv 2]} { error "$name: the output does not change rail with each edge ([join $lv /])" }
    set r [dict create]
    foreach e {rise fall} a [list [expr {$ta * 1e-9}] [expr {$tb * 1e-9}]] b [list [expr {$tb * 1e-9}] $tsec] {
        lassign [peak_and_charge $samples 1 $a $b] pk q np
        dict set r $e [list [expr {$pk * 1e6}] [expr {$q * 1e15}]]
    }
    return $r
}

proc nc::within {x ref {floor 0}} {
    variable tol
    return [expr {abs($x - $ref) <= max($tol * abs($ref), $floor) * (1 + 1e-9)}]
}

# The expression of a waveform (times in s) that starts at 0 and changes at each time of TIMES, the
# first a rise: sin^2 rises and cos^2 falls of length T.
proc nc::wave_expr {vdd times T} {
    set h [format %.17g [expr {acos(0)}]]
    set f {apply {x {format %.10g $x}}}
    set e ""
    set hi 0
    foreach t $times {
        append e "time < [{*}$f $t] ? [expr {$hi ? $vdd : 0}] : time < [{*}$f [expr {$t + $T}]] ? $vdd * "
        append e "[expr {$hi ? "cos" : "sin"}]($h * (time - [{*}$f $t]) / [{*}$f $T]) ^ 2 : "
        set hi [expr {!$hi}]
    }
    return "$e[expr {$hi ? $vdd : 0}]"
}

# The latch pins of a Liberty cell: {clock {data ...} out}. The clock is the latch group's enable;
# the data pins are the other inputs, each named in the group's data_in; one output.
proc nc::latch_pins {lc name} {
    set g [bench::lib::group $lc latch]
    set clk [string trim [bench::lib::attr $g enable] "\" ()"]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $clk]} { error "$name: the latch's enable '$clk' is not one pin" }
    set din [bench::lib::attr $g data_in]
    set ins {}; set outs {}
    foreach p [bench::lib::groups $lc pin] {
        set n [lindex [bench::lib::args $p] 0]
        switch -- [bench::lib::attr $p direction] { input { lappend ins $n } output { lappend outs $n } }
    }
    if {$clk ni $ins} { error "$name: the latch's enable $clk is no input pin" }
    if {[llength $outs] != 1} { error "$name: [llength $outs] output pins, one expected" }
    set data [lsearch -all -inline -not -exact $ins $clk]
    if {![llength $data]} { error "$name: no data pin" }
    foreach p $data {
        if {$p ni [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $din]} { error "$name: data pin $p is not in the latch's data_in '$din'" }
    }
    return [list $clk $data [lindex $outs 0]]
}

# Simulates the latch NAME (netlist NETLIST; CLOCK, DATA pins, OUT) through its own cycles and
# returns {"<rising|falling>,<cycle label>" {peak_uA q_fC} ...}.
proc nc::measure_latch {dir name netlist clock data out} {
    variable corner; variable edge; variable load; variable step; variable lt1; variable lperiod; variable lhigh
    variable llead; variable lwindow; variable lcycles
    file mkdir $dir
    if {![file isfile $netlist]} { error "$name: no netlist $netlist" }
    set vdd [swelk::table::corner $corner vdd]
    set map [dict create $clock n_clock $out n_out VDD n_vddcell VSS n_vss]
    foreach p $data { dict set map $p n_data }
    set conn {}
    foreach p [bench::subckt_pins $netlist $name] {
        if {![dict exists $map $p]} { error "$name: pin $p of $netlist is none of [join [dict keys $map] {, }]" }
        lappend conn [dict get $map $p]
    }
    if {[llength $conn] != [dict size $map]} { error "$name: $netlist has pins [bench::subckt_pins $netlist $name], the check drives [join [dict keys $map] {, }]" }
    set ramp [expr {$edge * acos(0) / (asin(sqrt(0.8)) - asin(sqrt(0.2)))}]
    # The clock: cycle 0 (sets Q to 0), then one cycle a case; the data edges where it changes.
    set clk {}; set dat {}; set lv 0; set starts {}
    for {set k 0} {$k <= [llength $lcycles] / 3} {incr k} {
        set r [expr {$lt1 + $k * $lperiod}]
        lappend clk $r [expr {$r + $lhigh}]
        if {$k > 0} {
            set din [lindex $lcycles [expr {3 * ($k - 1) + 1}]]
            if {$din != $lv} { lappend dat [expr {$r - $llead}]; set lv $din }
            lappend starts $r
        }
    }
    set tz [expr {[lindex $clk end] + $lwindow}]
    set stop [expr {$tz + 20.5 * $step}]
    set ns {apply {x {format %.10gn $x}}}
    set sec {apply {l {lmap x $l {expr {$x * 1e-9}}}}}
    set deck "* Independent supply-noise check, latch (scripts/noise/check.tcl): $name
[bench::corner_lines $corner].include [file normalize $netlist]
Vsupply n_vddsrc 0 $vdd
* The ammeter: its current runs from the supply into the cell's VDD pin.
Vammeter n_vddsrc n_vddcell 0
Vground n_vss 0 0
Bclock n_clock 0 V = [wave_expr $vdd [{*}$sec $clk] [expr {$ramp * 1e-9}]]
Bdata n_data 0 V = [wave_expr $vdd [{*}$sec $dat] [expr {$ramp * 1e-9}]]
Xcell [join $conn { }] $name
Cload n_out 0 [expr {$load * 1e-12}]
.options method=gear reltol=1e-4 minbreak=1e-16
.control
tran [{*}$ns $step] [{*}$ns $stop] 0 [{*}$ns $step]
wrdata samples.txt i(Vammeter) v(n_clock) v(n_data) v(n_out)
.endc
.end
"
    bench::writefile [file join $dir check.sp] $deck
    file delete [file join $dir samples.txt]
    bench::ngspice $dir check
    set samples {}
    set n 0
    foreach l [split [bench::readfile [file join $dir samples.txt]] "\n"] {
        incr n
        if {[string trim $l] eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 8 || [lindex $w 0] != [lindex $w 2] || [lindex $w 0] != [lindex $w 4] || [lindex $w 0] != [lindex $w 6]} {
            error "$name: samples.txt line $n does not read as four columns of time and value: $l"
        }
        foreach x $w { if {![string is double -strict $x]} { error "$name: samples.txt line $n: '$x' is not a number" } }
        lappend samples [list [lindex $w 0] [lindex $w 1] [lindex $w 3] [lindex $w 5] [lindex $w 7]]
    }
    if {[llength $samples] < 1000} { error "$name: only [llength $samples] samples" }
    if {[lindex $samples end 0] < $tz * 1e-9} { error "$name: the samples end at [lindex $samples end 0] s, before [expr {$tz * 1e-9}] s" }
    # The clock's and the data's own edges (cycle 1's rising and falling clock edge; both data edges).
    set r1 [expr {[lindex $starts 0] * 1e-9}]
    set w [expr {$lwindow * 1e-9}]
    foreach {what col a up} [list "clock rising" 2 $r1 1 "clock falling" 2 [expr {$r1 + $lhigh * 1e-9}] 0 \
                                 "data rising" 3 [expr {[lindex $dat 0] * 1e-9}] 1 "data falling" 3 [expr {[lindex $dat 1] * 1e-9}] 0] {
        set c20 [crossing $samples $col [expr {0.2 * $vdd}] $a [expr {$a + $w}] $up]
        set c80 [crossing $samples $col [expr {0.8 * $vdd}] $a [expr {$a + $w}] $up]
        set e [expr {abs($c80 - $c20) * 1e9}]
        if {abs($e - $edge) > 0.01 * $edge} { error "$name: the $what edge's 20-80 % time is $e ns, not $edge ns" }
    }
    set rail {apply {{v vdd} {expr {abs($v) <= 0.01 * $vdd ? 0 : abs($v - $vdd) <= 0.01 * $vdd ? 1 : "none"}}}}
    set v [at $samples 4 $r1]
    if {[{*}$rail $v $vdd] ne "0"} { error "$name: Q is at $v V before the first measured cycle, not 0" }
    set res [dict create]
    foreach {label din qb} $lcycles r $starts {
        foreach e {rising falling} a [list [expr {$r * 1e-9}] [expr {($r + $lhigh) * 1e-9}]] {
            set b [expr {$a + $w}]
            set v [at $samples 4 $b]
            if {[{*}$rail $v $vdd] ne $din} { error "$name: Q is at $v V at the end of the clock-$e window of '$label', not at the data's $din" }
            lassign [peak_and_charge $samples 1 $a $b] pk q np
            dict set res "$e,$label" [list [expr {$pk * 1e6}] [expr {$q * 1e15}]]
        }
    }
    return $res
}

# The greatest of a list of {key value}: {key value}, the first of equal ones.
proc nc::greatest {pairs} {
    set best ""
    foreach p $pairs {
        if {$best eq "" || [lindex $p 1] > [lindex $best 1]} { set best $p }
    }
    if {$best eq ""} { error "no values" }
    return $best
}

# This check's verdict on a target: {key ratio met|missed} of the greatest ratio of PAIRS against
# LIMIT (met when at most LIMIT).
proc nc::judge {pairs limit} {
    lassign [greatest $pairs] at x
    return [list $at $x [expr {$x > $limit ? "missed" : "met"}]]
}

proc nc::main {argv} {
    variable corner; variable edge; variable load; variable tol; variable fails; variable floor; variable limits
    variable lcycles
    set o [bench::opts $argv [dict create report [file join [bench::root] reports noise.md] \
                                  run [file join [bench::build] noise check] pexdir [file join [bench::build] pex] \
                                  kitdir [file join [bench::build] pex_kit] libdir [file join [bench::root] liberty] netlist "" \
                                  cells ""]]
    set path [dict get $o report]
    set rep [read_report $path]
    puts "noise_check: $path"
    # The cells the report must hold, by kind (cells/cells.tsv).
    set rows [swelk::table::records [file join [bench::root] cells noise.tsv]]
    if {![llength $rows]} { error "cells/noise.tsv holds no cell" }
    set kinds [lsort -unique [lmap r $rows {swelk::table::cell [dict get $r cell] kind}]]
    foreach k $kinds {
        if {$k ni {logic latch}} { error "cells/noise.tsv names a cell of kind $k: this check measures logic cells and latches" }
    }
    set need [expr {"logic" in $kinds ? {Figures "Swelk beside kit"} : {}}]
    if {"latch" in $kinds} { lappend need "Latch figures" "Latches beside kit" Targets }
    foreach sct $need {
        if {$sct ni [dict get $rep seen]} { error "$path: no section '## $sct'" }
    }
    # A stand-in netlist: given here, and stated by the report, for the same cell and file.
    set standin ""
    if {[dict get $o netlist] ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} [dict get $o netlist] -> scell sfile]} { error "-netlist wants CELL=FILE, not '[dict get $o netlist]'" }
        set standin [list $scell $sfile]
    }
    set stated [lsearch -all -inline -glob [dict get $rep conditions] "- stand-in: *"]
    # With -cells, the stand-in lines of those cells only.
    if {[llength [dict get $o cells]]} {
        set stated [lmap l $stated {expr {[lindex [split [string range $l 12 end] " "] 0] in [dict get $o cells] ? $l : [continue]}}]
    }
    if {$standin eq ""} {
        report [expr {![llength $stated]}] "report: netlists" [expr {[llength $stated] ? "measured on a stand-in, not on the extracted netlist: [string range [lindex $stated 0] 2 end] (make noise-update)" : "every cell measured on its extracted netlist"}]
    } else {
        lassign $standin scell sfile
        set ok [expr {[llength $stated] == 1 && [string match "- stand-in: $scell measured on [file tail $sfile], *" [lindex $stated 0]]}]
        report $ok "report: stand-in" "states that $scell was measured on [file tail $sfile] (this check's -netlist)"
    }
    # What the report states.
    report [regexp {Made by make noise \(tclsh scripts/noise/noise\.tcl\) at commit [0-9a-f]{7,40}\M} [dict get $rep head]] \
        "report: run" "names its command and commit"
    set conds [dict get $rep conditions]
    set vdd [swelk::table::corner $corner vdd]
    set want_conds [list corner "- corner: $corner ([swelk::table::corner $corner mos], $vdd V, [swelk::table::corner $corner temp] C)" \
                        "input edge" "- input edge: $edge ns (20-80 %)" load "- load: $load pF"]
    if {"latch" in $kinds} { lappend want_conds "clock edge" "- clock edge: $edge ns (20-80 %)" }
    foreach {what want} $want_conds {
        set ok 0
        foreach c $conds { if {[string first $want $c] == 0} { set ok 1 } }
        report $ok "report: $what" "states '$want'"
    }
    set only [dict get $o cells]
    foreach c $only {
        if {$c ni [lmap r $rows {dict get $r cell}]} { error "-cells: $c is no cell of cells/noise.tsv" }
    }
    set all [dict create]
    set want [dict create]
    set pairs {}
    set lpairs {}
    set allpairs {}
    foreach r $rows {
        set cell [dict get $r cell]; set kit [dict get $r kit]
        set kind [swelk::table::cell $cell kind]
        report [expr {$kit in [swelk::table::cell $cell kit]}] "table: $cell beside $kit" "cells/cells.tsv sizes $cell beside [swelk::table::cell $cell kit]"
        dict set all $cell [list swelk $kind]
        dict set all $kit [list kit $kind]
        dict lappend allpairs $kind [list $cell $kit]
        if {[llength $only] && $cell ni $only} continue
        dict set want $cell [list swelk $kind]
        dict set want $kit [list kit $kind]
        if {$kind eq "logic"} { lappend pairs [list $cell $kit] } else { lappend lpairs [list $cell $kit] }
    }
    foreach {sec key} {Figures figures "Latch figures" lfigures} {
        foreach c [dict keys [dict get $rep $key]] {
            if {![dict exists $all $c] || [lindex [dict get $all $c] 1] ne [expr {$key eq "figures" ? "logic" : "latch"}]} {
                report 0 "report: $c" "the $sec table holds a cell that cells/noise.tsv does not name as a [expr {$key eq "figures" ? "logic cell" : "latch"}] or its kit cell"
            }
        }
    }
    foreach {key kind} {ratios logic lratios latch} {
        set ps [expr {[dict exists $allpairs $kind] ? [dict get $allpairs $kind] : {}}]
        foreach p [dict keys [dict get $rep $key]] {
            if {$p ni $ps} { report 0 "report: $p" "a ratio row of a pair that cells/noise.tsv does not name" }
        }
    }
    # Measure and compare.
    set typlib [file join [dict get $o libdir] [swelk::table::corner $corner liberty]]
    set mine [dict create]
    dict for {name rk} $want {
        lassign $rk role kind
        if {$role eq "swelk"} {
            set lc [bench::lib::cell [bench::lib::read $typlib] $name]
            set net [file join [dict get $o pexdir] $name ${name}_pex.spice]
            if {$standin ne "" && [lindex $standin 0] eq $name} { set net [lindex $standin 1] }
        } else {
            set lc [bench::lib::read_cell [bench::kit_liberty_path $corner] $name]
            set net [file join [dict get $o kitdir] $name ${name}_pex.spice]
        }
        if {$kind eq "logic"} {
            lassign [bench::lib::io_pins $lc "" ""] in out
            set m [measure [file join [dict get $o run] $name] $name $net $in $out]
            dict set mine $name $m
            foreach e {rise fall} w {rising falling} {
                lassign [dict get $m $e] bpk bq
                if {![dict exists $rep figures $name $e]} {
                    report 0 "$name input $w" "no figures in the report (bench: peak [bench::g $bpk] uA, charge [bench::g $bq] fC)"
                    continue
                }
                lassign [dict get $rep figures $name $e] rpk rq
                foreach {what r b unit} [list peak $rpk $bpk uA charge $rq $bq fC] {
                    set dev [expr {$b != 0 ? [format "%+.3f %%" [expr {100.0 * ($r - $b) / abs($b)}]] : "bench 0"}]
                    report [within $r $b] "$name input $w $what" \
                        "report [bench::g $r] $unit, bench [bench::g $b] $unit ($dev; limit [expr {100 * $tol}] %)"
                }
            }
        } else {
            lassign [latch_pins $lc $name] clk data out
            puts "noise_check: $name: clock $clk, data [join $data { and }], output $out (Liberty)"
            set m [measure_latch [file join [dict get $o run] $name] $name $net $clk $data $out]
            dict set mine $name $m
            foreach e {rising falling} {
                foreach {label din qb} $lcycles {
                    lassign [dict get $m "$e,$label"] bpk bq
                    set what "$name clock $e, $label,"
                    if {![dict exists $rep lfigures $name "$e,$label"]} {
                        report 0 "$what figures" "none in the report (bench: peak [bench::g $bpk] uA, charge [bench::g $bq] fC)"
                        continue
                    }
                    lassign [dict get $rep lfigures $name "$e,$label"] rpk rq
                    foreach {k r b unit} [list peak $rpk $bpk uA charge $rq $bq fC] {
                        set dev [expr {$b != 0 ? [format "%+.3f %%" [expr {100.0 * ($r - $b) / abs($b)}]] : "bench 0"}]
                        report [within $r $b [dict get $floor $k]] "$what $k" \
                            "report [bench::g $r] $unit, bench [bench::g $b] $unit ($dev; limit [expr {100 * $tol}] % or [dict get $floor $k] $unit)"
                    }
                }
            }
        }
    }
    foreach p $pairs {
        lassign $p cell kit
        foreach e {rise fall} w {rising falling} {
            if {![dict exists $rep ratios $p $e]} { report 0 "$cell/$kit input $w ratios" "no ratio row in the report"; continue }
            lassign [dict get $rep ratios $p $e] rpk rq
            foreach k {0 1} what {peak charge} r [list $rpk $rq] {
                set mb [expr {[lindex [dict get $mine $cell $e] $k] / [lindex [dict get $mine $kit $e] $k]}]
                if {[dict exists $rep figures $cell $e] && [dict exists $rep figures $kit $e]} {
                    set own [expr {[lindex [dict get $rep figures $cell $e] $k] / [lindex [dict get $rep figures $kit $e] $k]}]
                    set cons [same_ratio $r $own]
                } else {
                    set own "none"; set cons 0
                }
                report $cons "$cell/$kit input $w $what ratio" \
                    "report [bench::g $r], the quotient of the report's figures [expr {$own eq "none" ? "none" : [format %.4g $own]}] (limit: equal to its 4 printed digits); not judged: bench [format %.4g $mb]"
            }
        }
    }
    # Latches: ratios, then the targets on the report's own ratios (judged here on their own).
    set missed {}
    foreach p $lpairs {
        lassign $p cell kit
        set rs [dict create peak {} charge {}]
        set bs [dict create peak {} charge {}]
        foreach e {rising falling} {
            foreach {label din qb} $lcycles {
                set c "$e,$label"
                if {![dict exists $rep lratios $p $c]} { report 0 "$cell/$kit clock $e, $label, ratios" "no ratio row in the report"; continue }
                foreach k {0 1} what {peak charge} r [dict get $rep lratios $p $c] {
                    set mb [expr {[lindex [dict get $mine $cell $c] $k] / [lindex [dict get $mine $kit $c] $k]}]
                    dict lappend bs $what [list "$e, $label" $mb]
                    if {[dict exists $rep lfigures $cell $c] && [dict exists $rep lfigures $kit $c]} {
                        set own [expr {[lindex [dict get $rep lfigures $cell $c] $k] / [lindex [dict get $rep lfigures $kit $c] $k]}]
                        set cons [same_ratio $r $own]
                    } else {
                        set own "none"; set cons 0
                    }
                    dict lappend rs $what [list "$e, $label" $r]
                    report $cons "$cell/$kit clock $e, $label, $what ratio" \
                        "report [bench::g $r], the quotient of the report's figures [expr {$own eq "none" ? "none" : [format %.4g $own]}] (limit: equal to its 4 printed digits); bench [format %.4g $mb]"
                }
            }
        }
        foreach what {peak charge} {
            set item noise.$cell.$what
            set lim [dict get $limits $what]
            if {[llength [dict get $rs $what]] != 2 * [llength $lcycles] / 3} {
                report 0 "target $item" "the report has [llength [dict get $rs $what]] of the [expr {2 * [llength $lcycles] / 3}] ratios"
                continue
            }
            lassign [judge [dict get $rs $what] $lim] at x verdict
            lassign [greatest [dict get $bs $what]] bat bx
            if {$verdict eq "missed"} { lappend missed $item }
            set note "greatest ratio $x at $at, limit $lim (§10): $verdict; bench: [format %.4g $bx] at $bat"
            if {![dict exists $rep targets $item]} { report 0 "target $item" "no Targets row in the report ($note)"; continue }
            set t [dict get $rep targets $item]
            set ok [expr {[dict get $t kit] eq $kit && [dict get $t greatest] == $x && [dict get $t at] eq $at
                          && [dict get $t limit] == $lim && [dict get $t verdict] eq $verdict}]
            report $ok "target $item" "report: [dict get $t greatest] at [dict get $t at], limit [dict get $t limit]: [dict get $t verdict]; this check: $note"
        }
    }
    set latches [expr {[dict exists $allpairs latch] ? [dict get $allpairs latch] : {}}]
    foreach item [dict keys [dict get $rep targets]] {
        if {$item ni [concat {*}[lmap p $latches {list noise.[lindex $p 0].peak noise.[lindex $p 0].charge}]]} {
            report 0 "target $item" "a Targets row of no latch of cells/noise.tsv"
        }
    }
    if {[llength $lpairs]} {
        # The Missed list names each missed item of the rows checked here, and no met one.
        set listed {}
        foreach m [dict get $rep missed] {
            if {![regexp {\((noise\.([A-Za-z0-9_]+)\.(peak|charge))\)$} $m -> it c]} {
                if {$m ne "none."} { lappend listed $m }
                continue
            }
            if {$c in [lmap p $lpairs {lindex $p 0}]} { lappend listed $it }
        }
        report [expr {[lsort $listed] eq [lsort $missed]}] "targets: the Missed list" \
            "report lists {[join $listed {, }]}, missed here {[join $missed {, }]}"
    }
    if {$fails} { puts "noise_check: $fails check(s) failed"; exit 1 }
    puts "noise_check: every figure of $path within the limits of this bench[expr {[llength $only] ? " (the rows of [join $only {, }] only)" : ""}]"
}

# A printed ratio R equals the quotient OWN to its 4 printed digits (within half a unit of the fourth).
proc nc::same_ratio {r own} {
    set half [expr {$own == 0 ? 0 : 0.5 * pow(10, floor(log10(abs($own))) - 3)}]
    return [expr {abs($r - $own) <= $half * (1 + 1e-9)}]
}

# Run as a script (a test may source this file for its procedures).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {nc::main $argv} err]} {
        puts "noise_check: ERROR: $err"
        exit 1
    }
}
