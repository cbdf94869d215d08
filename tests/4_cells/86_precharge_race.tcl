# The precharge-race study of swtspcn_1 (Swelk specification, §8.1) and two faults of §9 on it.
# Gates: scripts/study/precharge_race.tcl (the sweep on the extracted netlist and on its unkept
# variant, the verdict) and scripts/study/precharge_race_check.tcl (the committed report
# reports/precharge_race.md re-read: sections, rows, verdicts). Cases:
#  - the study at typ and at slow passes, and agrees with the committed report (item
#    study.precharge_race); the committed report holds together;
#  - §9, planted patch: the keeper's feedback node cut (tests/patches/keeper_cut.patch) in a copy of
#    the layout source, drawn and extracted on its own: the slow-edge test fails on it (item
#    patch.keeper_cut);
#  - §9, inputs swapped (tests/patches/lvs_inputs_swapped.patch, caught by LVS in tests/3_lvs): the
#    extracted copy's simulation against the model, as measured (it passes: that check does not
#    catch the swap; no item), and the independent bench's setup and hold search on the same copy
#    against the Liberty, which fails (item fault.lvs.inputs_swapped);
#  - missing or garbled inputs (netlists, a case not set up, an unparsed measurement, reports) fail;
#  - the judging procedures on planted excursions just past and just inside 10 % of VDD at each
#    rail and each way, a verdict with one corner failing, and the worst case and greatest excursion
#    picked from unequal inputs in both orders.
# Copies and run folders go to each case's run folder.
source [file join [swelk::test::root] tests cases bench helpers.tcl]
# The study's procedures (race::*); sourced, the script runs nothing.
source [file join [swelk::test::root] scripts study precharge_race.tcl]

namespace eval racetest {
    variable report [file join [swelk::test::root] reports precharge_race.md]
    variable netlist [file join [swelk::test::build] pex swtspcn_1 swtspcn_1_pex.spice]
    variable work [benchtest::dir precharge_race]
}

proc racetest::committed {} { variable report; return [benchtest::readfile $report] }
proc racetest::copy {name text} { variable work; return [benchtest::writefile [file join $work $name.md] $text] }
proc racetest::check {file} { return [list study/precharge_race_check.tcl -report $file] }

# The Sweep rows of a report's text at CORNER: {slope unkept kept} each (percent of VDD).
proc racetest::sweep {text corner} {
    set out {}
    foreach l [split $text "\n"] {
        if {[regexp "^\\| $corner \\| (\[0-9.\]+) \\| (\[0-9.\]+) \\| \\w+ \\| (\[0-9.\]+) \\| \\w+ \\|\$" $l -> s u k]} { lappend out [list $s $u $k] }
    }
    if {![llength $out]} { error "no Sweep rows at $corner" }
    return $out
}
proc racetest::verdict_row {text corner} {
    if {![regexp -line "^\\| $corner \\| (\\S+) \\| (\\S+) \\| (\\S+) \\| (\\S+) \\| (PASS|FAIL) \\|\$" $text -> f c k s v]} { error "no Verdict row at $corner" }
    return [list $f $c $k $s $v]
}

# A layout copy of swtspcn_1 with PATCH applied, drawn and extracted in DIR; returns its netlist.
proc racetest::damaged_netlist {dir patch} {
    set tree [swelk::test::copy_tree [file join $dir tree]]
    swelk::test::apply_patch $tree $patch
    set b [file join $dir build]
    swelk::test::build_layout $tree swtspcn_1 [file join $b cells swtspcn_1 layout]
    set magic "magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]"
    if {[catch {exec env BUILD=$b SWELK_MAGIC=$magic tclsh [file join $tree scripts pex extract.tcl] swtspcn_1 2>@1} msg]} {
        error "the damaged copy did not extract: $msg"
    }
    return [file join $b pex swtspcn_1 swtspcn_1_pex.spice]
}

