# The independent bench on the latch swtspcn_1 (Swelk specification, §6.6; limits of §10: an arc
# within 5 % or 2 ps, whichever is larger; an input pin's capacitance within 20 % of its
# delay-equivalent capacitance): every Liberty entry type but setup, hold and pulse width (those:
# tests/4_cells/44_resim_latch_search.tcl) against the bench's own runs (bench/latch_entries.tcl),
# gate scripts/bench/resim.tcl on the committed Liberty and $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice.
# Damaged Liberty copies are made in each case's run folder from the committed files; a case that
# damages one entry runs only the check of that entry (-checks, -points ref where one point shows it).
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval lrt {
    variable work [benchtest::dir resim_latch]
    # The nominal runs' output, by corner.
    variable nominal [dict create]
    variable cell swtspcn_1
}

proc lrt::expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }
proc lrt::gate {name args} {
    variable work; variable cell
    return [list bench/resim.tcl -cell $cell -run [file join $work $name] {*}$args]
}
proc lrt::nominal_case {corner} { return "independent bench: every Liberty entry type of swtspcn_1 at $corner but setup, hold and pulse width against its own simulation" }
proc lrt::nominal_out {corner} {
    variable nominal
    if {![dict exists $nominal $corner]} { error "no nominal run at $corner" }
    return [dict get $nominal $corner]
}

# The span of the first group KIND ("timing", "internal_power") of output pin Q whose related_pin is
# RELATED, in the cell's text SUB; CMD (a command prefix taking and returning text) is applied to it.
proc lrt::in_group {kind related cmd sub} {
    set p [string first "pin (Q)" $sub]
    if {$p < 0} { error "no pin (Q)" }
    set pos $p
    while {[regexp -start $pos -indices "\\m$kind \\(\\) \\x7b" $sub m]} {
        set s [lindex $m 0]
        set depth 0; set e -1
        for {set i [lindex $m 1]} {$i < [string length $sub]} {incr i} {
            set ch [string index $sub $i]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} { set e $i; break } }
        }
        if {$e < 0} { error "unclosed $kind group" }
        set g [string range $sub $s $e]
        if {[regexp "related_pin : \"$related\";" $g]} {
            set new [{*}$cmd $g]
            if {$new eq $g} { error "the edit changed nothing" }
            return "[string range $sub 0 [expr {$s - 1}]]$new[string range $sub [expr {$e + 1}] end]"
        }
        set pos [expr {$e + 1}]
    }
    error "no $kind group of Q related to $related"
}

# CMD applied to the span of input pin PIN (from "pin (PIN)" to the next pin group) of SUB.
proc lrt::in_pin {pin cmd sub} {
    set p [string first "pin ($pin)" $sub]
    if {$p < 0} { error "no pin ($pin)" }
    set e [string first "\n    pin (" $sub [expr {$p + 1}]]
    if {$e < 0} { set e [string length $sub] }
    set g [string range $sub $p [expr {$e - 1}]]
    set new [{*}$cmd $g]
    if {$new eq $g} { error "the edit changed nothing" }
    return "[string range $sub 0 [expr {$p - 1}]]$new[string range $sub $e end]"
}

# A Liberty copy with EDITS: a list of {corner cmd} with cmd applied to swtspcn_1's span.
proc lrt::copy {name edits} {
    variable cell
    set e {}
    foreach x $edits { lassign $x c cmd; lappend e [list $c [list benchtest::in_cell $cell $cmd]] }
    return [benchtest::libcopy $name $e]
}

# The bench's value ("bench X ps" or "bench X pF"/"pJ"/"pW") of the nominal line matching PATTERN.
proc lrt::bench_value {out pattern} {
    foreach l [split $out "\n"] {
        if {[string match $pattern $l] && [regexp {bench ([-0-9.eE+]+) (ps|pF|pJ|pW)} $l -> v u]} {
            return [expr {$u eq "ps" ? $v / 1000.0 : $v}]
        }
    }
    error "no line '$pattern' with a bench value"
}

# ---------------------------------------------------------------------------------------------
foreach corner {typ slow} {
    case [lrt::nominal_case $corner] -items {cell.swtspcn_1.resim liberty.pin_capacitance} [string map [list @C@ $corner] {
        set out [benchtest::passes {*}[lrt::gate nominal_@C@ -corners @C@ -checks entries]]
        dict set lrt::nominal @C@ $out
        keep lrt::nominal
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|NOTE)}] "\n"]
    }]
}

