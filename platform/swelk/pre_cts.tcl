# Sourced before the flow's CTS step (PRE_CTS_TCL). The Swelk library has no clock buffer yet, and
# this flow version's clock_tree_synthesis stops (RSZ-0110) even when no clock net exists. A design
# whose clocks are all virtual (no source pin or port) has no tree to build: the step then says so
# and goes on. A design with a real clock still runs OpenROAD's clock_tree_synthesis unchanged.
rename clock_tree_synthesis swelk_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  foreach clk [all_clocks] {
    if { [llength [get_property $clk sources]] > 0 } {
      return [uplevel 1 [list swelk_clock_tree_synthesis {*}$args]]
    }
  }
  puts "swelk: every clock is virtual, no clock net: no clock tree built"
}