# ---------------------------------------------------------------------------------------------
# The study.
foreach corner {typ slow} {
    case "precharge race: the study at $corner passes (the unkept variant fails, swtspcn_1 holds at that slope and faster) and agrees with the committed report" -items {study.precharge_race} [string map [list @C@ $corner] {
        set d [benchtest::dir study_@C@]
        set out [benchtest::passes study/precharge_race.tcl -corners @C@ -run [file join $d run] -out [file join $d report.md] -draw 0]
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL|precharge_race: \d+ runs)}] "\n"]
        set new [benchtest::readfile [file join $d report.md]]
        set old [racetest::committed]
        lassign [racetest::verdict_row $new @C@] f1 c1 - - v1
        lassign [racetest::verdict_row $old @C@] f0 c0 - - v0
        if {$v0 ne "PASS"} { error "the committed report's verdict at @C@ is $v0" }
        if {$f1 != $f0 || $c1 ne $c0 || $v1 ne $v0} { error "this run: first failing slope $f1 ns ($c1), $v1; committed report: $f0 ns ($c0), $v0 (make precharge-race-update)" }
        set a [racetest::sweep $new @C@]; set b [racetest::sweep $old @C@]
        if {[llength $a] != [llength $b]} { error "this run has [llength $a] slopes at @C@, the committed report [llength $b]" }
        foreach r $a r0 $b {
            lassign $r s u k; lassign $r0 s0 u0 k0
            if {$s != $s0 || abs($u - $u0) > 0.5 || abs($k - $k0) > 0.5} { error "at @C@ $s ns this run gives $u / $k % of VDD, the committed report at $s0 ns $u0 / $k0 % (within 0.5 % of VDD asked)" }
        }
    }]
}

case "precharge race: the committed report holds together (sections, rows, verdicts)" {
    puts [string trim [benchtest::passes {*}[racetest::check $racetest::report]]]
}

# ---------------------------------------------------------------------------------------------
# §9: the keeper's feedback node cut.
case "planted patch: swtspcn_1's keeper feedback cut (keeper_cut.patch), its extracted copy fails the slow-edge test" -items {patch.keeper_cut} {
    set d [benchtest::dir keeper_cut]
    set t0 [clock milliseconds]
    set n [racetest::damaged_netlist $d keeper_cut.patch]
    set t1 [clock milliseconds]
    # The cut is where the patch says: the copy has no feedback inverter from qb onto qi.
    lassign [race::subckt $n swtspcn_1] head body
    if {![catch {race::feedback_devices $body} msg] || ![string match "*0 PMOS with its gate on qb between qi and VDD*" $msg]} {
        error "the cut copy still has the keeper's feedback onto qi: $msg"
    }
    set out [benchtest::fails {"FAIL typ swtspcn_1 holds:*"} study/precharge_race.tcl -netlist $n -unkept_from $racetest::netlist \
                 -corners typ -run [file join $d run] -out [file join $d report.md] -draw 0]
    set t2 [clock milliseconds]
    puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL)}] "\n"]
    puts [format "layout and extraction %.1f s, the study at typ %.1f s" [expr {($t1 - $t0) / 1000.0}] [expr {($t2 - $t1) / 1000.0}]]
}

# ---------------------------------------------------------------------------------------------
# §9: A and B swapped in the layout. LVS catches it (tests/3_lvs/10_lvs.tcl). Measured here: the
# extracted copy against the model (scripts/pex/latch_against_model.tcl) at typ passes, so the
# simulation does not catch it; its A->Q and B->Q delays come out in the other order than the
# model's (A's device is then the lower one of the stack).
case "inputs swapped (lvs_inputs_swapped.patch): the extracted copy's simulation against the model at typ does not catch it (measured; LVS does)" {
    set d [benchtest::dir swapped]
    set n [racetest::damaged_netlist $d lvs_inputs_swapped.patch]
    set out [benchtest::passes pex/latch_against_model.tcl -cell swtspcn_1 -corners typ -netlist $n -run [file join $d sim]]
    set del {}
    foreach p {A B} {
        if {![regexp -line "^PASS typ $p->Q rise delay \\(step \\d+\\): netlist (\\S+) ps, model (\\S+) ps" $out -> sn mo]} { error "no $p->Q delay line: $out" }
        dict set del $p [list $sn $mo]
        puts "typ $p->Q rise: swapped copy $sn ps, model $mo ps ([format %+.2f [expr {100.0 * ($sn - $mo) / $mo}]] %, limit 5 % or 2 ps)"
    }
    lassign [dict get $del A] an am; lassign [dict get $del B] bn bm
    if {!($am < $bm)} { error "the model's A->Q ($am ps) is not the faster of the two (B->Q $bm ps)" }
    if {!($an > $bn)} { error "the swapped copy's A->Q ($an ps) is not the slower (B->Q $bn ps): the copy does not behave as swapped" }
}

