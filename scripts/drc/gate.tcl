# The DRC gate, for a cell, the abutment array and the block (Swelk specification §6.1 and §7;
# limit §10: zero errors from run_drc.py --no_density).
#   tclsh scripts/drc/gate.tcl REPORT.lyrdb TOPCELL
# Reads the report with KLayout's own reader (scripts/drc/lyrdb.py). Passes (exit 0) only when the
# report can be read, names TOPCELL, lists every rule category of the deck as §6.1 runs it (the
# committed list deck_categories.tsv, beside this file: a category is in the report when its rule
# ran, so a missing one is a rule that did not run), describes each exactly as the list does (the
# kit's rule files write the rule's value into the description, "5.5. Act.a : Min. Activ width :
# 0.15 µm", so another text is a run with other rule values, e.g. through run_drc.py --drc_json or
# an edited rules JSON, or another deck) and holds zero violations. Anything else exits 1 with
# the reasons, one "DRC FAIL:" line each (for other descriptions, the categories, then both texts
# of the first five, escaped as the list holds them).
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

# NAMES, categories of the list, counted by deck part and named (the first 60):
# "(feol 1, beol 2): Act.a, M1.a, M1.b".
proc by_part {deck names} {
    set byfolder [dict create]
    foreach row $deck { if {[lindex $row 0] in $names} { dict incr byfolder [swelk::drc::folder [lindex $row 1]] } }
    set shown [join [lrange $names 0 59] {, }]
    if {[llength $names] > 60} { append shown ", ... ([llength $names] in all)" }
    return "([join [lmap {f n} $byfolder { format "%s %d" $f $n }] {, }]): $shown"
}

set fails {}
# Every listed category; and the description of each that ran, as the list holds it: the kit's
# rule files write each rule's value into it, so another text is a run with other rule values (a
# rules JSON of other values, an edited deck) or another deck.
set missing {}
set differ {}
foreach row $deck {
    lassign $row name part want
    if {![dict exists $r descriptions $name]} {
        lappend missing $name
    } elseif {[dict get $r descriptions $name] ne $want} {
        lappend differ $name
    }
}
if {[llength $missing]} {
    lappend fails "$top: the deck did not run whole: [llength $missing] of its [llength $deck] rule categories\
        missing [by_part $deck $missing]"
}
if {[llength $differ]} {
    lappend fails "$top: the deck ran with other rule values or another deck: [llength $differ] of its\
        [llength $deck] rule categories described otherwise than the list [by_part $deck $differ]"
    foreach name [lrange $differ 0 4] {
        set want [lindex [lsearch -inline -exact -index 0 $deck $name] 2]
        lappend fails "$top: $name ran as \"[swelk::drc::escape [dict get $r descriptions $name]]\",\
            the list has \"[swelk::drc::escape $want]\""
    }
}
set items [dict get $r items]
if {[llength $items]} {
    set by [dict create]
    foreach it $items { dict incr by [lindex $it 0] }
    lappend fails "$top: [llength $items] violations: [join [lmap {c n} $by { format "%s x%d" $c $n }] {, }]"
}
if {[llength $fails]} { fail $fails }
puts "DRC PASS: $top: 0 violations, all [llength $deck] rule categories of the deck, each with its listed description (rule values)"
