# Prints each core corner and its Liberty file name (tech/corners.tsv), one pair a line, for make.
#   tclsh scripts/liberty/corners.tcl
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table
foreach c [swelk::table::corners] {
    puts "$c [swelk::table::corner $c liberty]"
}
