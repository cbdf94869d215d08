# The stated DC test of the cells with no logic (Swelk specification, §6.4): swtap and the fill
# cells on their extracted netlists ($BUILD/pex/<cell>/<cell>_pex.spice, "make pex") at typ and slow.
# Gate: scripts/pex/dc.tcl. Its limit, with its reason (stated there and printed by it): the
# current drawn from VDD at the corner's VDD is below 1 pA, because a tap or fill cell holds no device
# between its rails and 1 pA lies below the off current of a single minimum NMOS at either corner.
# Damaged netlist copies (tests/cases/bench/dc_faults.tsv) go to each case's run folder.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval dctest {
    variable work [benchtest::dir dc]
}

foreach c [concat [swelk::table::cellnames tap] [swelk::table::cellnames fill]] {
    case "DC test of $c at typ and slow: current from VDD to VSS below 1 pA" -items [list cell.$c.dc] [string map [list @C@ $c] {
        set out [benchtest::passes pex/dc.tcl -cell @C@ -run [file join $dctest::work @C@]]
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|bench_dc: @C@)}] "\n"]
    }]
}

# Planted DC paths in a copy of swfill_2's netlist: each must fail exactly at the corners listed.
foreach r [swelk::table::records [file join [swelk::test::root] tests cases bench dc_faults.tsv]] {
    dict with r {}
    set title [expr {$fail eq "" ? "passes at both corners" : "fails at $fail only"}]
    case "DC gate: $name ($why) $title" [list apply {{name line fail} {
        set src [file join [swelk::test::build] pex swfill_2 swfill_2_pex.spice]
        set t [benchtest::readfile $src]
        set k [string first ".ends" $t]
        if {$k < 0} { error "$src has no .ends" }
        set n [benchtest::writefile [file join $dctest::work $name.spice] "[string range $t 0 [expr {$k - 1}]]$line\n[string range $t $k end]"]
        set args [list pex/dc.tcl -cell swfill_2 -netlist $n -run [file join $dctest::work $name]]
        if {$fail eq ""} { benchtest::passes {*}$args; return }
        set pats {}
        foreach c $fail { lappend pats "FAIL $c:*" }
        set out [benchtest::fails $pats {*}$args]
        foreach c [swelk::table::corners] {
            if {$c ni $fail && ![string match "*\nPASS $c:*" "\n$out"]} { error "$c did not pass: $out" }
        }
    }} $name $line $fail]
}

case "DC gate: a missing netlist fails" {
    benchtest::fails ERROR pex/dc.tcl -cell swtap -netlist [file join $dctest::work none.spice] -run [file join $dctest::work none]
}
case "DC gate: a netlist that ngspice cannot run (cut before .ends) fails" {
    set t [benchtest::readfile [file join [swelk::test::build] pex swtap swtap_pex.spice]]
    set n [benchtest::writefile [file join $dctest::work cut.spice] [string range $t 0 [expr {[string first ".ends" $t] - 1}]]]
    benchtest::fails ERROR pex/dc.tcl -cell swtap -netlist $n -run [file join $dctest::work cut]
}
case "DC gate: a netlist whose rails are one net (VDD shorted to VSS) fails" {
    set t [benchtest::readfile [file join [swelk::test::build] pex swtap swtap_pex.spice]]
    set k [string first ".ends" $t]
    set n [benchtest::writefile [file join $dctest::work short.spice] "[string range $t 0 [expr {$k - 1}]]Rshort VDD VSS 0.1\n[string range $t $k end]"]
    benchtest::fails {"FAIL typ:*" "FAIL slow:*"} pex/dc.tcl -cell swtap -netlist $n -run [file join $dctest::work short]
}
