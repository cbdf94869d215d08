# Prints the names of the cells in cells/cells.tsv (optionally of one kind), one a line.
#   tclsh scripts/tables/cells.tcl ?logic|latch|tie|tap|fill|all? ?tapless|taps?
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table
set kind [expr {[llength $argv] ? [lindex $argv 0] : "all"}]
set sel [expr {[llength $argv] > 1 ? [lindex $argv 1] : "any"}]
foreach r [swelk::table::cells] {
    if {$kind ne "all" && [dict get $r kind] ne $kind} continue
    if {$sel eq "tapless" && ![dict get $r tapless]} continue
    if {$sel eq "taps" && [dict get $r tapless]} continue
    puts [dict get $r cell]
}