# The same fault in simulation against the Liberty: the independent bench's own setup and hold
# search (scripts/bench/latch_search.tcl) on the swapped copy's extraction, pin A at the constraint
# tables' first point at typ. A's device is then the lower one of the stack, whose setup and hold
# are B's: each past §10's limit of A's Liberty entry (at commit a8d4dbb, the copy's greater over
# the two clock histories against the Liberty of that commit: setup_falling 0.2339 ns against
# 0.2178, hold_falling -0.2180 against -0.2038, setup_rising -0.0348 against -0.0430, hold_rising
# 0.0568 against 0.0673). The case prints the bench's lines, so that its log gives the copy's
# figures of the run. The good extraction passes the same checks
# (tests/4_cells/44_resim_latch_search.tcl).
case "inputs swapped (lvs_inputs_swapped.patch): the independent bench's setup and hold search on the extracted copy fails pin A's four constraints at typ (simulation catches it)" -items {fault.lvs.inputs_swapped} {
    set d [benchtest::dir swapped_search]
    set n [racetest::damaged_netlist $d lvs_inputs_swapped.patch]
    set out [benchtest::fails {"FAIL typ A setup_falling *" "FAIL typ A hold_falling *" "FAIL typ A setup_rising *" "FAIL typ A hold_rising *"} \
        bench/latch_search.tcl -cell swtspcn_1 -corners typ -checks setup_hold -pins A -points {{A 0.0186 0.0186}} -netlist $n -run [file join $d search]]
    puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(FAIL|NOTE) }] "\n"]
}

# ---------------------------------------------------------------------------------------------
# Missing or garbled inputs.
case "precharge race: a missing netlist, a missing netlist to remove the keeper from, a netlist cut short or with other pins stop the study" {
    set d [benchtest::dir inputs]
    set none [file join $d none.spice]
    foreach args [list [list -netlist $none] [list -unkept_from $none]] {
        benchtest::fails ERROR study/precharge_race.tcl {*}$args -corners typ -slopes 5 -run [file join $d run] -out [file join $d r.md] -draw 0
    }
    set t [benchtest::readfile $racetest::netlist]
    set cut [benchtest::writefile [file join $d cut.spice] [string range $t 0 [expr {[string first ".ends" $t] - 1}]]]
    benchtest::fails ERROR study/precharge_race.tcl -netlist $cut -corners typ -slopes 5 -run [file join $d run_cut] -out [file join $d r.md] -draw 0
    benchtest::fails ERROR study/precharge_race.tcl -unkept_from $cut -corners typ -slopes 5 -run [file join $d run_cut2] -out [file join $d r.md] -draw 0
    set pins [benchtest::writefile [file join $d pins.spice] [regsub -nocase {\.subckt swtspcn_1 CLK } $t ".subckt swtspcn_1 CK "]]
    lassign [benchtest::run study/precharge_race.tcl -netlist $pins -unkept_from $racetest::netlist -corners typ -slopes 5 -run [file join $d run_pins] -out [file join $d r.md] -draw 0] rc out
    if {!$rc || ![string match "*the study drives CLK A B Q VDD VSS*" $out]} { error "other pins did not stop the study: $out" }
}
case "precharge race: a netlist without the keeper's feedback inverter (the unkept variant itself) cannot give an unkept variant: it stops" {
    set d [benchtest::dir nokeeper]
    set u [file join $d unkept.spice]
    race::write_unkept $racetest::netlist swtspcn_1 $u
    set n [benchtest::writefile [file join $d nokeeper.spice] [string map {swtspcn_1_unkept swtspcn_1} [benchtest::readfile $u]]]
    lassign [benchtest::run study/precharge_race.tcl -unkept_from $n -corners typ -slopes 5 -run [file join $d run] -out [file join $d r.md] -draw 0] rc out
    if {!$rc || ![string match "*ERROR*0 PMOS with its gate on qb*" $out]} { error "a netlist without the keeper did not stop the study: $out" }
}
case "precharge race: a netlist whose Q is not at the case's rail before the edge (Q and qb swapped) stops the study: not set up" {
    set d [benchtest::dir notset]
    set t [benchtest::readfile $racetest::netlist]
    # The port Q on the net qb, the old Q net renamed Qold: Q then sits at the other rail.
    set t [regsub -all {(^|[\s])Q(\.[tn][0-9]+)?(?=[\s]|$)} $t "\\1Qold\\2"]
    set t [regsub -all {(^|[\s])qb(\.[tn][0-9]+)?(?=[\s]|$)} $t "\\1Q\\2"]
    set t [regsub -nocase -line {^(\.subckt swtspcn_1 CLK A B )Qold( VDD VSS)} $t "\\1Q\\2"]
    set n [benchtest::writefile [file join $d notset.spice] $t]
    lassign [benchtest::run study/precharge_race.tcl -netlist $n -unkept_from $racetest::netlist -corners typ -slopes 5 -run [file join $d run] -out [file join $d r.md] -draw 0] rc out
    if {!$rc || ![string match "*the case is not set up*" $out]} { error "a latch off its rail before the edge did not stop the study: $out" }
}
case "precharge race: a failed ngspice run (a device of no model) stops the study" {
    set d [benchtest::dir ngfail]
    set t [benchtest::readfile $racetest::netlist]
    # The first NMOS of the netlist (whatever its name) given a model that does not exist.
    if {![regsub -line {^(X\d+ .*) sg13_lv_nmos } $t {\1 no_such_model } t]} { error "no NMOS in $racetest::netlist" }
    set n [benchtest::writefile [file join $d bad.spice] $t]
    benchtest::fails ERROR study/precharge_race.tcl -netlist $n -unkept_from $racetest::netlist -corners typ -slopes 5 -run [file join $d run] -out [file join $d r.md] -draw 0
}
case "precharge race: an unparsed or missing measurement is an error, never a pass" {
    set d [benchtest::dir unparsed]
    set u [file join $d unkept.spice]
    race::write_unkept $racetest::netlist swtspcn_1 $u
    # ngspice's output as the runner returns it, with every measurement at a rail but one: first
    # garbled (nan), then missing.
    set vdd [swelk::table::corner typ vdd]
    set log {}
    foreach {name edge rail - - -} $race::cases {
        foreach q [list qk_$name qu_$name] {
            foreach k {pre min max} { lappend log "${q}_$k = [expr {$rail * $vdd}]" }
        }
    }
    foreach {tag bad} {garbled "qk_rise_q1_min = nan" missing ""} {
        set l [lsearch -inline -all -not -glob $log "qk_rise_q1_min =*"]
        if {$bad ne ""} { lappend l $bad }
        proc ::bench::ngspice {dir name} [list return [join $l "\n"]]
        if {![catch {race::run [file join $d $tag] typ 5 $racetest::netlist $u} msg]} { error "a $tag measurement gave a result: $msg" }
        if {![string match "*no measurement 'qk_rise_q1_min'*" $msg]} { error "a $tag measurement stopped the run for another reason: $msg" }
        puts "$tag: $msg"
    }
}

