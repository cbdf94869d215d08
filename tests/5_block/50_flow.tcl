# The flow's own steps on the block (the issue's part "The block uses them"): OpenROAD's repair of a
# net that breaks the Swelk specification's §7 max fanout as written, the constants turned into
# swtie outputs, the CTS step with swbuf_4, the core utilisation, and no stand-in for repair_design
# or clock_tree_synthesis. Read from this build's one flow run (make block, under build/block);
# each gate also runs on damaged copies, which must fail.
package require swelk::table
namespace eval flow_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable T [swelk::test::work flow]
    variable block rowcells
    variable D [file join $B block]
    variable res [file join $D orfs results swelk $block base]
    variable logs [file join $D orfs logs swelk $block base]
    variable lib [file join $R liberty [swelk::table::corner typ liberty]]
    file mkdir $T
    proc S {name} { variable R; return [file join $R scripts block $name] }
    proc need {p} { if {![file exists $p]} { error "no $p (run make block first)" }; return $p }
    proc slurp {p} { need $p; set f [open $p r]; set t [read $f]; close $f; return $t }
    proc write {name text} { variable T; set p [file join $T $name]; set f [open $p w]; puts -nonewline $f $text; close $f; return $p }
    proc fails_with {pattern args} {
        set out [must_fail {*}$args]
        if {![regexp -- $pattern $out]} { error "failed, but not as expected ($pattern): $out" }
        return $out
    }
    # OpenSTA's sign-off script on NETLIST (SPEF "none": no parasitics); returns the report's path.
    proc sta_run {name netlist spef} {
        variable R; variable block; variable T
        set rpt [file join $T $name.rpt]
        file delete $rpt
        exec env BLOCK_NETLIST=$netlist BLOCK_SPEF=$spef BLOCK_TOP=$block \
            BLOCK_SDC=[file join $R blocks $block $block.sdc] BLOCK_LIBDIR=[file join $R liberty] BLOCK_REPORT=$rpt \
            sta -no_init -no_splash -exit [S sta.tcl] > [file join $T $name.log] 2>@1
        return $rpt
    }
    # The tie check on NETLIST for the pins and levels TIES.
    proc ties {netlist ties} {
        variable block; variable lib
        return [list env BLOCK_NETLIST=$netlist BLOCK_TOP=$block BLOCK_LIBERTY=$lib BLOCK_TIES=$ties \
            sta -no_init -no_splash -exit [S tie_check.tcl]]
    }
    # Input pins of a structural netlist's instances on NET, counted from its text (not by a tool).
    proc loads_in_text {text net} {
        return [regexp -all "\\.A\\(\\s*[string map {\\ \\\\ [ \\[ ] \\]} $net]\\s*\\)" $text]
    }
    # Instance load pins of every net of the routed netlist (6_final.v), counted from its text.
    proc routed_loads {} {
        variable res
        set t [slurp [file join $res 6_final.v]]
        set n [dict create]
        foreach {- net} [regexp -all -inline {\.A\(([^()]*)\)} $t] { dict incr n [string trim $net] }
        return $n
    }
    # Metrics JSON with the given utilisation, cell area and core area.
    proc metrics {name util area core} {
        return [write $name "\{\n  \"finish__design__instance__utilization\": $util,\n  \"finish__design__instance__area\": $area,\n  \"finish__design__core__area\": $core\n\}\n"]
    }
    # A copy of the platform, block and scripts folders with a planted patch.
    proc planted {name patch} {
        variable R; variable T
        set d [file join $T $name]
        file delete -force $d
        file mkdir [file join $d platform] [file join $d blocks]
        file copy [file join $R platform swelk] [file join $d platform swelk]
        file copy [file join $R blocks rowcells] [file join $d blocks rowcells]
        file copy [file join $R scripts] [file join $d scripts]
        if {$patch ne ""} { swelk::test::apply_patch $d $patch }
        return $d
    }
    proc standin {args} { return [list tclsh [S standin_check.tcl] {*}$args] }
}

