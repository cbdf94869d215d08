# The dynamic hold of swtspcn_1 (Swelk specification, §5: a dynamic latch states the longest hold
# time of its dynamic nodes at the slow corner). Gate: scripts/bench/dynamic_hold_check.tcl, the
# independent bench (leakage current against capacitance, from DC sweeps), on the committed report
# reports/dynamic_hold.md and the netlist it names; planted faults in copies of the report: the
# binding time doubled and halved (row, figures and rate together), the figure or the rate alone
# doubled, a time just past the 10 % tolerance on each side and just inside it, a held case given a
# time with the least and with the greatest written as the figure (rows in both orders), a case
# given as held that is not, a missing case, no commit, a cut or missing report, a missing netlist
# or one without the node the bench holds. The first bench's own gates (scripts/bench/dynamic_hold.tcl):
# a missing netlist, one with other pins. Copies go to each case's run folder.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval dhtest {
    variable report [file join [swelk::test::root] reports dynamic_hold.md]
    variable work [benchtest::dir dynamic_hold]
    variable nominal_case "dynamic hold: the committed report, every case and figure, against the independent bench"
    variable bench {}
}

proc dhtest::committed {} { variable report; return [benchtest::readfile $report] }
proc dhtest::copy {name text} { variable work; return [benchtest::writefile [file join $work $name.md] $text] }
proc dhtest::gate {name file} { variable work; return [list bench/dynamic_hold_check.tcl -report $file -run [file join $work check_$name]] }

# The time column of case CASE (ns or held).
proc dhtest::time_of {text case} {
    if {![regexp -line "^\\| $case \\| \[^|\]+ \\| \\w+ \\| \[01\] \\| (\\S+) \\|" $text -> t]} { error "no row $case" }
    return $t
}
proc dhtest::set_time {text case value} {
    set re "(?n)^(\\| $case \\| \[^|\]+ \\| \\w+ \\| \[01\] \\| )(\\S+)( \\|.*)\$"
    if {[regexp -all $re $text] != 1} { error "not one row $case" }
    return [regsub $re $text "\\1$value\\3"]
}
# The figures: hold time T (ns) and case C, rate R (Hz) and its case.
proc dhtest::set_figures {text t c r} {
    set text [regsub -line {^(\| dynamic hold time \(ns\), the least of the cases \| ).*$} $text "\\1$t | $c |"]
    return [regsub -line {^(\| lowest clock rate that follows, 50 % duty \(Hz\) \| ).*$} $text "\\1$r | $c |"]
}
proc dhtest::figure {text} {
    if {![regexp -line {^\| dynamic hold time \(ns\), the least of the cases \| (\S+) \| (\S+) \|$} $text -> t c]} { error "no hold figure" }
    return [list $t $c]
}
# A consistent copy: case C's time, the figure and the rate all for time T.
proc dhtest::consistent {text c t} {
    set text [set_time $text $c [format %.6g $t]]
    return [set_figures $text [format %.6g $t] $c [format %.6g [expr {1e9 / (2.0 * $t)}]]]
}

case $dhtest::nominal_case -items {cell.swtspcn_1.dynamic_hold} {
    set out [benchtest::passes {*}[dhtest::gate nominal $dhtest::report]]
    puts [string trim $out]
    lassign [dhtest::figure [dhtest::committed]] t c
    if {![regexp -line "^PASS case $c: report \\S+ ns, bench (\\S+) ns" $out -> b]} { error "no bench time of the binding case $c" }
    set dhtest::bench [list $c $b]
    keep dhtest::bench
}

foreach {f what} {2.0 doubled 0.5 halved} {
    case "dynamic hold: the binding time $what (its row, the figure and the rate together) fails" [string map [list @F@ $f] {
        set text [dhtest::committed]
        lassign [dhtest::figure $text] t c
        set file [dhtest::copy times_@F@ [dhtest::consistent $text $c [expr {$t * @F@}]]]
        # Doubled, the binding time may pass another case's: the figure is then not the least of
        # the report's own cases either (an optional line).
        benchtest::fails [list "FAIL case $c:*" "FAIL dynamic hold time, bench:*" "FAIL lowest clock rate, bench:*" "?FAIL dynamic hold time:*" "?FAIL lowest clock rate:*"] {*}[dhtest::gate times_@F@ $file]
    }]
}