# The check of the report, on copies of the committed report.
case "precharge race check: a missing report, a missing section, a garbled row stop it" {
    set text [racetest::committed]
    benchtest::fails ERROR {*}[racetest::check [file join $racetest::work none.md]]
    foreach sec {Sweep Verdict Cases} {
        set t [string map [list "## $sec\n" "## Removed\n"] $text]
        benchtest::fails ERROR {*}[racetest::check [racetest::copy nosec_$sec $t]]
    }
    set t [regsub -line {^(\| typ \| 5 \| )[0-9.]+} $text {\1lots}]
    if {$t eq $text} { error "no Sweep row at typ 5 ns to garble" }
    benchtest::fails ERROR {*}[racetest::check [racetest::copy garbled $t]]
    set t [regsub -line {^(\| slow \| 1 \| [^\n]*) \|$} $text {\1}]
    benchtest::fails ERROR {*}[racetest::check [racetest::copy unclosed $t]]
    benchtest::fails ERROR {*}[racetest::check [racetest::copy cut [string range $text 0 [expr {[string first "## Verdict" $text] + 20}]]]]
}
case "precharge race check: no commit, a listed slope removed, a turned verdict, a wrong first slope, a wrong Overall fail" {
    set text [racetest::committed]
    benchtest::fails {"FAIL report: names the commit*"} {*}[racetest::check [racetest::copy nocommit [regsub {at\s+commit [0-9a-f]+} $text "at some time"]]]
    set lines [split $text "\n"]
    set k [lsearch -glob $lines "| typ | 0.2 |*"]
    if {$k < 0} { error "no row typ 0.2 ns" }
    benchtest::fails {"FAIL typ slopes:*"} {*}[racetest::check [racetest::copy noslope [join [lreplace $lines $k $k] "\n"]]]
    lassign [racetest::verdict_row $text typ] f c k s v
    set t [string map [list "| typ | $f | $c | $k | $s | $v |" "| typ | $f | $c | $k | $s | FAIL |"] $text]
    benchtest::fails {"FAIL typ verdict:*"} {*}[racetest::check [racetest::copy turned $t]]
    set t [string map [list "| typ | $f | $c | $k | $s | $v |" "| typ | 45 | $c | $k | $s | $v |"] $text]
    benchtest::fails {"FAIL typ verdict:*"} {*}[racetest::check [racetest::copy first $t]]
    benchtest::fails {"FAIL overall:*"} {*}[racetest::check [racetest::copy overall [string map {"Overall: PASS" "Overall: FAIL"} $text]]]
}
case "precharge race check: the unkept excursion at the first failing slope written as 9.99 % (inside the limit) moves the first slope: fails" {
    set text [racetest::committed]
    lassign [racetest::verdict_row $text slow] f
    set t [regsub -line "^(\\| slow \\| $f \\| )\[0-9.\]+" $text {\19.99}]
    benchtest::fails {"FAIL slow verdict:*"} {*}[racetest::check [racetest::copy inside $t]]
}

