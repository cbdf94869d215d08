# Independent check of the routed block's worst slacks (Swelk specification, §7, §10), sharing no
# script with the sign-off STA (scripts/block/sta.tcl): OpenSTA reads each corner's Liberty file,
# the routed netlist, an SDC of its own (written from §7's table; the tests hold it to §7 with
# scripts/block/sdc_check.tcl) and the routed SPEF once for each corner, under that corner's name,
# and asks OpenSTA's worst_slack of each corner (where sta.tcl lists paths and takes their least).
# Run by sta with:
#   CHECK_NETLIST  the routed netlist (6_final.v)    CHECK_TOP      its top module
#   CHECK_SPEF     the routed SPEF (6_final.spef)    CHECK_SDC      the SDC
#   CHECK_CORNERS  pairs "CORNER LIBERTY ...", e.g. "typ liberty/swelk_typ_1p20V_25C.lib slow ..."
#   sta -no_init -no_splash -exit scripts/block/sta_check.tcl
# The clock is timed propagated (the routed tree's delays). Prints "slack CORNER setup|hold VALUE"
# (ns, as OpenSTA gives it) for every corner, then "STA CHECK DONE". Exits 1 on a missing variable
# or file, a netlist that does not end with endmodule (OpenSTA reads one cut short without a word),
# a net with a driver and a load that has no wire capacitance at a corner (timed without
# parasitics), or a side with no timed path.
proc fail {msg} { puts "STA CHECK FAIL: $msg"; exit 1 }
foreach v {CHECK_NETLIST CHECK_TOP CHECK_SPEF CHECK_SDC CHECK_CORNERS} {
  if { ![info exists ::env($v)] } { fail "$v is not set" }
}
set pairs $::env(CHECK_CORNERS)
if { [llength $pairs] == 0 || [llength $pairs] % 2 } { fail "CHECK_CORNERS must hold pairs CORNER LIBERTY: '$pairs'" }
foreach f [list $::env(CHECK_NETLIST) $::env(CHECK_SPEF) $::env(CHECK_SDC) {*}[dict values $pairs]] {
  if { ![file readable $f] } { fail "no file $f" }
}
set f [open $::env(CHECK_NETLIST) r]; set text [read $f]; close $f
if { ![regexp {endmodule\s*$} $text] } { fail "$::env(CHECK_NETLIST) is cut short (no endmodule at its end)" }

define_corners {*}[dict keys $pairs]
dict for {c lib} $pairs {
  if { [catch { read_liberty -corner $c $lib } err] } { fail "cannot read $lib: $err" }
}
if { [catch { read_verilog $::env(CHECK_NETLIST); link_design $::env(CHECK_TOP) } err] } { fail "cannot link $::env(CHECK_TOP): $err" }
if { [catch { read_sdc $::env(CHECK_SDC) } err] } { fail "cannot read $::env(CHECK_SDC): $err" }
if { [llength [all_clocks]] == 0 } { fail "$::env(CHECK_SDC) defines no clock" }
set_propagated_clock [all_clocks]

# The SPEF, once for each corner (read_spef -name would keep it apart from the corner's timing).
dict for {c lib} $pairs {
  if { [catch { read_spef -corner $c $::env(CHECK_SPEF) } err] } { fail "cannot read $::env(CHECK_SPEF) for $c: $err" }
}
# Every net with a driver and a load must carry wire capacitance at every corner, as that corner's
# timing sees it (report_net -corner): a net without it was timed without parasitics.
set nets 0
foreach net [get_nets *] {
  set drivers 0
  set loads 0
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [get_property $pin direction] eq "output" } { incr drivers } else { incr loads }
  }
  foreach port [get_ports -quiet -of_objects $net] {
    if { [get_property $port direction] eq "input" } { incr drivers } else { incr loads }
  }
  if { $drivers == 0 || $loads == 0 } continue
  incr nets
  dict for {c lib} $pairs {
    sta::redirect_string_begin
    report_net -corner $c -digits 6 [get_full_name $net]
    set rep [sta::redirect_string_end]
    if { ![regexp {Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?} $rep - lo hi] } { fail "cannot read the wire capacitance of [get_full_name $net] at $c: $rep" }
    if { $lo <= 0 && ($hi eq "" || $hi <= 0) } { fail "corner $c: net [get_full_name $net] has no parasitics" }
  }
}
if { $nets == 0 } { fail "$::env(CHECK_TOP) has no net with a driver and a load" }
dict for {c lib} $pairs {
  foreach {side mm} {setup -max hold -min} {
    set s [worst_slack -corner $c $mm]
    if { ![string is double -strict $s] || abs($s) > 1e3 } { fail "corner $c: no timed $side path (worst slack '$s')" }
    puts "slack $c $side $s"
  }
}
puts "STA CHECK DONE"