# --- Repair: the block as written breaks §7's max fanout, the routed one does not --------------
case "Repair: the block as written breaks the max fanout of §7 at typ and slow (net hub, 12 loads)" {
    set v [file join $flow_tests::R blocks rowcells rowcells.v]
    set text [flow_tests::slurp $v]
    set n [flow_tests::loads_in_text $text hub]
    if {$n != 12} { error "the written netlist has $n loads on hub, not 12" }
    set rpt [flow_tests::sta_run as_written $v none]
    set out [flow_tests::fails_with {(?n)^STA FAIL: } tclsh [flow_tests::S sta_gate.tcl] $rpt]
    foreach c [swelk::table::corners] {
        foreach kind {max_fanout fanout_pins} {
            if {![regexp "corner $c: 1 $kind violation" $out]} { error "no single $kind violation at $c: $out" }
        }
    }
    set log [flow_tests::slurp [file join $flow_tests::T as_written.log]]
    if {[regexp -all "fanout: net hub has $n loads, limit 8" $log] != [llength [swelk::table::corners]]} {
        error "the STA log does not name net hub with its $n loads at every corner"
    }
    puts "      as written: net hub has $n loads (counted in the text and by the STA script), limit 8 (§7)"
}
case "Repair: the flow's resizer found the fanout violation and split the net with swbuf_4" {
    set all ""
    foreach step {3_3_place_gp 3_4_place_resized 4_1_cts 5_1_grt} {
        append all [flow_tests::slurp [file join $flow_tests::logs $step.log]]
    }
    if {![regexp {RSZ-0035\] Found (\d+) fanout violations} $all - nv] || $nv < 1} { error "no fanout violation found by the resizer (RSZ-0035)" }
    if {![regexp {RSZ-0038\] Inserted (\d+) buffers in (\d+) nets} $all - nb nn] || $nb < 1} { error "no buffer inserted by repair (RSZ-0038)" }
    if {![regexp {RSZ-0027\] Inserted (\d+) swbuf_4 input buffers} $all - pin]
        || ![regexp {RSZ-0028\] Inserted (\d+) swbuf_4 output buffers} $all - pout]} { error "no port buffering with swbuf_4 in the logs" }
    # The routed netlist: swbuf_4 instances beyond the port buffers are the repair's.
    set t [flow_tests::slurp [file join $flow_tests::res 6_final.v]]
    set nbuf [regexp -all {(?n)^ swbuf_4 } $t]
    if {$nbuf <= $pin + $pout} { error "the routed netlist holds $nbuf swbuf_4, no more than the $pin + $pout port buffers" }
    puts "      resizer: $nv fanout violation(s), $nb buffer(s) inserted in $nn net(s); routed: $nbuf swbuf_4 ($pin input and $pout output port buffers, [expr {$nbuf - $pin - $pout}] from repair)"
}
case "Repair: the routed block meets max fanout, max transition and max capacitance at typ and slow" {
    set t [flow_tests::slurp [file join $flow_tests::D sta.rpt]]
    foreach c [swelk::table::corners] {
        foreach kind {max_slew max_capacitance max_fanout fanout_pins} {
            if {![regexp "(?n)^limit\t$c\t$kind\t(\\d+)$" $t - n]} { error "sta.rpt has no $kind line at $c" }
            if {$n != 0} { error "$n $kind violation(s) at $c" }
        }
    }
    # The load count of every net of the routed netlist, from its text: none above 8.
    set worst 0
    dict for {net n} [flow_tests::routed_loads] {
        if {$n > 8} { error "net $net has $n loads in the routed netlist, limit 8" }
        if {$n > $worst} { set worst $n }
    }
    if {$worst == 0} { error "no load found in the routed netlist" }
    puts "      routed: no limit broken at [join [swelk::table::corners] {, }]; the most loads on a net: $worst"
}