# ---------------------------------------------------------------------------------------------
# Judging, on planted values.
case "precharge race judge: excursions of 9.9 % of VDD pass and 10.1 % fail, at each rail, each way, at both corners' VDD" {
    foreach corner {typ slow} {
        set vdd [swelk::table::corner $corner vdd]
        foreach {what rail vmin vmax} [list \
            "Q = 1 dips below VDD" 1 {$vdd * (1 - F)} {$vdd} \
            "Q = 1 overshoots VDD" 1 {$vdd} {$vdd * (1 + F)} \
            "Q = 0 rises above VSS" 0 {0.0} {$vdd * F} \
            "Q = 0 undershoots VSS" 0 {-$vdd * F} {0.0}] {
            foreach {f want} {0.099 0 0.101 1} {
                set lo [expr [string map [list F $f] $vmin]]
                set hi [expr [string map [list F $f] $vmax]]
                set e [race::excursion $lo $hi $rail $vdd]
                if {abs($e - $f) > 1e-9} { error "$corner, $what by $f of VDD: excursion $e" }
                if {[race::fails $e] != $want} { error "$corner, $what by $f of VDD: fails [race::fails $e], $want expected" }
            }
        }
    }
}
case "precharge race judge: the worst case is the greatest excursion, whatever the order of the cases" {
    set a {fall_q1_a0 0.03}; set b {rise_q1 0.51}; set c {fall_q0 0.0004}
    foreach order [list [list $a $b $c] [list $c $b $a] [list $b $a $c]] {
        if {[race::worst $order] ne $b} { error "worst of {$order}: [race::worst $order]" }
    }
}
case "precharge race judge: the verdict's first failing slope is the fastest and the latch judged is held at it and every faster slope, rows in both orders" {
    # slope, unkept, kept. The unkept variant fails at 5 and 45 ns; the latch judged's greatest
    # excursion up to 5 ns is 0.08 at 1 ns; past 5 ns it fails (not judged).
    set rows {{0.05 0.02 0.05} {1 0.03 0.08} {5 0.9 0.01} {45 0.95 0.5}}
    foreach r [list $rows [lreverse $rows]] {
        set v [race::verdict $r]
        if {[dict get $v first] != 5 || [dict get $v worst_kept] ne {1 0.08} || ![dict get $v pass]} { error "verdict of {$r}: $v" }
    }
    # The latch judged just past the limit at the first failing slope fails, just inside passes.
    foreach {k want} {0.101 0 0.099 1} {
        foreach r [list [list {1 0.02 0.01} [list 5 0.5 $k]] [list [list 5 0.5 $k] {1 0.02 0.01}]] {
            set v [race::verdict $r]
            if {[dict get $v pass] != $want} { error "kept $k at the first failing slope: $v" }
        }
    }
    # The unkept variant just inside the limit everywhere: no failing slope, no pass.
    set v [race::verdict {{1 0.099 0.0} {45 0.0999 0.0}}]
    if {[dict get $v first] ne "" || [dict get $v pass]} { error "an unkept variant that never fails: $v" }
    # The unkept variant just past it at the slowest slope only: that is the first.
    set v [race::verdict {{1 0.099 0.0} {45 0.101 0.0}}]
    if {[dict get $v first] != 45 || ![dict get $v pass]} { error "an unkept variant failing at 45 ns only: $v" }
}
case "precharge race judge: one corner failing and the other passing fails the study, each way" {
    set good [race::verdict {{1 0.02 0.01} {5 0.5 0.02}}]
    set bad [race::verdict {{1 0.02 0.2} {5 0.5 0.02}}]
    if {![race::overall [dict create typ $good slow $good]]} { error "two passing corners fail" }
    if {[race::overall [dict create typ $bad slow $good]] || [race::overall [dict create typ $good slow $bad]]} { error "a failing corner passed" }
}
