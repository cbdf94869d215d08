# Prints one figure of the project's tables for make and shell steps (Swelk specification, §2, §3).
#   tclsh scripts/block/table.tcl t KEY              a template figure
#   tclsh scripts/block/table.tcl corner NAME FIELD  a corner's field
#   tclsh scripts/block/table.tcl corners            the corners built now
# A missing key is an error (exit 1), never a default.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table
if {[catch {
    switch -- [lindex $argv 0] {
        t       { puts [swelk::table::t [lindex $argv 1]] }
        corner  { puts [swelk::table::corner [lindex $argv 1] [lindex $argv 2]] }
        corners { puts [join [swelk::table::corners] " "] }
        default { error "usage: block_table.tcl t KEY | corner NAME FIELD | corners" }
    }
} err]} { puts stderr "block_table: $err"; exit 1 }
