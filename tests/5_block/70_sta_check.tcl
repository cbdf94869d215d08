# The routed block's worst slacks, checked by an OpenSTA run that shares no script with the sign-off
# STA (scripts/block/sta_check.tcl against scripts/block/sta.tcl): its own SDC, written from the Swelk
# specification's §7 table (tests/cases/block/spec7.sdc, held to §7 here), the routed netlist and
# SPEF of this build, the committed Liberty files. Each corner's and side's worst slack must equal
# the slack of the block's figures table (scripts/block/figures.tcl, from sta.rpt; the README's
# table is held to it by 60_readme.tcl) to its printed digits. Damaged inputs must fail the check,
# and a slack one printed digit off, swapped corners or another constraint must fail the comparison.
package require swelk::table
source [file join [swelk::test::root] tests lib blocklib.tcl]
namespace eval stacheck_tests {
    namespace import ::swelk::blocktest::*
    variable R [swelk::test::root]
    variable D [block_dir]
    variable res [block_dir orfs results swelk rowcells base]
    variable spec [file normalize [file join $R .. shared spec swelk-specification.md]]
    variable sdc [file join $R tests cases block spec7.sdc]
    variable T [swelk::test::work stacheck]
    file mkdir $T
    proc S {name} { variable R; return [file join $R scripts block $name] }
    proc write {name text} { variable T; return [write_file [file join $T $name] $text] }
    # Each core corner with its committed Liberty file.
    proc corners {} {
        variable R
        set out {}
        foreach c [swelk::table::corners] { lappend out $c [file join $R liberty [swelk::table::corner $c liberty]] }
        return $out
    }
    # The check's command with the build's inputs, OVERRIDES (NAME VALUE ...) taking their place.
    proc run {{overrides {}}} {
        variable res; variable sdc
        set e [dict create CHECK_NETLIST [file join $res 6_final.v] CHECK_SPEF [file join $res 6_final.spef] \
            CHECK_TOP rowcells CHECK_SDC $sdc CHECK_CORNERS [corners]]
        dict for {k v} $overrides { if {$v eq "-"} { dict unset e $k } else { dict set e $k $v } }
        set envl {}
        dict for {k v} $e { lappend envl $k=$v }
        return [list env -u CHECK_NETLIST -u CHECK_SPEF -u CHECK_TOP -u CHECK_SDC -u CHECK_CORNERS {*}$envl \
            sta -no_init -no_splash -exit [S sta_check.tcl]]
    }
    # The check's slacks: "corner side" -> ns.
    proc slacks {out} {
        if {![regexp {(?n)^STA CHECK DONE$} $out]} { error "the check did not finish: $out" }
        set s [dict create]
        foreach {- c side v} [regexp -all -inline -line {^slack (\S+) (setup|hold) (\S+)$} $out] { dict set s "$c $side" $v }
        return $s
    }
    # The table's slacks as printed from the block folder DIR: "corner side" -> the printed value.
    proc table_slacks {dir} {
        variable R
        set t [exec tclsh [file join $R scripts block figures.tcl] $dir rowcells]
        set s [dict create]
        foreach {- side c v} [regexp -all -inline -line {^\| worst (setup|hold) slack, (\S+) \| (-?[0-9.]+) ns \|} $t] { dict set s "$c $side" $v }
        return $s
    }
    # Each table slack against the check's, rounded to the table's printed digits; the differences.
    proc compare {table check} {
        set bad {}
        foreach c [swelk::table::corners] {
            foreach side {setup hold} {
                set k "$c $side"
                if {![dict exists $table $k]} { lappend bad "the table has no $side slack at $c"; continue }
                if {![dict exists $check $k]} { lappend bad "the check gave no $side slack at $c"; continue }
                set p [dict get $table $k]
                set digits [expr {[string first . $p] < 0 ? 0 : [string length $p] - [string first . $p] - 1}]
                set mine [format %.${digits}f [dict get $check $k]]
                if {$mine eq "-[format %.${digits}f 0]"} { set mine [format %.${digits}f 0] }
                if {$mine ne $p} { lappend bad "$k: the table says $p ns, the check [dict get $check $k] ns" }
            }
        }
        return $bad
    }
}

case "STA check: the check's SDC equals the specification's §7 (sdc_check)" {
    gate tclsh [stacheck_tests::S sdc_check.tcl] $stacheck_tests::spec $stacheck_tests::sdc
}
case "STA check: an independent OpenSTA run gives the table's worst slacks at every corner, setup and hold" {
    gate tclsh [stacheck_tests::S sdc_check.tcl] $stacheck_tests::spec $stacheck_tests::sdc
    set check [stacheck_tests::slacks [gate {*}[stacheck_tests::run]]]
    set table [stacheck_tests::table_slacks $stacheck_tests::D]
    set bad [stacheck_tests::compare $table $check]
    if {[llength $bad]} { error [join $bad "; "] }
    dict for {k v} $check { puts [format "      %-11s table %s ns, check %s ns" $k [dict get $table $k] $v] }
}

