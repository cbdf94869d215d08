# Writes the Swelk LEF (Swelk specification, §5 and §6.5) from Magic's abstracts of the cells.
#   tclsh scripts/lef/write.tcl RAWDIR OUT
# RAWDIR holds <cell>.lef for every cell of cells/cells.tsv (scripts/lef/magic.tcl writes them);
# OUT is the library LEF. Pins and Metal1 come from Magic; the SITE, classes and the header
# from the template table and the cell list (swelk::lef).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::lef
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/lef/write.tcl RAWDIR OUT"
    exit 2
}
lassign $argv rawdir out
set cells {}
set raw [dict create]
if {[catch {
    foreach name [swelk::table::cellnames] {
        lappend cells [list $name [swelk::table::cell $name kind]]
        set d [swelk::lef::read_file [file join $rawdir $name.lef]]
        if {[dict get $d macros] ne [list $name]} {
            error "[file join $rawdir $name.lef] holds macros '[dict get $d macros]', not $name"
        }
        dict set raw $name [dict get $d macro,$name]
    }
    set text [swelk::lef::write $cells $raw]
} err]} {
    puts stderr "lef: $err"
    exit 1
}
file mkdir [file dirname $out]
set f [open $out.tmp w]
puts -nonewline $f $text
close $f
file rename -force $out.tmp $out
puts "lef: wrote $out ([llength $cells] macros)"
