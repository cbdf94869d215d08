# The block's gates on damaged inputs (DEVELOPERS.md, Gates): each must fail on a missing or
# garbled input and just past its limit. The STA gate's cases grow from a hand-written report
# (tests/cases/block/sta_pass.rpt); the DRC and LVS cases from this build's reports.
namespace eval gate_tests {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable T [swelk::test::work gates]
    variable base [file join $R tests cases block sta_pass.rpt]
    file mkdir $T
    proc S {name} { variable R; return [file join $R scripts $name] }
    proc slurp {p} { if {![file exists $p]} { error "no $p (run make block first)" }; set f [open $p r]; set t [read $f]; close $f; return $t }
    proc write {name text} { variable T; set p [file join $T $name]; set f [open $p w]; puts -nonewline $f $text; close $f; return $p }
    proc fails_with {pattern args} {
        set out [must_fail {*}$args]
        if {![regexp -- $pattern $out]} { error "failed, but not as expected ($pattern): $out" }
        return $out
    }
    # The base STA report with the slack of each listed "corner side endpoint" path set.
    proc sta_with {name changes} {
        variable base
        set out {}
        foreach l [split [slurp $base] "\n"] {
            set r [split $l "\t"]
            if {[lindex $r 0] eq "path"} {
                set k [list [lindex $r 1] [lindex $r 2] [lindex $r 4]]
                if {[dict exists $changes $k]} { lset r 5 [dict get $changes $k]; set l [join $r "\t"] }
            }
            lappend out $l
        }
        return [write $name [join $out "\n"]]
    }
    proc sta {args} { return [fails_with {(?n)^STA FAIL: } tclsh [S block/sta_gate.tcl] {*}$args] }
}

# --- STA gate ---------------------------------------------------------------------------------
case "STA gate: the hand-written passing report passes" {
    gate tclsh [gate_tests::S block/sta_gate.tcl] $gate_tests::base
}
case "STA gate: a slack of exactly 0 passes (the limit is at least 0)" {
    gate tclsh [gate_tests::S block/sta_gate.tcl] [gate_tests::sta_with zero.rpt {{slow setup out} 0.000000 {typ hold n1} 0.000000}]
}
# Just below 0 on each side, at one corner while the other passes.
foreach c {typ slow} {
    foreach side {setup hold} {
        case "STA gate: $side slack -0.0001 ns at $c alone (the other corner met) fails" [list apply {{c side} {
            set out [gate_tests::sta [gate_tests::sta_with ${c}_$side.rpt [list [list $c $side out] -0.000100]]]
            if {![regexp "corner $c: $side slack -0.000100" $out]} { error "not failed on $c $side: $out" }
            set other [expr {$c eq "typ" ? "slow" : "typ"}]
            if {[regexp "corner $other:" $out]} { error "the other corner failed too: $out" }
        }} $c $side]
    }
}
# The worst (least) slack over paths, unequal inputs in both orders.
foreach {order a b} {first 0.050000 0.200000 second 0.200000 0.050000} {
    case "STA gate: worst slack is the least of 0.05 and 0.2 ns, least $order" [list apply {{order a b} {
        set out [gate tclsh [gate_tests::S block/sta_gate.tcl] [gate_tests::sta_with worst_$order.rpt [list {typ setup out} $a {typ setup n1} $b]]]
        if {![regexp {STA typ +setup worst slack 0.050000 ns} $out]} { error "worst setup slack at typ is not 0.05: $out" }
    }} $order $a $b]
    case "STA gate: -0.001 and 0.3 ns on one side fail, the negative one $order" [list apply {{order a b} {
        set neg [expr {$order eq "first" ? {-0.001000 0.300000} : {0.300000 -0.001000}}]
        set out [gate_tests::sta [gate_tests::sta_with neg_$order.rpt [list {slow hold out} [lindex $neg 0] {slow hold n1} [lindex $neg 1]]]]
        if {![regexp {corner slow: hold slack -0.001000} $out]} { error "not failed on the negative slack: $out" }
    }} $order $a $b]
}
# The worst over corners: the least corner is named, both orders of the corners' values.
foreach {order ty sl} {typ_least 0.010000 0.400000 slow_least 0.400000 0.010000} {
    case "STA gate: worst over corners is the least ($order)" [list apply {{ty sl} {
        set out [gate tclsh [gate_tests::S block/sta_gate.tcl] [gate_tests::sta_with corners_$ty.rpt [list {typ setup out} $ty {typ setup n1} 0.9 {slow setup out} $sl {slow setup n1} 0.9]]]
        if {![regexp {STA PASS: worst slack 0.010000 ns} $out]} { error "worst over corners is not 0.01: $out" }
    }} $ty $sl]
}
case "STA gate: a missing report fails" {
    gate_tests::sta [file join $gate_tests::T no_such.rpt]
}
case "STA gate: a report cut short (no final end) fails" {
    set t [gate_tests::slurp $gate_tests::base]
    gate_tests::sta [gate_tests::write cut_end.rpt [string range $t 0 [expr {[string last "\nend" $t]}]]]
}
case "STA gate: a report cut inside a line fails" {
    set t [gate_tests::slurp $gate_tests::base]
    gate_tests::sta [gate_tests::write cut_mid.rpt [string range $t 0 [expr {[string length $t] / 2}]]]
}
case "STA gate: a report without the slow corner's hold paths fails" {
    set t [gate_tests::slurp $gate_tests::base]
    regsub -all -line "^path\tslow\thold\t\[^\n\]*\n" $t "" t
    set out [gate_tests::sta [gate_tests::write no_hold.rpt $t]]
    if {![regexp {corner slow: no hold path} $out]} { error "not failed on the missing paths: $out" }
}
case "STA gate: a garbled slack fails" {
    gate_tests::sta [gate_tests::sta_with garbled.rpt {{typ setup out} 0.5abc}]
}
case "STA gate: one max transition violation at slow fails" {
    set t [string map [list "limit\tslow\tmax_slew\t0" "limit\tslow\tmax_slew\t1"] [gate_tests::slurp $gate_tests::base]]
    gate_tests::sta [gate_tests::write slew.rpt $t]
}
case "STA gate: one net over the max fanout at typ fails" {
    set t [string map [list "limit\ttyp\tfanout_pins\t0" "limit\ttyp\tfanout_pins\t1"] [gate_tests::slurp $gate_tests::base]]
    gate_tests::sta [gate_tests::write fanout.rpt $t]
}
case "STA gate: a driver without parasitics fails" {
    set t [string map [list "annotation\t0\t0" "annotation\t1\t0"] [gate_tests::slurp $gate_tests::base]]
    gate_tests::sta [gate_tests::write annot.rpt $t]
}

