# The DRC gate (Swelk specification §6.1, limit §10: zero errors from run_drc.py --no_density).
#   tclsh scripts/drc/gate.tcl REPORT.lyrdb TOPCELL
# Reads the report with KLayout's own reader (scripts/drc/lyrdb.py). Passes (exit 0) only when the
# report can be read, names TOPCELL, lists the rule deck's categories (so that the deck ran) and
# holds zero violations. Anything else exits 1 with the reason.
set here [file dirname [file normalize [info script]]]
lassign $argv report top
if {$top eq ""} { puts stderr "usage: drc_gate.tcl REPORT.lyrdb TOPCELL"; exit 1 }
proc fail {msg} { puts "DRC FAIL: $msg"; exit 1 }
if {![file exists $report]} { fail "no report $report" }
if {[catch {exec $env(PYTHON_EXE) [file join $here lyrdb.py] $report 2>@1} out]} {
    fail "report unreadable: $out"
}
set got [dict create]
set rules {}
foreach line [split $out "\n"] {
    set key [lindex $line 0]
    switch -- $key {
        top - categories - items { dict set got $key [lindex $line 1] }
        item { lappend rules [lindex $line 1] }
        default { fail "unparsed line from the report reader: $line" }
    }
}
foreach k {top categories items} {
    if {![dict exists $got $k]} { fail "the report reader gave no '$k'" }
}
if {[dict get $got top] ne $top} { fail "report is for cell '[dict get $got top]', not '$top'" }
# The kit's deck reports on several hundred rule categories; far fewer means it did not run whole.
if {[dict get $got categories] < 100} { fail "report lists only [dict get $got categories] rule categories" }
set n [dict get $got items]
if {![string is integer -strict $n]} { fail "violation count '$n' is not a number" }
if {$n != [llength $rules]} { fail "report says $n violations but lists [llength $rules]" }
if {$n > 0} {
    set by [dict create]
    foreach r $rules { dict incr by $r }
    fail "$top: $n violations: [join [lmap {r c} $by {format "%s x%d" $r $c}] {, }]"
}
puts "DRC PASS: $top: 0 violations ([dict get $got categories] rule categories)"
