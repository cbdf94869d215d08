# The DRC gate, for a cell, the abutment array and the block (Swelk specification §6.1 and §7;
# limit §10: zero errors from run_drc.py --no_density).
#   tclsh scripts/drc/gate.tcl REPORT.lyrdb TOPCELL
# Reads the report with KLayout's own reader (scripts/drc/lyrdb.py). Passes (exit 0) only when the
# report can be read, names TOPCELL, lists every rule category of the deck as §6.1 runs it (the
# committed list deck_categories.tsv, beside this file: a category is in the report when its rule
# ran, so a missing one is a rule that did not run) and holds zero violations. Anything else exits
# 1 with the reasons, one "DRC FAIL:" line each.
set here [file dirname [file normalize [info script]]]
if {[llength $argv] != 2} { puts stderr "usage: gate.tcl REPORT.lyrdb TOPCELL"; exit 1 }
lassign $argv report top
proc fail {msgs} { foreach m $msgs { puts "DRC FAIL: $m" }; exit 1 }
if {[catch {
    source [file join $here deck.tcl]
    set deck [swelk::drc::categories]
    set r [swelk::drc::report $report]
} err]} { fail [list $err] }
if {[dict get $r top] ne $top} { fail [list "report is for cell '[dict get $r top]', not '$top'"] }

set fails {}
# Every listed category, by deck part.
set have [dict create]
foreach c [dict get $r categories] { dict set have $c 1 }
set missing {}
set byfolder [dict create]
foreach row $deck {
    lassign $row name part
    if {[dict exists $have $name]} continue
    lappend missing $name
    dict incr byfolder [swelk::drc::folder $part]
}
if {[llength $missing]} {
    set show 60
    set names [join [lrange $missing 0 $show-1] {, }]
    if {[llength $missing] > $show} { append names ", ... ([llength $missing] in all)" }
    lappend fails "$top: the deck did not run whole: [llength $missing] of its [llength $deck] rule categories\
        missing ([join [lmap {f n} $byfolder { format "%s %d" $f $n }] {, }]): $names"
}
set items [dict get $r items]
if {[llength $items]} {
    set by [dict create]
    foreach it $items { dict incr by [lindex $it 0] }
    lappend fails "$top: [llength $items] violations: [join [lmap {c n} $by { format "%s x%d" $c $n }] {, }]"
}
if {[llength $fails]} { fail $fails }
puts "DRC PASS: $top: 0 violations, all [llength $deck] rule categories of the deck"