# --- STA script: a limit tightened in the SDC is caught on the routed block --------------------
case "STA: the routed block under an SDC with max transition 0.01 ns fails the STA gate" {
    set res [file join $gate_tests::B block orfs results swelk rowcells base]
    set sdc [gate_tests::slurp [file join $gate_tests::R blocks rowcells rowcells.sdc]]
    if {[regsub {set_max_transition [0-9.]+} $sdc {set_max_transition 0.01} sdc] != 1} { error "no max transition in the SDC" }
    set p [gate_tests::write tight.sdc $sdc]
    set rpt [file join $gate_tests::T tight_sta.rpt]
    file delete $rpt
    set envl [list BLOCK_NETLIST=[file join $res 6_final.v] BLOCK_SPEF=[file join $res 6_final.spef] BLOCK_TOP=rowcells \
        BLOCK_SDC=$p BLOCK_LIBDIR=[file join $gate_tests::R liberty] BLOCK_REPORT=$rpt]
    gate env {*}$envl sta -no_init -no_splash -exit [gate_tests::S block/sta.tcl]
    set out [gate_tests::sta $rpt]
    if {![regexp {max_slew violation} $out]} { error "not failed on max transition: $out" }
}

# --- STA script: drivers without parasitics --------------------------------------------------
# The routed block's SPEF with the parasitics of net hub (driven by c3/Y) taken out: that driver is
# counted, while the tie cells' outputs on no net are listed and not counted.
namespace eval gate_tests {
    proc sta_spef {name spef} {
        variable R; variable B; variable T
        set res [file join $B block orfs results swelk rowcells base]
        set rpt [file join $T $name.rpt]
        file delete $rpt
        exec env BLOCK_NETLIST=[file join $res 6_final.v] BLOCK_SPEF=$spef BLOCK_TOP=rowcells \
            BLOCK_SDC=[file join $R blocks rowcells rowcells.sdc] BLOCK_LIBDIR=[file join $R liberty] BLOCK_REPORT=$rpt \
            sta -no_init -no_splash -exit [S block/sta.tcl] > [file join $T $name.log] 2>@1
        return $rpt
    }
}
case "STA: the routed block with net hub's parasitics taken out of the SPEF fails the STA gate" {
    set spef [gate_tests::slurp [file join $gate_tests::B block orfs results swelk rowcells base 6_final.spef]]
    if {![regexp {(?n)^(\*\d+) hub$} $spef - id]} { error "no net hub in the SPEF's name map" }
    set i [string first "\n*D_NET $id " $spef]
    set j [expr {$i < 0 ? -1 : [string first "\n*END\n" $spef $i]}]
    if {$j < 0} { error "no D_NET $id in the SPEF" }
    set spef [string replace $spef $i [expr {$j + 5}] ""]
    set rpt [gate_tests::sta_spef no_hub [gate_tests::write no_hub.spef $spef]]
    set out [gate_tests::sta $rpt]
    if {![regexp {drivers without parasitics \(unannotated, partial\): 1 0} $out]} { error "not failed on the one driver: $out" }
}
case "STA: the outputs on no net (tie cells' unused outputs, CTS's dummy loads) are the only drivers left uncounted, and are listed" {
    set t [gate_tests::slurp [file join $gate_tests::B block sta.rpt]]
    if {![regexp {(?n)^# output pins on no net, without parasitics and not counted: (.*)$} $t - pins]} { error "sta.rpt does not list them" }
    # The routed netlist's swtie instances, each with one of HI and LO on a net: the other is the pin.
    set v [gate_tests::slurp [file join $gate_tests::B block orfs results swelk rowcells base 6_final.v]]
    set want {}
    foreach {- inst port} [regexp -all -inline {(?n)^ swtie (\S+) \(\.(HI|LO)\([^()]*\)\);$} $v] {
        lappend want $inst/[expr {$port eq "HI" ? "LO" : "HI"}]
    }
    if {![llength $want]} { error "no swtie with one output in the routed netlist" }
    # The clock tree's dummy loads (CTS's clkload<n>, an inverter whose output is on no net).
    foreach {- inst} [regexp -all -inline {(?n)^ swinv_1 (clkload\d+) \(\.A\([^()]*\)\);$} $v] { lappend want $inst/Y }
    if {[lsort $pins] ne [lsort $want]} { error "uncounted: $pins; the swtie outputs on no net: $want" }
    if {![regexp {(?n)^annotation\t0\t0$} $t]} { error "sta.rpt counts drivers without parasitics" }
    puts "      uncounted (on no net): $pins"
}

# --- DRC gate ---------------------------------------------------------------------------------
# The cells' gate (scripts/drc/gate.tcl; its cases on a missing, garbled or partial report are in
# tests/2_drc) on the block's report, and a front-end fault in the routed block.
source [file join [swelk::test::root] tests cases drc helpers.tcl]
namespace eval gate_tests {
    variable lyrdb [file join $B block drc 6_final_rowcells_full.lyrdb]
    proc drc {args} { return [fails_with {(?n)^DRC FAIL: } tclsh [S drc/gate.tcl] {*}$args] }
}
case "DRC gate: the block's lyrdb cut short fails" {
    set t [gate_tests::slurp $gate_tests::lyrdb]
    gate_tests::drc [gate_tests::write cut.lyrdb [string range $t 0 [expr {[string length $t] - 40}]]] rowcells
}
case "DRC gate: one violation in the block's lyrdb (just past zero) fails" {
    set t [gate_tests::slurp $gate_tests::lyrdb]
    set item "<item>\n   <tags/>\n   <category>'M1.b'</category>\n   <cell>rowcells</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value>\n   </values>\n  </item>\n"
    if {[regsub {<items>\s*</items>} $t "<items>\n  $item </items>" t] != 1} { error "the block's lyrdb has items already" }
    set out [gate_tests::drc [gate_tests::write one.lyrdb $t] rowcells]
    if {![regexp {rowcells: 1 violations: M1.b x1} $out]} { error "the rule is not named: $out" }
}
case "DRC gate: the block's lyrdb without one front-end rule category (Gat.a) fails, naming it" {
    set out [gate_tests::drc [drccase::without_categories $gate_tests::lyrdb [file join $gate_tests::T no_gat_a.lyrdb] Gat.a] rowcells]
    if {![regexp {(?n)did not run whole: 1 of its \d+ rule categories missing \(feol 1\): Gat\.a$} $out]} { error "not failed on Gat.a alone: $out" }
}
case "DRC gate: the block's lyrdb with Act.a described at 0.1 µm (a rule value other than the kit's) fails, naming it with both texts" {
    set r [file join $gate_tests::T act_a_0.1.lyrdb]
    exec $::env(PYTHON_EXE) [file join $gate_tests::R tests cases drc lyrdb_describe.py] $gate_tests::lyrdb $r Act.a "5.5. Act.a : Min. Activ width : 0.1 µm" 2>@1
    set out [gate_tests::drc $r rowcells]
    if {![regexp {(?n)^DRC FAIL: rowcells: the deck ran with other rule values or another deck: 1 of its \d+ rule categories described otherwise than the list \(feol 1\): Act\.a$} $out]
        || [string first {rowcells: Act.a ran as "5.5. Act.a : Min. Activ width : 0.1 µm", the list has "5.5. Act.a : Min. Activ width : 0.15 µm"} $out] < 0} {
        error "not failed on Act.a's description alone: $out"
    }
}
# The front-end fault of tests/patches/drc_feol_gat_d_cut.patch in every swinv_1 of the routed
# block: the block's merged GDS with cell swinv_1's content replaced by the damaged one's, through
# the block's DRC run (scripts/block/drc.tcl, two cores).
case "DRC fault: the front-end spacing cut of swinv_1 (rules Gat.d and Cnt.e) in the routed block is caught" {
    set d [swelk::test::work feol_cut]
    set cell [drccase::feol_fault_gds $d]
    set gds [file join $d 6_final.gds]
    exec $::env(PYTHON_EXE) [file join $gate_tests::R tests cases drc gds_damage.py] replace \
        [file join $gate_tests::B block orfs results swelk rowcells base 6_final.gds] $gds swinv_1 $cell 2>@1
    set ::env(KLAYOUT_HOME) [file join $d klayout_home]; file mkdir $::env(KLAYOUT_HOME)
    exec tclsh [gate_tests::S block/drc.tcl] $gds rowcells [file join $d drc] 2 2>@1
    set out [gate_tests::drc [file join $d drc 6_final_rowcells_full.lyrdb] rowcells]
    if {![regexp {(?n)rowcells: \d+ violations: (.*)$} $out - hits]} { error "no violations: $out" }
    if {[lsort [regexp -all -inline {\S+(?= x\d)} $hits]] ne {Cnt.e Gat.d}} { error "violations $hits, not Gat.d and Cnt.e only" }
    if {[string match "*did not run whole*" $out]} { error "the run left rules out: $out" }
    puts "      [lindex [split $out \n] 0]"
}

# --- LVS gate ---------------------------------------------------------------------------------
namespace eval gate_tests { variable lvslog [file join $B block lvs 6_final.log] }
case "LVS gate: a missing log fails" {
    gate_tests::fails_with {(?n)^LVS FAIL: no log} tclsh [gate_tests::S block/lvs_gate.tcl] [file join $gate_tests::T no_such.log]
}
case "LVS gate: a log cut short fails" {
    set t [gate_tests::slurp $gate_tests::lvslog]
    gate_tests::fails_with {(?n)^LVS FAIL: .*cut short} tclsh [gate_tests::S block/lvs_gate.tcl] [gate_tests::write cut.log [string range $t 0 [expr {[string first "Congratulations" $t] - 1}]]]
}
case "LVS gate: a log that says the netlists don't match fails" {
    set t [string map {"INFO : Congratulations! Netlists match." "ERROR : Netlists don't match"} [gate_tests::slurp $gate_tests::lvslog]]
    gate_tests::fails_with {(?n)^LVS FAIL: netlists don't match} tclsh [gate_tests::S block/lvs_gate.tcl] [gate_tests::write nomatch.log $t]
}
case "LVS gate: a run that ignored top-port mismatches fails" {
    set t [gate_tests::slurp $gate_tests::lvslog]
    if {[regsub {Selected IGNORE_TOP_PORTS_MISMATCH option: *\n} $t "Selected IGNORE_TOP_PORTS_MISMATCH option: true\n" t] != 1} { error "the log has no IGNORE_TOP_PORTS_MISMATCH line" }
    gate_tests::fails_with {(?n)^LVS FAIL: } tclsh [gate_tests::S block/lvs_gate.tcl] [gate_tests::write ignore.log $t]
}