# --- Ties: the constants are swtie outputs in the routed netlist ------------------------------
case "Ties: k0/A (1'b1 as written) is driven by a swtie HI and k1/A (1'b0) by a swtie LO, routed" {
    set out [gate {*}[flow_tests::ties [flow_tests::need [file join $flow_tests::res 6_final.v]] {k0/A 1 k1/A 0}]]
    puts "      [join [split [string trim $out] \n] "\n      "]"
}
case "Ties: the netlist as written (constants 1'b1 and 1'b0 on the inputs) fails" {
    set out [flow_tests::fails_with {(?n)^TIE FAIL: } {*}[flow_tests::ties [file join $flow_tests::R blocks rowcells rowcells.v] {k0/A 1 k1/A 0}]]
    foreach p {k0/A k1/A} { if {![regexp "$p: net \\S+ has 0 drivers" $out]} { error "not failed on $p: $out" } }
}
case "Ties: HI and LO swapped at k0's tie alone fails on k0 and not on k1" {
    set t [flow_tests::slurp [file join $flow_tests::res 6_final.v]]
    if {![regexp {(?n)^ swtie (\S+) \(\.HI\(([^()]*)\)\);} $t line inst net]} { error "no swtie HI in the routed netlist" }
    set t [string map [list $line " swtie $inst (.LO($net));"] $t]
    set out [flow_tests::fails_with {(?n)^TIE FAIL: } {*}[flow_tests::ties [flow_tests::write hi_lo.v $t] {k0/A 1 k1/A 0}]]
    if {![regexp {k0/A: driven by \S+/LO, whose function is '0', not 1} $out] || [regexp {k1/A:} $out]} { error "not failed on k0 alone: $out" }
}
case "Ties: a pin driven by an inverter fails" {
    flow_tests::fails_with {c1/A: driven by c0/Y of a swinv_1, not a tie cell} \
        {*}[flow_tests::ties [file join $flow_tests::res 6_final.v] {k0/A 1 c1/A 0}]
}
case "Ties: a missing netlist fails" {
    flow_tests::fails_with {(?n)^TIE FAIL: no file} {*}[flow_tests::ties [file join $flow_tests::T no_such.v] {k0/A 1}]
}
case "Ties: a netlist cut short fails" {
    set t [flow_tests::slurp [file join $flow_tests::res 6_final.v]]
    flow_tests::fails_with {(?n)^TIE FAIL: .*cut short} {*}[flow_tests::ties [flow_tests::write cut.v [string range $t 0 [expr {[string length $t] * 2 / 3}]]] {k0/A 1 k1/A 0}]
}

