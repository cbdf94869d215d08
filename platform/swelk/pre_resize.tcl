# Sourced before the flow's resize step (PRE_RESIZE_TCL). The Swelk library has no buffer yet, so
# OpenROAD's repair_design has nothing to insert and stops (RSZ-0022, no buffers found). The block
# is taken as written instead; its max transition, max fanout and max capacitance are checked at
# sign-off by scripts/block/sta.tcl at every corner, where a violation fails the STA gate.
proc repair_design_helper { } {
  puts "swelk: repair_design not run (the library has no buffer); limits are checked at sign-off STA"
}
