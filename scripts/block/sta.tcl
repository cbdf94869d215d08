# Sign-off STA of the routed block (Swelk specification, §7): OpenSTA reads the Liberty file of every
# core corner (tech/corners.tsv), the routed netlist, the block's SDC (with its derates) and, for
# every corner, the SPEF that OpenRCX wrote from the routed design with the kit's typical rules (the
# corner table's rc column: every corner pairs with kit typical RC, specification §2).
# Run by sta with BLOCK_NETLIST, BLOCK_SPEF, BLOCK_TOP, BLOCK_SDC, BLOCK_LIBDIR, BLOCK_REPORT set.
# BLOCK_SPEF "none" times a netlist without parasitics (the block as written, before the flow): its
# report then counts every driver as unannotated, so that the gate never passes it.
# Writes BLOCK_REPORT (read by scripts/block/sta_gate.tcl) and prints the worst paths.
# Report lines (tab-separated):
#   corner  NAME  liberty FILE  rc RC  spef FILE
#   path    CORNER setup|hold  STARTPOINT  ENDPOINT  SLACK_NS
#   limit   CORNER max_slew|max_capacitance|max_fanout|fanout_pins  VIOLATIONS
#   annotation  UNANNOTATED_DRIVERS  PARTIAL_DRIVERS   (drivers on a net without parasitics)
#   end
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require swelk::table

foreach v {BLOCK_NETLIST BLOCK_SPEF BLOCK_TOP BLOCK_SDC BLOCK_LIBDIR BLOCK_REPORT} {
  if { ![info exists ::env($v)] } { puts stderr "block_sta: $v is not set"; exit 1 }
}
set spef [expr { $::env(BLOCK_SPEF) eq "none" ? {} : $::env(BLOCK_SPEF) }]
foreach f [list $::env(BLOCK_NETLIST) {*}$spef $::env(BLOCK_SDC)] {
  if { ![file readable $f] } { puts stderr "block_sta: no file $f"; exit 1 }
}
set corners [swelk::table::corners]
if { [llength $corners] == 0 } { puts stderr "block_sta: no core corner in tech/corners.tsv"; exit 1 }
# The SDC's max fanout, for the count of load pins below.
set f [open $::env(BLOCK_SDC) r]; set sdc [read $f]; close $f
if { [regexp -all {(?n)^\s*set_max_fanout\s} $sdc] != 1
     || ![regexp {(?n)^\s*set_max_fanout\s+([0-9.]+)\s} $sdc - fanout_limit] } {
  puts stderr "block_sta: the SDC has no single set_max_fanout"; exit 1
}
# Nets whose load pins (cell inputs and output ports) outnumber the limit.
proc fanout_violations { limit } {
  set n 0
  foreach net [get_nets *] {
    set loads 0
    foreach pin [get_pins -quiet -of_objects $net] {
      if { [get_property $pin direction] eq "input" } { incr loads }
    }
    foreach port [get_ports -quiet -of_objects $net] {
      if { [get_property $port direction] eq "output" } { incr loads }
    }
    if { $loads > $limit } { incr n; puts "fanout: net [get_full_name $net] has $loads loads, limit $limit" }
  }
  return $n
}
set lines {}
define_corners {*}$corners
foreach c $corners {
  set lib [file join $::env(BLOCK_LIBDIR) [swelk::table::corner $c liberty]]
  if { ![file readable $lib] } { puts stderr "block_sta: no Liberty file $lib"; exit 1 }
  read_liberty -corner $c $lib
  lappend lines [join [list corner $c liberty [file tail $lib] rc [swelk::table::corner $c rc] \
    spef [expr { $spef eq "" ? "none" : [file tail $spef] }]] "\t"]
}
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
read_sdc $::env(BLOCK_SDC)
# After CTS and routing the clock tree is there: time it propagated (its real delays and skew).
if { $spef ne "" } { set_propagated_clock [all_clocks] }
foreach c $corners {
  if { $spef ne "" } { read_spef -corner $c $spef }
}

# Drivers without parasitics. An output pin that is connected to no net (a swtie's unused HI or LO,
# the clock tree's dummy load) drives no wire and has none to annotate: it is listed in the report's
# comments and not counted.
# Every other unannotated or partially annotated driver is counted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
if { ![regexp {(?s)Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers\.\n(.*)$} \
        $ann - n_unann unann_list part part_list] } {
  puts stderr "block_sta: cannot read the parasitic annotation report: $ann"; exit 1
}
set unann_pins [lmap l [split [string trim $unann_list] "\n"] { string trim $l }]
set part_pins [lmap l [split [string trim $part_list] "\n"] { string trim $l }]
if { [llength $unann_pins] != $n_unann || [llength $part_pins] != $part } {
  puts stderr "block_sta: the parasitic annotation report lists other drivers than it counts: $ann"; exit 1
}
set unann 0
set unconnected {}
foreach name $unann_pins {
  set pin [get_pins -quiet $name]
  if { [llength $pin] == 1 && [$pin net] eq "NULL" } {
    lappend unconnected $name
  } else {
    incr unann
  }
}
lappend lines [join [list annotation $unann $part] "\t"]

foreach c $corners {
  foreach {side delay} {setup max hold min} {
    set n 0
    foreach pe [find_timing_paths -corner $c -path_delay $delay -group_path_count 100 \
                  -endpoint_path_count 4 -unique_paths_to_endpoint] {
      set slack [get_property $pe slack]
      set from [get_full_name [get_property $pe startpoint]]
      set to [get_full_name [get_property $pe endpoint]]
      lappend lines [join [list path $c $side $from $to $slack] "\t"]
      incr n
    }
    report_checks -corner $c -path_delay $delay -format full -digits 4
  }
  foreach kind {max_slew max_capacitance max_fanout} {
    sta::redirect_string_begin
    report_check_types -corner $c -$kind -violators
    set txt [sta::redirect_string_end]
    lappend lines [join [list limit $c $kind [regexp -all {VIOLATED} $txt]] "\t"]
    puts $txt
  }
  # OpenSTA counts fanout by the Liberty's fanout_load; the load pins are also counted here, so
  # that the SDC's max fanout is judged even by a library without fanout_load.
  lappend lines [join [list limit $c fanout_pins [fanout_violations $fanout_limit]] "\t"]
}
lappend lines end
set f [open $::env(BLOCK_REPORT) w]
puts $f "# Swelk block STA report: design $::env(BLOCK_TOP), OpenSTA, corners $corners"
puts $f "# output pins on no net, without parasitics and not counted: [expr {[llength $unconnected] ? [join $unconnected { }] : {none}}]"
puts $f [join $lines "\n"]
close $f
puts "block_sta: wrote $::env(BLOCK_REPORT)"
