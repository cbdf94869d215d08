# Tie check of a block netlist (Swelk specification, §4: swtie gives HI = 1 and LO = 0 through gates,
# no gate tied to a rail): each listed input pin is driven by a tie cell's output of the right level.
# Run by OpenSTA with the variables set:
#   BLOCK_NETLIST  the netlist (e.g. the routed 6_final.v)
#   BLOCK_TOP      its top module
#   BLOCK_LIBERTY  a Liberty file of the cells
#   BLOCK_TIES     pairs "INSTANCE/PIN LEVEL", LEVEL 1 or 0, e.g. "k0/A 1 k1/A 0"
#   sta -no_init -no_splash -exit scripts/block/tie_check.tcl
# A pin passes when it exists, is an input, sits on a net, and the net has exactly one driver: an
# output pin of a cell of kind tie in cells/cells.tsv whose Liberty function is the constant LEVEL.
# A pin left on a constant (1'b1, 1'b0), on no net, or driven by anything else fails, and so does a
# netlist that does not end with endmodule (OpenSTA reads one cut short without a word). Prints one
# line a pin and "TIE PASS" or "TIE FAIL: reasons"; exits 1 on a failure or an unreadable input.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table

proc fail {msg} { puts "TIE FAIL: $msg"; exit 1 }
foreach v {BLOCK_NETLIST BLOCK_TOP BLOCK_LIBERTY BLOCK_TIES} {
  if { ![info exists ::env($v)] } { fail "$v is not set" }
}
foreach f [list $::env(BLOCK_NETLIST) $::env(BLOCK_LIBERTY)] {
  if { ![file readable $f] } { fail "no file $f" }
}
set ties $::env(BLOCK_TIES)
if { [llength $ties] == 0 || [llength $ties] % 2 } { fail "BLOCK_TIES must hold pairs INSTANCE/PIN LEVEL: '$ties'" }
set tie_cells {}
foreach r [swelk::table::cells] {
  if { [dict get $r kind] eq "tie" } { lappend tie_cells [dict get $r cell] }
}
if { ![llength $tie_cells] } { fail "no cell of kind tie in cells/cells.tsv" }

# OpenSTA reads a netlist cut short without a word: a complete one ends with endmodule.
set f [open $::env(BLOCK_NETLIST) r]; set text [read $f]; close $f
if { ![regexp {endmodule\s*$} $text] } { fail "$::env(BLOCK_NETLIST) is cut short (it does not end with endmodule)" }
if { [catch { read_liberty $::env(BLOCK_LIBERTY) } err] } { fail "cannot read $::env(BLOCK_LIBERTY): $err" }
if { [catch { read_verilog $::env(BLOCK_NETLIST) } err] } { fail "cannot read $::env(BLOCK_NETLIST): $err" }
if { [catch { link_design $::env(BLOCK_TOP) } err] } {
  fail "cannot link $::env(BLOCK_TOP) from $::env(BLOCK_NETLIST): $err"
}
if { [llength [get_cells -quiet *]] == 0 } { fail "$::env(BLOCK_TOP) holds no instance" }

set problems {}
foreach {name level} $ties {
  if { $level ni {0 1} } { fail "level '$level' of $name is not 0 or 1" }
  set pin [get_pins -quiet $name]
  if { [llength $pin] != 1 } { lappend problems "$name: no such pin"; continue }
  if { [get_property $pin direction] ne "input" } { lappend problems "$name is not an input"; continue }
  set net [$pin net]
  if { $net eq "NULL" } { lappend problems "$name is on no net"; continue }
  set drivers {}
  foreach p [get_pins -quiet -of_objects $net] {
    if { [get_property $p direction] eq "output" } { lappend drivers $p }
  }
  foreach p [get_ports -quiet -of_objects $net] {
    if { [get_property $p direction] eq "input" } { lappend drivers $p }
  }
  if { [llength $drivers] != 1 } {
    lappend problems "$name: net [get_full_name $net] has [llength $drivers] drivers, not one tie output (a constant left in the netlist has none)"
    continue
  }
  set d [lindex $drivers 0]
  set dname [get_full_name $d]
  if { [catch { get_property [get_cells -of_objects $d] ref_name } cell] } {
    lappend problems "$name: driven by the port $dname, not a tie cell"; continue
  }
  if { $cell ni $tie_cells } { lappend problems "$name: driven by $dname of a $cell, not a tie cell ($tie_cells)"; continue }
  set lport [$d liberty_port]
  set func [expr { $lport eq "NULL" ? "" : [$lport function] }]
  if { $func ne $level } { lappend problems "$name: driven by $dname, whose function is '$func', not $level"; continue }
  puts [format "tie %-8s %s <- %s (%s, function %s)" $name $level $dname $cell $func]
}
if { [llength $problems] } { fail [join $problems "; "] }
puts "TIE PASS: [expr {[llength $ties] / 2}] pin(s) driven by tie outputs of their level"
