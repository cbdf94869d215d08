# Prints the cells of the supply-noise bench's table (cells/noise.tsv), one a line: the Swelk cells
# (swelk) or the kit cells they are sized beside (kit, each once), for the make rules.
#   tclsh scripts/noise/cells.tcl swelk|kit
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table
set which [lindex $argv 0]
if {[llength $argv] != 1 || $which ni {swelk kit}} { puts stderr "usage: tclsh scripts/noise/cells.tcl swelk|kit"; exit 1 }
set seen {}
foreach r [swelk::table::records [file join [swelk::table::root] cells noise.tsv]] {
    set c [dict get $r [expr {$which eq "swelk" ? "cell" : "kit"}]]
    if {$c ni $seen} { lappend seen $c; puts $c }
}