case "independent bench on a latch: the least and the greatest of unequal values, in both orders" {
    source [file join [swelk::test::root] bench latch_entries.tcl]
    foreach xs {{0.3 1.1 0.7} {0.7 1.1 0.3} {1.1 0.3 0.7}} {
        lrt::expect {[bench::lent::least $xs] == 0.3} "least of {$xs} is [bench::lent::least $xs]"
        lrt::expect {[bench::lent::greatest $xs] == 1.1} "greatest of {$xs} is [bench::lent::greatest $xs]"
    }
    foreach xs {{-0.02 0.01} {0.01 -0.02}} {
        lrt::expect {[bench::lent::least $xs] == -0.02 && [bench::lent::greatest $xs] == 0.01} "least/greatest of {$xs}"
    }
    lrt::expect {[catch {bench::lent::least {}}] && [catch {bench::lent::greatest {}}]} "no values did not fail"
    lrt::expect {[catch {bench::lent::greatest {0.1 x}}]} "a non-number did not fail"
}

# ---------------------------------------------------------------------------------------------
# Delays and transitions of the clock arc.
case "independent bench on a latch: CLK->Q cell_rise halved at typ fails (Swelk specification, §9: a Liberty delay halved)" {
    set d [lrt::copy halved [list [list typ [list lrt::in_group timing CLK [list benchtest::scale_table cell_rise 0.5]]]]]
    benchtest::fails {"FAIL typ CLK->Q cell_rise *"} {*}[lrt::gate halved -corners typ -checks arc -libdir $d]
}
case "independent bench on a latch: CLK->Q cell_fall doubled at slow fails" {
    set d [lrt::copy doubled [list [list slow [list lrt::in_group timing CLK [list benchtest::scale_table cell_fall 2.0]]]]]
    benchtest::fails {"FAIL slow CLK->Q cell_fall *"} {*}[lrt::gate doubled -corners slow -checks clock -points ref -libdir $d]
}
case "independent bench on a latch: CLK->Q cell_rise and cell_fall swapped at typ fail both" {
    set d [lrt::copy swap_delay [list [list typ [list lrt::in_group timing CLK [list benchtest::swap_groups cell_rise cell_fall]]]]]
    benchtest::fails {"FAIL typ CLK->Q cell_rise *" "FAIL typ CLK->Q cell_fall *"} {*}[lrt::gate swap_delay -corners typ -checks clock -points ref -libdir $d]
}
case "independent bench on a latch: CLK->Q rise_transition and fall_transition swapped at typ fail both" {
    set d [lrt::copy swap_tran [list [list typ [list lrt::in_group timing CLK [list benchtest::swap_groups rise_transition fall_transition]]]]]
    benchtest::fails {"FAIL typ CLK->Q rise_transition *" "FAIL typ CLK->Q fall_transition *"} {*}[lrt::gate swap_tran -corners typ -checks clock -points ref -libdir $d]
}

# Just past the limit on each side, one entry at one corner, both corners run: only that entry fails.
foreach corner {typ slow} tb {cell_fall cell_rise} {
    foreach side {above below} {
        case "independent bench on a latch: CLK->Q $tb at $corner's reference point 5 % or 2 ps + 0.1 ps $side the bench fails, only that entry" -needs [list [lrt::nominal_case $corner]] [string map [list @C@ $corner @T@ $tb @S@ $side] {
            set b [lrt::bench_value [lrt::nominal_out @C@] "PASS @C@ CLK->Q @T@ at (0.0966 ns, *"]
            set v [format %.6g [benchtest::past $b @S@]]
            set d [lrt::copy past_@C@_@T@_@S@ [list [list @C@ [list lrt::in_group timing CLK [list benchtest::set_entry @T@ 2 2 $v]]]]]
            benchtest::fails {"FAIL @C@ CLK->Q @T@ at (0.0966 ns, *"} {*}[lrt::gate past_@C@_@T@_@S@ -checks clock -points ref -libdir $d]
        }]
    }
}
case "independent bench on a latch: CLK->Q cell_fall just inside the limit on each side at typ passes" -needs [list [lrt::nominal_case typ]] {
    set b [lrt::bench_value [lrt::nominal_out typ] "PASS typ CLK->Q cell_fall at (0.0966 ns, *"]
    foreach side {above below} {
        set v [format %.6g [benchtest::inside $b $side]]
        set d [lrt::copy inside_$side [list [list typ [list lrt::in_group timing CLK [list benchtest::set_entry cell_fall 2 2 $v]]]]]
        benchtest::passes {*}[lrt::gate inside_$side -corners typ -checks clock -points ref -libdir $d]
    }
}

