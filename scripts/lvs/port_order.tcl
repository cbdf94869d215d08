# The order of a cell's pins in the hand-written schematic's .subckt line must equal the layout's
# port order (Magic's port index, as its LVS extraction writes it). The kit's LVS deck and Netgen
# both match pins by name, and a parent netlist instantiates by position, so this is checked
# apart (Swelk specification §6.2).
#   tclsh scripts/lvs/port_order.tcl SCHEMATIC.cdl LAYOUT.spice CELL
proc fail {msg} { puts "PORT ORDER FAIL: $msg"; exit 1 }
proc subckt_pins {path cell} {
    if {![file exists $path]} { fail "no file $path" }
    set f [open $path r]; set t [read $f]; close $f
    # Join continuation lines, then find the .subckt line of CELL.
    regsub -all {\n\+} $t " " t
    foreach line [split $t "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set pins {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p]} break
                lappend pins $p
            }
            return $pins
        }
    }
    fail "no .subckt $cell in $path"
}
lassign $argv sch lay cell
if {$cell eq ""} { fail "usage: port_order.tcl SCHEMATIC LAYOUT CELL" }
set s [subckt_pins $sch $cell]
set l [subckt_pins $lay $cell]
if {![llength $s]} { fail "$cell has no pins in $sch" }
if {$s ne $l} { fail "$cell: schematic pins ($s) differ from the layout's port order ($l)" }
puts "PORT ORDER PASS: $cell: $s"
