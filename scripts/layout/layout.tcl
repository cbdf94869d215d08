# Magic batch script: draws one cell from cells/$SWELK_CELL/layout.tcl into $SWELK_OUT.
# Run from the cell's own build folder:
#   SWELK_CELL=swinv_1 SWELK_OUT=. magic -dnull -noconsole -rcfile $KIT_MAGICRC scripts/layout/layout.tcl
random seed 1
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib tcl]
package require swelk::layout
if {[catch {source [file join $root cells $env(SWELK_CELL) layout.tcl]} err]} {
    puts stderr "layout: $env(SWELK_CELL): $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