case "dynamic hold: the hold time figure alone doubled fails (it is not the least of the cases)" {
    set text [dhtest::committed]
    lassign [dhtest::figure $text] t c
    set text [regsub -line {^(\| dynamic hold time \(ns\), the least of the cases \| )\S+( \|.*)$} $text "\\1[format %.6g [expr {2 * $t}]]\\2"]
    benchtest::fails {"FAIL dynamic hold time:*"} {*}[dhtest::gate fig2 [dhtest::copy fig2 $text]]
}
case "dynamic hold: the lowest clock rate alone doubled fails" {
    set text [dhtest::committed]
    if {![regexp -line {^\| lowest clock rate that follows, 50 % duty \(Hz\) \| (\S+) \|} $text -> r]} { error "no rate" }
    set text [regsub -line {^(\| lowest clock rate that follows, 50 % duty \(Hz\) \| )\S+( \|.*)$} $text "\\1[format %.6g [expr {2 * $r}]]\\2"]
    benchtest::fails {"FAIL lowest clock rate:*" "FAIL lowest clock rate, bench:*"} {*}[dhtest::gate rate2 [dhtest::copy rate2 $text]]
}

# The 10 % tolerance on the binding case's time, just past it (10 % and 0.01 % more) and just inside
# it (9 %), on each side of the bench's time.
foreach {side f fails} {above 1.1001 1 below 0.8999 1 above 1.09 0 below 0.91 0} {
    set name [expr {$fails ? "just past the 10 % tolerance $side the bench fails" : "9 % $side the bench (inside the tolerance) passes"}]
    case "dynamic hold: the binding time $name" -needs [list $dhtest::nominal_case] [string map [list @F@ $f @X@ $fails] {
        lassign $dhtest::bench c b
        set file [dhtest::copy tol_@F@ [dhtest::consistent [dhtest::committed] $c [expr {$b * @F@}]]]
        if {@X@} {
            benchtest::fails [list "FAIL case $c:*" "FAIL dynamic hold time, bench:*" "FAIL lowest clock rate, bench:*"] {*}[dhtest::gate tol_@F@ $file]
        } else {
            benchtest::passes {*}[dhtest::gate tol_@F@ $file]
        }
    }]
}

# The least of the cases: a held case given a time longer than the binding one (so that the least
# and the greatest differ), its row before and after the binding one's; with the least as the figure
# only that case fails, with the greatest the figures fail too.
foreach {pick} {least greatest} {
    case "dynamic hold: a held case given a longer time, the $pick as the figure, rows in both orders" [string map [list @P@ $pick] {
        set text [dhtest::committed]
        lassign [dhtest::figure $text] t c
        set other ""
        foreach r [regexp -all -inline -line {^\| \w+ \| [^|]+ \| \w+ \| [01] \| held \|.*$} $text] {
            if {[string match "| x_*" $r]} { set other [lindex [regexp -inline {^\| (\w+)} $r] 1]; break }
        }
        if {$other eq ""} { error "no held case of x to give a time" }
        set t2 [expr {1.5 * $t}]
        set text [dhtest::set_time $text $other [format %.6g $t2]]
        if {"@P@" eq "least"} {
            set want [list "FAIL case $other:*"]
        } else {
            set text [dhtest::set_figures $text [format %.6g $t2] $other [format %.6g [expr {1e9 / (2.0 * $t2)}]]]
            set want [list "FAIL case $other:*" "FAIL dynamic hold time:*" "FAIL lowest clock rate:*" "?FAIL lowest clock rate, bench:*"]
        }
        # The rows as written, then the two rows swapped.
        set lines [split $text "\n"]
        set i [lsearch -glob $lines "| $c |*"]; set j [lsearch -glob $lines "| $other |*"]
        set a [lindex $lines $i]; lset lines $i [lindex $lines $j]; lset lines $j $a
        foreach {tag tx} [list first $text swapped [join $lines "\n"]] {
            benchtest::fails $want {*}[dhtest::gate @P@_$tag [dhtest::copy @P@_$tag $tx]]
        }
    }]
}