# The data arcs.
case "independent bench on a latch: A->Q cell_rise doubled at slow fails, B->Q passes" {
    set d [lrt::copy data_doubled [list [list slow [list lrt::in_group timing A [list benchtest::scale_table cell_rise 2.0]]]]]
    benchtest::fails {"FAIL slow A->Q cell_rise *"} {*}[lrt::gate data_doubled -corners slow -checks data -points ref -libdir $d]
}
case "independent bench on a latch: B->Q rise_transition halved at typ fails" {
    set d [lrt::copy data_tran [list [list typ [list lrt::in_group timing B [list benchtest::scale_table rise_transition 0.5]]]]]
    benchtest::fails {"FAIL typ B->Q rise_transition *"} {*}[lrt::gate data_tran -corners typ -checks data -points ref -libdir $d]
}
case "independent bench on a latch: a fall edge written on A->Q (its cell_rise copied as cell_fall) fails" {
    set d [lrt::copy data_fall [list [list typ [list lrt::in_group timing A [list apply {{g} {
        if {![regexp -indices {cell_rise \(} $g m]} { error "no cell_rise" }
        set s [lindex $m 0]
        set e [string first "\n        \}" $g $s]
        set t [string range $g $s [expr {$e + 10}]]
        return "[string range $g 0 [expr {$e + 10}]]\n        [string map {cell_rise cell_fall} $t][string range $g [expr {$e + 11}] end]"
    }}]]]]]
    benchtest::fails {"FAIL typ A->Q fall edge*"} {*}[lrt::gate data_fall -corners typ -checks data -points ref -libdir $d]
}

# The arcs' types and senses, and the latch group.
case "independent bench on a latch: CLK->Q written positive_unate at typ fails" {
    set d [lrt::copy sense [list [list typ [list lrt::in_group timing CLK [list string map {non_unate positive_unate}]]]]]
    benchtest::fails {"FAIL typ timing_sense CLK->Q*"} {*}[lrt::gate sense -corners typ -checks function -libdir $d]
}
case "independent bench on a latch: CLK->Q written falling_edge at slow fails" {
    set d [lrt::copy type [list [list slow [list lrt::in_group timing CLK [list string map {rising_edge falling_edge}]]]]]
    benchtest::fails {"FAIL slow timing_type CLK->Q*"} {*}[lrt::gate type -corners slow -checks function -libdir $d]
}
case "independent bench on a latch: B->Q written negative_unate at typ fails" {
    set d [lrt::copy data_sense [list [list typ [list lrt::in_group timing B [list string map {positive_unate negative_unate}]]]]]
    benchtest::fails {"FAIL typ timing B->Q*"} {*}[lrt::gate data_sense -corners typ -checks function -libdir $d]
}
case "independent bench on a latch: the latch group's data_in written (A|B) fails the function" {
    set d [lrt::copy or [list [list typ [list string map {{data_in : "(A&B)";} {data_in : "(A|B)";}}]]]]
    benchtest::fails ERROR {*}[lrt::gate or -corners typ -checks function -libdir $d]
}
case "independent bench on a latch: the latch group's data_in written (B&A) still passes the function (the same AND)" {
    set d [lrt::copy ba [list [list typ [list string map {{data_in : "(A&B)";} {data_in : "(B&A)";}}]]]]
    benchtest::passes {*}[lrt::gate ba -corners typ -checks function -libdir $d]
}
case "independent bench on a latch: the latch group's enable written !CLK is an error, not a pass" {
    set d [lrt::copy notclk [list [list typ [list string map {{enable : "CLK";} {enable : "!CLK";}}]]]]
    benchtest::fails ERROR {*}[lrt::gate notclk -corners typ -checks function -libdir $d]
}

# Internal energy.
case "independent bench on a latch: CLK->Q rise_power halved at typ fails" {
    set d [lrt::copy power_half [list [list typ [list lrt::in_group internal_power CLK [list benchtest::scale_table rise_power 0.5]]]]]
    benchtest::fails {"FAIL typ CLK->Q rise_power *" "?FAIL typ edge order CLK->Q *"} {*}[lrt::gate power_half -corners typ -checks clock -points ref -libdir $d]
}
case "independent bench on a latch: CLK->Q rise_power and fall_power swapped at slow fail" {
    set d [lrt::copy power_swap [list [list slow [list lrt::in_group internal_power CLK [list benchtest::swap_groups rise_power fall_power]]]]]
    benchtest::fails {"FAIL slow CLK->Q rise_power *" "FAIL slow CLK->Q fall_power *" "FAIL slow edge order CLK->Q *"} {*}[lrt::gate power_swap -corners slow -checks clock -points ref -libdir $d]
}
case "independent bench on a latch: A->Q rise_power doubled at typ fails" {
    set d [lrt::copy data_power [list [list typ [list lrt::in_group internal_power A [list benchtest::scale_table rise_power 2.0]]]]]
    benchtest::fails {"FAIL typ A->Q rise_power *"} {*}[lrt::gate data_power -corners typ -checks data -points ref -libdir $d]
}
case "independent bench on a latch: the clock pin's rise_power and fall_power swapped at typ fail" {
    set d [lrt::copy quiet_swap [list [list typ [list lrt::in_pin CLK [list benchtest::swap_groups rise_power fall_power]]]]]
    benchtest::fails {"FAIL typ pin CLK rise_power *" "FAIL typ pin CLK fall_power *" "FAIL typ edge order pin CLK *"} {*}[lrt::gate quiet_swap -corners typ -checks quiet -points ref -libdir $d]
}
# The clock pin's energy of an edge that changes no output is the mean of the edge with Q at 0 and
# at 1, which differ several times over: either one written in its place fails.
foreach {which k} {"Q at 0 (the least)" 0 "Q at 1 (the greatest)" 1} {
    case "independent bench on a latch: the clock pin's rise_power at the reference slew written as the edge with $which at slow fails" -needs [list [lrt::nominal_case slow]] [string map [list @K@ $k] {
        set l [lsearch -inline -glob [split [lrt::nominal_out slow] "\n"] "PASS slow pin CLK rise_power at 0.0966 ns:*"]
        if {![regexp {with Q at 0, ([-0-9.eE+]+) pJ, and at 1, ([-0-9.eE+]+) pJ} $l -> q0 q1]} { error "no nominal line of the clock pin's rise_power: $l" }
        set v [expr {@K@ ? $q1 : $q0}]
        set d [lrt::copy quiet_@K@ [list [list slow [list lrt::in_pin CLK [list benchtest::set_entry rise_power 1 2 $v]]]]]
        benchtest::fails {"FAIL slow pin CLK rise_power at 0.0966 ns*" "?FAIL slow edge order pin CLK *"} {*}[lrt::gate quiet_@K@ -corners slow -checks quiet -points ref -libdir $d]
    }]
}

# Leakage.
foreach {side f} {above 1.06 below 0.94} {
    case "independent bench on a latch: one state's leakage_power 6 % $side the committed value at slow fails, only that state" [string map [list @F@ $f @S@ $side] {
        set d [lrt::copy leak_@S@ [list [list slow [list apply {{f t} {
            if {![regexp -indices {leakage_power \(\) \{\s*value : ([0-9.eE+-]+);\s*when : "CLK&A&B&Q";} $t - v]} { error "no state CLK&A&B&Q" }
            set x [string range $t {*}$v]
            return "[string range $t 0 [expr {[lindex $v 0] - 1}]][format %.6g [expr {$x * $f}]][string range $t [expr {[lindex $v 1] + 1}] end]"
        }} @F@]]]]
        benchtest::fails {"FAIL slow leakage_power when CLK&A&B&Q*"} {*}[lrt::gate leak_@S@ -corners {typ slow} -checks leakage -libdir $d]
    }]
}
foreach which {greatest least} {
    case "independent bench on a latch: cell_leakage_power written as the $which of the states at typ fails" [string map [list @W@ $which] {
        set d [lrt::copy cell_leak_@W@ [list [list typ [list apply {{t} {
            set vals [lmap {- v} [regexp -all -inline {leakage_power \(\) \{\s*value : ([0-9.eE+-]+);} $t] {set v}]
            set x [expr {"@W@" eq "greatest" ? [tcl::mathfunc::max {*}$vals] : [tcl::mathfunc::min {*}$vals]}]
            return [regsub {cell_leakage_power : [^;]*;} $t "cell_leakage_power : $x;"]
        }}]]]]
        benchtest::fails {"FAIL typ cell_leakage_power*"} {*}[lrt::gate cell_leak_@W@ -corners typ -checks leakage -libdir $d]
    }]
}

# Pin capacitance.
# Above: both corners run (slow passes); below: typ alone.
foreach {side f corners} {above 1.21 {typ slow} below 0.79 typ} {
    case "independent bench on a latch: CLK's capacitance 21 % $side the bench at typ fails, only that entry" -needs [list [lrt::nominal_case typ]] [string map [list @S@ $side @F@ $f @CS@ $corners] {
        set b [lrt::bench_value [lrt::nominal_out typ] "PASS typ pin CLK capacitance:*"]
        set d [lrt::copy cap_@S@ [list [list typ [list benchtest::set_attr capacitance [format %.6g [expr {$b * @F@}]] "pin (CLK)"]]]]
        benchtest::fails {"FAIL typ pin CLK capacitance:*"} {*}[lrt::gate cap_@S@ -corners {@CS@} -checks pincap -libdir $d]
    }]
}
case "independent bench on a latch: B's capacitance values halved at slow fail" {
    set d [lrt::copy cap_half [list [list slow [list apply {{t} {
        foreach a {capacitance rise_capacitance fall_capacitance} {
            set v [benchtest::get_attr $a "pin (B)" $t]
            set t [benchtest::set_attr $a [format %.6g [expr {$v / 2.0}]] "pin (B)" $t]
        }
        return $t
    }}]]]]
    benchtest::fails {"FAIL slow pin B capacitance:*" "FAIL slow pin B rise_capacitance:*" "FAIL slow pin B fall_capacitance:*"} {*}[lrt::gate cap_half -corners slow -checks pincap -libdir $d]
}

# max_capacitance.
case "independent bench on a latch: max_capacitance halved at typ fails" {
    set d [lrt::copy maxcap [list [list typ [list apply {{t} {
        set v [benchtest::get_attr max_capacitance "pin (Q)" $t]
        return [benchtest::set_attr max_capacitance [format %.6g [expr {$v / 2.0}]] "pin (Q)" $t]
    }}]]]]
    benchtest::fails {"FAIL typ max_capacitance of Q*"} {*}[lrt::gate maxcap -corners typ -checks maxcap -libdir $d]
}

# Inputs that cannot be read or run.
case "independent bench on a latch: a Liberty without the latch group is an error" {
    set d [lrt::copy nolatch [list [list typ [list apply {{t} { return [regsub {latch \(IQ,IQN\) \{[^\}]*\}} $t ""] }}]]]]
    benchtest::fails ERROR {*}[lrt::gate nolatch -corners typ -checks arc -libdir $d]
}
case "independent bench on a latch: a garbled number in CLK->Q cell_rise is an error" {
    set d [lrt::copy garbled [list [list typ [list lrt::in_group timing CLK [list benchtest::set_entry cell_rise 2 2 0.4x7]]]]]
    benchtest::fails ERROR {*}[lrt::gate garbled -corners typ -checks clock -points ref -libdir $d]
}
case "independent bench on a latch: a missing netlist is an error" {
    benchtest::fails ERROR {*}[lrt::gate nonet -corners typ -checks arc -netlist [file join $lrt::work no_such_pex.spice]]
}
case "independent bench on a latch: an unknown check or points word is an error" {
    benchtest::fails ERROR {*}[lrt::gate badcheck -corners typ -checks setup]
    benchtest::fails ERROR {*}[lrt::gate badpoints -corners typ -checks clock -points some]
}