# --- The comparison fails where it must -------------------------------------------------------
case "STA check: a table slack one printed digit off fails the comparison (each corner and side alone)" {
    set check [stacheck_tests::slacks [gate {*}[stacheck_tests::run]]]
    set table [stacheck_tests::table_slacks $stacheck_tests::D]
    dict for {k v} $table {
        set off [format %.3f [expr {$v + 0.001}]]
        set bad [stacheck_tests::compare [dict replace $table $k $off] $check]
        if {[llength $bad] != 1 || ![string match "$k: *" [lindex $bad 0]]} { error "$k at $off: $bad" }
    }
}
case "STA check: the corners' Liberty files swapped fail the comparison" {
    set c [stacheck_tests::corners]
    if {[llength $c] != 4} { error "not two core corners: $c" }
    lassign $c c1 l1 c2 l2
    set check [stacheck_tests::slacks [gate {*}[stacheck_tests::run [list CHECK_CORNERS [list $c1 $l2 $c2 $l1]]]]]
    set bad [stacheck_tests::compare [stacheck_tests::table_slacks $stacheck_tests::D] $check]
    if {![llength [lsearch -all -regexp $bad {hold: }]]} { error "swapped corners pass: $check" }
}
case "STA check: a hold uncertainty of 0.06 ns (not §7's) is refused by sdc_check and fails the comparison" {
    set t [stacheck_tests::slurp $stacheck_tests::sdc]
    if {[regsub {(?n)^set_clock_uncertainty 0.05 (.*)$} $t "set_clock_uncertainty -setup 0.05 \\1\nset_clock_uncertainty -hold 0.06 \\1" t] != 1} { error "no uncertainty line" }
    set p [stacheck_tests::write hold06.sdc $t]
    stacheck_tests::fails_with {(?n)^SDC FAIL: .*hold uncertainty} tclsh [stacheck_tests::S sdc_check.tcl] $stacheck_tests::spec $p
    set check [stacheck_tests::slacks [gate {*}[stacheck_tests::run [list CHECK_SDC $p]]]]
    set bad [stacheck_tests::compare [stacheck_tests::table_slacks $stacheck_tests::D] $check]
    foreach c [swelk::table::corners] {
        if {![llength [lsearch -all -glob $bad "$c hold: *"]]} { error "the hold slack at $c did not move: $bad" }
    }
}

# --- The check fails on damaged inputs ---------------------------------------------------------
case "STA check: a missing SPEF fails" {
    stacheck_tests::fails_with {(?n)^STA CHECK FAIL: no file} {*}[stacheck_tests::run [list CHECK_SPEF [file join $stacheck_tests::T no.spef]]]
}
case "STA check: a missing SDC fails" {
    stacheck_tests::fails_with {(?n)^STA CHECK FAIL: no file} {*}[stacheck_tests::run [list CHECK_SDC [file join $stacheck_tests::T no.sdc]]]
}
case "STA check: no corner given fails" {
    stacheck_tests::fails_with {(?n)^STA CHECK FAIL: CHECK_CORNERS is not set} {*}[stacheck_tests::run {CHECK_CORNERS -}]
}
case "STA check: a netlist cut short fails" {
    set t [stacheck_tests::slurp [file join $stacheck_tests::res 6_final.v]]
    set p [stacheck_tests::write cut.v [string range $t 0 [expr {[string length $t] * 2 / 3}]]]
    stacheck_tests::fails_with {(?n)^STA CHECK FAIL: .*cut short} {*}[stacheck_tests::run [list CHECK_NETLIST $p]]
}
case "STA check: the SPEF with net hub's parasitics taken out fails" {
    set spef [stacheck_tests::slurp [file join $stacheck_tests::res 6_final.spef]]
    if {![regexp {(?n)^(\*\d+) hub$} $spef - id]} { error "no net hub in the SPEF's name map" }
    set i [string first "\n*D_NET $id " $spef]
    set j [expr {$i < 0 ? -1 : [string first "\n*END\n" $spef $i]}]
    if {$j < 0} { error "no D_NET $id in the SPEF" }
    set p [stacheck_tests::write no_hub.spef [string replace $spef $i [expr {$j + 5}] ""]]
    stacheck_tests::fails_with {(?n)^STA CHECK FAIL: corner \S+: net hub has no parasitics} {*}[stacheck_tests::run [list CHECK_SPEF $p]]
}
case "STA check: an SDC without a clock fails" {
    set t [stacheck_tests::slurp $stacheck_tests::sdc]
    set t [regsub -all -line {^.*(clk|clock).*$} $t ""]
    set p [stacheck_tests::write noclock.sdc $t]
    stacheck_tests::fails_with {(?n)^STA CHECK FAIL: } {*}[stacheck_tests::run [list CHECK_SDC $p]]
}

# --- Planted bugs in copies of the check (tests/patches/) -------------------------------------------
namespace eval stacheck_tests {
    # A copy of scripts/block/sta_check.tcl with PATCH applied; the command that runs it.
    proc planted {patch} {
        variable R; variable T
        set d [file join $T [file rootname $patch]]
        file delete -force $d
        file mkdir [file join $d scripts block]
        file copy [file join $R scripts block sta_check.tcl] [file join $d scripts block sta_check.tcl]
        swelk::test::apply_patch $d $patch
        set cmd [run]
        return [lreplace $cmd end end [file join $d scripts block sta_check.tcl]]
    }
}
case "STA check: the SPEF read under a name of its own (planted) fails the check" {
    stacheck_tests::fails_with {(?n)^STA CHECK FAIL: corner \S+: net \S+ has no parasitics} {*}[stacheck_tests::planted sta_check_spef_named.patch]
}
case "STA check: the SPEF read once for all corners (planted) fails the comparison" {
    set check [stacheck_tests::slacks [gate {*}[stacheck_tests::planted sta_check_spef_once.patch]]]
    set bad [stacheck_tests::compare [stacheck_tests::table_slacks $stacheck_tests::D] $check]
    if {![llength $bad]} { error "the planted check agrees with the table: $check" }
    puts "      [join $bad {; }]"
}