case "dynamic hold: the binding case written as held fails (and the figures with no time)" {
    set text [dhtest::committed]
    lassign [dhtest::figure $text] t c
    set text [dhtest::set_time $text $c held]
    # With it held, another case is the least: the figure is then not the least of the report's own
    # cases (an optional line), or no case has a time at all (the figures line).
    benchtest::fails [list "FAIL case $c:*" "?FAIL figures:*" "?FAIL dynamic hold time*" "?FAIL lowest clock rate*"] {*}[dhtest::gate held [dhtest::copy held $text]]
}
case "dynamic hold: a case missing from the report fails" {
    set lines [split [dhtest::committed] "\n"]
    set k [lsearch -glob $lines "| x_high_01 |*"]
    if {$k < 0} { error "no row x_high_01" }
    benchtest::fails {"FAIL case x_high_01: missing from the report"} {*}[dhtest::gate missing [dhtest::copy missing [join [lreplace $lines $k $k] "\n"]]]
}
case "dynamic hold: a report that names no commit fails" {
    set text [regsub {at\s+commit [0-9a-f]+} [dhtest::committed] "at some time"]
    benchtest::fails {"FAIL report:*"} {*}[dhtest::gate nocommit [dhtest::copy nocommit $text]]
}
case "dynamic hold: a cut or missing report, a missing netlist, a netlist without the node qi fail" {
    set text [dhtest::committed]
    benchtest::fails ERROR {*}[dhtest::gate cut [dhtest::copy cut [string range $text 0 [expr {[string length $text] / 2}]]]]
    benchtest::fails ERROR {*}[dhtest::gate none [file join $dhtest::work none.md]]
    if {![regexp -line {^- netlist: (\S+)} $text -> n]} { error "the report names no netlist" }
    set t2 [string map [list "- netlist: $n " "- netlist: tests/cases/swtspcn_1/none.spice "] $text]
    benchtest::fails ERROR {*}[dhtest::gate nonet [dhtest::copy nonet $t2]]
    set src [expr {[string match {$BUILD/*} $n] ? [file join [swelk::test::build] [string range $n 7 end]] : [file join [swelk::test::root] $n]}]
    set net [benchtest::writefile [file join $dhtest::work noqi.spice] [regsub -all {\mqi\M} [benchtest::readfile $src] qj]]
    lassign [benchtest::run bench/dynamic_hold_check.tcl -report $dhtest::report -netlist $net -run [file join $dhtest::work check_noqi]] rc out
    if {!$rc || ![string match "*has no node qi*" $out]} { error "a netlist without qi did not stop the check: $out" }
}
case "dynamic hold bench: a missing netlist, or one whose cell has other pins, stops it" {
    benchtest::fails ERROR bench/dynamic_hold.tcl -netlist [file join $dhtest::work none.spice] -out [file join $dhtest::work none.md] -run [file join $dhtest::work run_none]
    set src [file join [swelk::test::root] tests cases swtspcn_1 stand_in.spice]
    set net [benchtest::writefile [file join $dhtest::work pins.spice] [string map {".SUBCKT swtspcn_1 CLK A B Q VDD VSS" ".SUBCKT swtspcn_1 CK A B Q VDD VSS"} [benchtest::readfile $src]]]
    lassign [benchtest::run bench/dynamic_hold.tcl -netlist $net -out [file join $dhtest::work pins.md] -run [file join $dhtest::work run_pins]] rc out
    if {!$rc || ![string match "*the bench drives CLK A B Q VDD VSS*" $out]} { error "other pins did not stop the bench: $out" }
}

# The check's independence: it runs in a copy of the tree without swelk::spice (the first bench's
# runner and parser) and without scripts/bench/dynamic_hold.tcl, and neither it nor bench/ loads them.
case "dynamic hold check shares nothing with the first bench: it runs with swelk::spice and scripts/bench/dynamic_hold.tcl absent" {
    set t [benchtest::dir alone]
    set R [swelk::test::root]
    foreach d {bench tech reports} { file copy [file join $R $d] [file join $t $d] }
    file mkdir [file join $t scripts bench] [file join $t lib tcl swelk] [file join $t cells] [file join $t tests cases]
    file copy [file join $R scripts bench dynamic_hold_check.tcl] [file join $t scripts bench]
    file copy [file join $R cells cells.tsv] [file join $t cells]
    file copy [file join $R tests cases swtspcn_1] [file join $t tests cases swtspcn_1]
    foreach f {table.tcl pkgIndex.tcl} { file copy [file join $R lib tcl swelk $f] [file join $t lib tcl swelk] }
    set text [dhtest::committed]
    if {![regexp -line {^- netlist: (\S+)} $text -> n]} { error "the report names no netlist" }
    set net [expr {[string match {$BUILD/*} $n] ? [file join [swelk::test::build] [string range $n 7 end]] : [file join $R $n]}]
    set out [exec tclsh [file join $t scripts bench dynamic_hold_check.tcl] -netlist $net -run [file join $t run] 2>@1]
    if {![string match "*all checks passed*" $out]} { error $out }
    foreach f [concat [glob [file join $R bench *]] [list [file join $R scripts bench dynamic_hold_check.tcl]]] {
        set d [benchtest::readfile $f]
        if {[regexp {package require swelk::(spice|liberty)|(source|exec)[^\n]*(dynamic_hold|characterize)\.tcl} $d m]} {
            error "[file tail $f] uses the first bench's code: $m"
        }
    }
}
