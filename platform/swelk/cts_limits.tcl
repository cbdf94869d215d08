# Sourced before the flow's CTS step (PRE_CTS_TCL), which then runs OpenROAD's own
# clock_tree_synthesis unchanged. It stands in for nothing: it gives CTS's buffer characterization the
# two limits that it reads from the Liberty file when none are configured.
#
# The characterization takes its slew limit from the Liberty's default_max_transition or the
# buffer's max_transition; the Swelk Liberty files state neither, and the flow's CTS step then stops
# with "[ERROR CTS-0107] No max slew found for cell swbuf_4." So when the flow's Liberty (LIB_FILES)
# holds no max_transition at all, the characterization gets the Swelk specification's §7 max
# transition (0.3 ns) and the buffer's max_capacitance from that Liberty; once the Liberty states a
# max_transition, nothing is configured here and CTS reads its own.
set swelk_cts_buf [lindex $::env(CTS_BUF_LIST) 0]
set swelk_cts_lib [lindex $::env(LIB_FILES) 0]
set f [open $swelk_cts_lib r]; set swelk_cts_text [read $f]; close $f
if { [regexp {(?n)^\s*(default_)?max_transition\s*:} $swelk_cts_text] } {
  puts "swelk: $swelk_cts_lib states a max_transition; CTS characterizes with the Liberty's limits"
} else {
  # The buffer's output pin's max_capacitance (pF in the Swelk Liberty, capacitive_load_unit 1 pf):
  # the text of its cell group, up to the next cell group, then its output pin.
  set swelk_cts_cell ""
  set swelk_cts_at [string first "cell ($swelk_cts_buf) \{" $swelk_cts_text]
  if { $swelk_cts_at >= 0 } {
    set swelk_cts_cell [string range $swelk_cts_text $swelk_cts_at end]
    set swelk_cts_next [string first "\n  cell (" $swelk_cts_cell]
    if { $swelk_cts_next >= 0 } { set swelk_cts_cell [string range $swelk_cts_cell 0 $swelk_cts_next] }
  }
  if { ![regexp {direction : output;[^\}]*?max_capacitance : ([0-9.eE+-]+);} $swelk_cts_cell - swelk_cts_cap]
       || ![regexp {(?n)^\s*capacitive_load_unit\s*\(1,\s*pf\)} $swelk_cts_text] } {
    utl::error FLW 901 "swelk: no max_capacitance in pF for $swelk_cts_buf's output in $swelk_cts_lib"
  }
  puts "swelk: $swelk_cts_lib states no max_transition (CTS-0107 otherwise); CTS characterizes\
    $swelk_cts_buf with max slew 0.3 ns (specification §7) and max capacitance $swelk_cts_cap pF"
  configure_cts_characterization -max_slew 0.3e-9 -max_cap [expr { $swelk_cts_cap * 1e-12 }]
}
