# Joins the cell groups that scripts/liberty/characterize.tcl -part wrote, one a cell, into the
# Liberty file of one corner: the library header, each cell of cells/cells.tsv in the table's order,
# the closing brace. The result equals the file that one run over every cell writes.
#   tclsh scripts/liberty/merge.tcl CORNER OUTFILE PARTDIR
# PARTDIR holds <cell>.lib for every cell of the table. A missing or empty part, or one that is not
# the group of its cell (its first line "  cell (<cell>) {", its last "  }"), is an error: exit 1,
# no file written.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::table
package require swelk::liberty
proc fail {msg} { puts stderr "merge: $msg"; exit 1 }
if {[llength $argv] != 3} { fail "usage: tclsh scripts/liberty/merge.tcl CORNER OUTFILE PARTDIR" }
lassign $argv corner out dir
if {[lsearch -exact [swelk::table::corners] $corner] < 0} { fail "no core corner '$corner' in tech/corners.tsv" }
set parts [list [swelk::liberty::header $corner]]
foreach cell [swelk::table::cellnames] {
    set p [file join $dir $cell.lib]
    if {![file isfile $p] || [file size $p] == 0} { fail "no part $p" }
    set f [open $p r]; set txt [read $f]; close $f
    set lines [split $txt "\n"]
    if {[lindex $lines 0] ne "  cell ($cell) \{" || [lindex $lines end] ne "  \}"} { fail "$p is not the cell group of $cell" }
    lappend parts $txt
}
lappend parts "\}" ""
file mkdir [file dirname $out]
set f [open $out.tmp w]
puts -nonewline $f [join $parts "\n"]
close $f
file rename -force $out.tmp $out
puts "merge: $corner: wrote $out ([llength [swelk::table::cellnames]] cells)"
