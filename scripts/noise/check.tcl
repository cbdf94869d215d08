# The independent check of the supply-noise report (Swelk specification, §8.4; DEVELOPERS.md, Gates:
# each reported figure compared with an independent simulation tightly enough to catch a factor of
# 2, a swapped edge and a mean or minimum written for a peak).
#
#   tclsh scripts/noise/check.tcl ?-report FILE? ?-run DIR? ?-pexdir DIR? ?-kitdir DIR? ?-libdir DIR?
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
    set d [dict create head "" conditions {} figures {} ratios {} order {}]
    set seen [dict create]
    foreach l [split $text "\n"] {
        if {[regexp {^## (.*)$} $l -> h]} { set sec [string trim $h]; dict set seen $sec 1; continue }
        if {$sec eq ""} { dict append d head "$l "; continue }
        if {$sec eq "Conditions"} { if {[string match "- *" $l]} { dict lappend d conditions $l }; continue }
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
    foreach s {Conditions Figures "Swelk beside kit"} {
        if {![dict exists $seen $s]} { error "$path: no section '## $s'" }
    }
    return $d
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

proc nc::within {x ref} {
    variable tol
    return [expr {abs($x - $ref) <= $tol * abs($ref) * (1 + 1e-9)}]
}

proc nc::main {argv} {
    variable corner; variable edge; variable load; variable tol; variable fails
    set o [bench::opts $argv [dict create report [file join [bench::root] reports noise.md] \
                                  run [file join [bench::build] noise check] pexdir [file join [bench::build] pex] \
                                  kitdir [file join [bench::build] pex_kit] libdir [file join [bench::root] liberty]]]
    set path [dict get $o report]
    set rep [read_report $path]
    puts "noise_check: $path"
    # What the report states.
    report [regexp {Made by make noise \(tclsh scripts/noise/noise\.tcl\) at commit [0-9a-f]{7,40}\M} [dict get $rep head]] \
        "report: run" "names its command and commit"
    set conds [dict get $rep conditions]
    set vdd [swelk::table::corner $corner vdd]
    foreach {what want} [list corner "- corner: $corner ([swelk::table::corner $corner mos], $vdd V, [swelk::table::corner $corner temp] C)" \
                             "input edge" "- input edge: $edge ns (20-80 %)" load "- load: $load pF"] {
        set ok 0
        foreach c $conds { if {[string first $want $c] == 0} { set ok 1 } }
        report $ok "report: $what" "states '$want'"
    }
    # The cells the report must hold.
    set rows [swelk::table::records [file join [bench::root] cells noise.tsv]]
    if {![llength $rows]} { error "cells/noise.tsv holds no cell" }
    set want [dict create]
    set pairs {}
    foreach r $rows {
        set cell [dict get $r cell]; set kit [dict get $r kit]
        report [expr {$kit in [swelk::table::cell $cell kit]}] "table: $cell beside $kit" "cells/cells.tsv sizes $cell beside [swelk::table::cell $cell kit]"
        dict set want $cell swelk
        dict set want $kit kit
        lappend pairs [list $cell $kit]
    }
    foreach c [dict keys [dict get $rep figures]] {
        if {![dict exists $want $c]} { report 0 "report: $c" "the Figures table holds a cell that cells/noise.tsv does not name" }
    }
    foreach p [dict keys [dict get $rep ratios]] {
        if {$p ni $pairs} { report 0 "report: $p" "a ratio row of a pair that cells/noise.tsv does not name" }
    }
    # Measure and compare.
    set typlib [file join [dict get $o libdir] [swelk::table::corner $corner liberty]]
    set mine [dict create]
    dict for {name role} $want {
        if {$role eq "swelk"} {
            set lc [bench::lib::cell [bench::lib::read $typlib] $name]
            set net [file join [dict get $o pexdir] $name ${name}_pex.spice]
        } else {
            set lc [bench::lib::read_cell [bench::kit_liberty_path $corner] $name]
            set net [file join [dict get $o kitdir] $name ${name}_pex.spice]
        }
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
                    set half [expr {$own == 0 ? 0 : 0.5 * pow(10, floor(log10(abs($own))) - 3)}]
                    set cons [expr {abs($r - $own) <= $half * (1 + 1e-9)}]
                } else {
                    set own "none"; set cons 0
                }
                report $cons "$cell/$kit input $w $what ratio" \
                    "report [bench::g $r], the quotient of the report's figures [expr {$own eq "none" ? "none" : [format %.4g $own]}] (limit: equal to its 4 printed digits); not judged: bench [format %.4g $mb]"
            }
        }
    }
    if {$fails} { puts "noise_check: $fails check(s) failed"; exit 1 }
    puts "noise_check: every figure of $path within the limits of this bench"
}

if {[catch {nc::main $argv} err]} {
    puts "noise_check: ERROR: $err"
    exit 1
}
