# The LVS gate of one cell (Swelk specification §6.2): the kit's deck must match (its log, read
# by scripts/lvs/gate.tcl) and the schematic's .subckt pin order must equal the layout's port
# order (scripts/lvs/port_order.tcl). Both are run; either failing fails the gate.
#   tclsh scripts/lvs/check.tcl CELL KIT_LOG SCHEMATIC.cdl LAYOUT.spice
set here [file dirname [file normalize [info script]]]
lassign $argv cell log sch lay
if {$lay eq ""} { puts "LVS FAIL: usage: lvs_check.tcl CELL KIT_LOG SCHEMATIC LAYOUT_SPICE"; exit 1 }
set bad 0
foreach cmd [list [list gate.tcl $log] [list port_order.tcl $sch $lay $cell]] {
    if {[catch {exec tclsh [file join $here [lindex $cmd 0]] {*}[lrange $cmd 1 end] 2>@1} out]} { set bad 1 }
    puts $out
}
exit $bad