# --- CTS ----------------------------------------------------------------------------------------
case "CTS: the flow ran clock_tree_synthesis with swbuf_4 and built the tree of clk, its buffers swbuf_4" {
    set log [flow_tests::slurp [file join $flow_tests::logs 4_1_cts.log]]
    if {![regexp {(?n)^clock_tree_synthesis .*-buf_list swbuf_4} $log]} { error "4_1_cts.log: no clock_tree_synthesis with -buf_list swbuf_4" }
    foreach re {{CTS-0050\] Root buffer is swbuf_4} {CTS-0049\] Characterization buffer is swbuf_4} {CTS-0008\] TritonCTS found 1 clock nets} {CTS-0010\]\s+Clock net "clk" has \d+ sinks}} {
        if {![regexp $re $log]} { error "4_1_cts.log has no '$re'" }
    }
    if {[regexp {ERROR} $log]} { error "4_1_cts.log holds an error" }
    if {[regexp {configure_cts_characterization|swelk: } $log]} { error "4_1_cts.log shows a hook of the platform's around CTS" }
    # The tree's buffers in the routed netlist: every clkbuf_ instance a swbuf_4, at least one.
    set v [flow_tests::slurp [file join $flow_tests::res 6_final.v]]
    set bufs [regexp -all -inline -line {^ (\w+) (clkbuf_\S+) \(} $v]
    if {![llength $bufs]} { error "6_final.v holds no clock tree buffer (clkbuf_*)" }
    foreach {- m i} $bufs { if {$m ne "swbuf_4"} { error "clock tree buffer $i is a $m, not swbuf_4" } }
    puts "      [expr {[llength $bufs] / 3}] clock tree buffer(s), each a swbuf_4"
}
# --- Utilisation ------------------------------------------------------------------------------
case "Utilisation: the routed block's core utilisation is at least 60 % (flow's report), equal to the DEF's" {
    set out [gate tclsh [flow_tests::S util_gate.tcl] [flow_tests::need [file join $flow_tests::logs 6_report.json]]]
    if {![regexp {utilisation ([0-9.]+) %} $out - pct]} { error "no figure: $out" }
    # Independently: the routed DEF's cells (fill cells left out) by their LEF sizes, over its rows.
    set lef [flow_tests::slurp [file join $flow_tests::R lef swelk.lef]]
    set size [dict create]
    set m ""
    foreach line [split $lef "\n"] {
        if {[regexp {^MACRO (\S+)} $line - m]} continue
        if {$m ne "" && [regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $line - w h]} { dict set size $m [expr {$w * $h}]; set m "" }
    }
    set def [flow_tests::slurp [file join $flow_tests::res 6_final.def]]
    regexp {UNITS DISTANCE MICRONS (\d+) ;} $def - u
    regexp {(?s)\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $def - comps
    set area 0.0
    foreach {- inst m} [regexp -all -inline {\n\s*- (\S+) (\S+)} $comps] {
        if {[swelk::table::cell $m kind] eq "fill"} continue
        set area [expr {$area + [dict get $size $m]}]
    }
    set core 0.0
    foreach {- n step} [regexp -all -inline -line {^ROW \S+ \S+ -?\d+ -?\d+ \S+ DO (\d+) BY 1 STEP (\d+) 0 ;} $def] {
        set core [expr {$core + $n * $step / double($u) * [swelk::table::t row_height]}]
    }
    if {$core == 0} { error "no rows in the DEF" }
    set mine [expr {100.0 * $area / $core}]
    if {abs($mine - $pct) > 0.01} { error "the flow reports $pct %, the DEF and LEF give [format %.2f $mine] %" }
    puts "      $out\n      DEF and LEF: [format %.2f $area] um2 of cells over [format %.2f $core] um2 of rows = [format %.2f $mine] %"
}
foreach {what util area core verdict} {
    "60.0 % passes"       0.6   600.0 1000.0 pass
    "59.9 % fails"        0.599 599.0 1000.0 fail
    "61 % passes"         0.61  610.0 1000.0 pass
} {
    case "Utilisation gate: $what" [list apply {{what util area core verdict} {
        set p [flow_tests::metrics u_$util.json $util $area $core]
        if {$verdict eq "pass"} {
            gate tclsh [flow_tests::S util_gate.tcl] $p
        } else {
            flow_tests::fails_with {(?n)^UTIL FAIL: utilisation 59.90 %} tclsh [flow_tests::S util_gate.tcl] $p
        }
    }} $what $util $area $core $verdict]
}
case "Utilisation gate: a missing report fails" {
    flow_tests::fails_with {(?n)^UTIL FAIL: no metrics file} tclsh [flow_tests::S util_gate.tcl] [file join $flow_tests::T no_such.json]
}
case "Utilisation gate: a report cut short fails" {
    set t [flow_tests::slurp [file join $flow_tests::logs 6_report.json]]
    flow_tests::fails_with {(?n)^UTIL FAIL: .*does not parse} tclsh [flow_tests::S util_gate.tcl] [flow_tests::write cut.json [string range $t 0 [expr {[string length $t] / 2}]]]
}
case "Utilisation gate: a report without the utilisation fails" {
    set t [flow_tests::slurp [file join $flow_tests::logs 6_report.json]]
    if {[regsub {"finish__design__instance__utilization"} $t {"finish__design__instance__utilisation_gone"} t] != 1} { error "no utilisation key" }
    flow_tests::fails_with {(?n)^UTIL FAIL: .*has no finish__design__instance__utilization} tclsh [flow_tests::S util_gate.tcl] [flow_tests::write nokey.json $t]
}
case "Utilisation gate: a garbled figure fails" {
    flow_tests::fails_with {(?n)^UTIL FAIL: .*not a number} tclsh [flow_tests::S util_gate.tcl] [flow_tests::metrics garbled.json {"0.65x"} 650.0 1000.0]
}
case "Utilisation gate: a utilisation that is not the cell area over the core area fails" {
    flow_tests::fails_with {(?n)^UTIL FAIL: utilisation 0.65 is not} tclsh [flow_tests::S util_gate.tcl] [flow_tests::metrics odd.json 0.65 325.0 1000.0]
}

# --- Stand-ins ----------------------------------------------------------------------------------
case "Stand-ins: none in the platform and the block; the flow's logs show repair_design and clock_tree_synthesis run" {
    set out [gate {*}[flow_tests::standin -logs [flow_tests::need $flow_tests::logs] \
        [file join $flow_tests::R platform swelk] [file join $flow_tests::R blocks rowcells]]]
    puts "      [join [split [string trim $out] \n] "\n      "]"
}
case "Stand-ins: the two former stand-ins restored (patch) fail, both named" {
    set d [flow_tests::planted restored block_standins_restored.patch]
    set out [flow_tests::fails_with {(?n)^STANDIN FAIL: } {*}[flow_tests::standin [file join $d platform swelk] [file join $d blocks rowcells]]]
    foreach re {{pre_resize.tcl:\d+ defines repair_design_helper} {pre_cts.tcl:\d+ renames clock_tree_synthesis} {pre_cts.tcl:\d+ defines clock_tree_synthesis}} {
        if {![regexp $re $out]} { error "not named: $re in $out" }
    }
}
case "Stand-ins: one namespaced stand-in in the PDN script alone (patch) fails" {
    set d [flow_tests::planted namespaced block_standin_namespaced.patch]
    set out [flow_tests::fails_with {(?n)^STANDIN FAIL: pdn.tcl:\d+ defines repair_design_helper \(a stand-in\)$} \
        {*}[flow_tests::standin [file join $d platform swelk] [file join $d blocks rowcells]]]
}
case "Stand-ins: a hook named outside the platform and block folders (patch) fails" {
    set d [flow_tests::planted outside block_hook_outside.patch]
    flow_tests::fails_with {PRE_RESIZE_TCL = \S+: not a Tcl file of the folders checked} \
        {*}[flow_tests::standin [file join $d platform swelk] [file join $d blocks rowcells]]
}
case "Stand-ins: the unpatched copy passes (the planted cases fail for their patch alone)" {
    set d [flow_tests::planted clean ""]
    gate {*}[flow_tests::standin [file join $d platform swelk] [file join $d blocks rowcells]]
}
case "Stand-ins: a missing platform folder fails" {
    flow_tests::fails_with {(?n)^STANDIN FAIL: no folder} {*}[flow_tests::standin [file join $flow_tests::T no_platform] [file join $flow_tests::R blocks rowcells]]
}
namespace eval flow_tests {
    # A copy of the flow's resize and CTS logs, LOG's text replaced by TEXT.
    proc logs_with {name log text} {
        variable logs; variable T
        set d [file join $T $name]
        file delete -force $d
        file mkdir $d
        foreach l {3_4_place_resized.log 4_1_cts.log} { file copy [need [file join $logs $l]] [file join $d $l] }
        if {$text eq "-"} { file delete [file join $d $log] } elseif {$log ne ""} { set f [open [file join $d $log] w]; puts -nonewline $f $text; close $f }
        return $d
    }
}
case "Stand-ins: a resize log of the former stand-in (no repair_design run) fails" {
    set t [flow_tests::slurp [file join $flow_tests::logs 3_4_place_resized.log]]
    if {![regexp {(?s)\nrepair_design [^\n]*\n.*?\n\s*final \|[^\n]*\n} $t run]} { error "no repair_design run in the log" }
    set t [string map [list $run "\nswelk: repair_design not run (the library has no buffer); limits are checked at sign-off STA\n"] $t]
    set d [flow_tests::logs_with standin_log 3_4_place_resized.log $t]
    flow_tests::fails_with {3_4_place_resized.log does not show repair_design run} \
        {*}[flow_tests::standin -logs $d [file join $flow_tests::R platform swelk] [file join $flow_tests::R blocks rowcells]]
}
case "Stand-ins: a CTS log cut before TritonCTS's count fails" {
    set t [flow_tests::slurp [file join $flow_tests::logs 4_1_cts.log]]
    set i [string first {[INFO CTS-0008]} $t]
    if {$i < 0} { error "no CTS-0008 in the log" }
    set d [flow_tests::logs_with cut_cts 4_1_cts.log [string range $t 0 [expr {$i - 1}]]]
    flow_tests::fails_with {4_1_cts.log does not show clock_tree_synthesis run} \
        {*}[flow_tests::standin -logs $d [file join $flow_tests::R platform swelk] [file join $flow_tests::R blocks rowcells]]
}
case "Stand-ins: a missing CTS log fails" {
    set d [flow_tests::logs_with no_cts 4_1_cts.log -]
    flow_tests::fails_with {(?n)^STANDIN FAIL: no log .*4_1_cts.log} \
        {*}[flow_tests::standin -logs $d [file join $flow_tests::R platform swelk] [file join $flow_tests::R blocks rowcells]]
}
