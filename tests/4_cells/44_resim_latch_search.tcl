# The independent bench's own setup, hold and minimum pulse width searches of swtspcn_1 (Swelk
# specification, §6.6; limit of §10: "Liberty arc vs independent re-simulation: within 5 % or 2 ps,
# whichever is larger"). Gate: scripts/bench/latch_search.tcl (bench/latch_search.tcl, deck
# bench/latch_search.sp) on the committed Liberty and $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice.
# The two nominal cases (typ, slow) simulate; they keep their output and run folder, and every
# case that judges a damaged Liberty copy runs the gate with -reuse on those folders: a copy that
# changes no deck is judged against the very same ngspice runs, none run again. Damaged copies are
# made from the committed files in each case's run folder (bench/latch_search_*): a setup value
# doubled and one halved; setup_falling's table written for hold_falling; setup_rising's values
# written into setup_falling; one constraint just past the limit above and below the bench's value
# at one corner and one pin (and just inside on each side: passes); min_pulse_width_high and _low
# written as the least of the bench's searches instead of the greatest, and halved; a timing group
# removed; a table's value garbled and a table left open; a missing netlist and a missing Liberty.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval lstest {
    variable cell swtspcn_1
    variable work [benchtest::dir latch_search]
    variable nominal {}
    variable typ_case "latch search bench: swtspcn_1's setup, hold and pulse widths at typ within 5 % or 2 ps of the Liberty"
    variable slow_case "latch search bench: swtspcn_1's setup, hold and pulse widths at slow within 5 % or 2 ps of the Liberty"
    # corner -> {out OUTPUT run RUNFOLDER} of the nominal runs.
    variable typ {}
    variable slow {}
    variable p0 {{A 0.0186 0.0186}}
}

proc lstest::gate {name args} {
    variable work; variable cell
    return [list bench/latch_search.tcl -cell $cell -run [file join $work $name] {*}$args]
}
# The -reuse option with the nominal runs' folders of CORNERS.
proc lstest::reuse {corners} {
    set dirs {}
    foreach c $corners {
        upvar #0 lstest::$c n
        if {![dict exists $n run]} { error "no nominal $c run" }
        lappend dirs [dict get $n run]
    }
    return [list -reuse $dirs]
}
proc lstest::out {corner} {
    upvar #0 lstest::$corner n
    if {![dict exists $n out]} { error "no nominal $corner run" }
    return [dict get $n out]
}

# The bench's value (ns) on the nominal line of CORNER that matches PATTERN (glob).
proc lstest::bench_value {corner pattern} {
    foreach l [split [out $corner] "\n"] {
        if {[string match $pattern $l] && [regexp {bench ([-0-9.eE+]+) ns} $l -> v]} { return $v }
    }
    error "no line '$pattern' with a bench value in the nominal $corner run"
}
# The widths of the searches on the nominal pulse line of CORNER for ATTR: a list of numbers (ns).
proc lstest::search_widths {corner attr} {
    foreach l [split [out $corner] "\n"] {
        if {[string match "PASS $corner CLK $attr:*" $l] && [regexp {greatest of: (.*)\), limit} $l -> of]} {
            set ws {}
            foreach part [split $of ";"] {
                if {![regexp {at [0-9.]+ ns ([0-9.]+) ns} $part -> w]} { error "no width in '$part'" }
                lappend ws $w
            }
            return $ws
        }
    }
    error "no passing $attr line in the nominal $corner run"
}

# Liberty edits inside swtspcn_1's group. The timing group of PIN with timing_type TYPE: {start end}
# (indices into the text, end at its closing brace).
proc lstest::timing_span {text pin type} {
    variable cell
    lassign [benchtest::cell_span $text $cell] cs ce
    set pp [string first "pin ($pin)" $text $cs]
    if {$pp < 0 || $pp > $ce} { error "no pin $pin" }
    set tt [string first "timing_type : $type;" $text $pp]
    if {$tt < 0 || $tt > $ce} { error "no $type group of pin $pin" }
    set s [string last "timing () \{" $text $tt]
    set depth 0
    for {set k [expr {[string first "\{" $text $s]}]} {$k < [string length $text]} {incr k} {
        set c [string index $text $k]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return [list $s $k]
}
# The values text ("values ( ... );") of PIN's TYPE group: {start end text}.
proc lstest::values_span {text pin type} {
    lassign [timing_span $text $pin $type] s e
    set v [string first "values (" $text $s]
    set z [string first ");" $text $v]
    if {$v < 0 || $z > $e} { error "no values in $pin $type" }
    return [list $v [expr {$z + 1}] [string range $text $v [expr {$z + 1}]]]
}
# The rows of numbers of a values text.
proc lstest::rows {vt} {
    set rows {}
    foreach r [regexp -all -inline {"[^"]*"} $vt] { lappend rows [lmap x [split [string trim $r "\""] ","] { string trim $x }] }
    return $rows
}
proc lstest::values_text {rows} {
    return "values ( \\\n            [join [lmap r $rows { format {"%s"} [join $r {, }] }] ", \\\n            "] \\\n          );"
}
# PIN's TYPE table with entry (I, J) (from 0) set by CMD (a command prefix taking the old value).
proc lstest::edit_entry {pin type i j cmd text} {
    lassign [values_span $text $pin $type] s e vt
    set rows [rows $vt]
    set v [{*}$cmd [lindex $rows $i $j]]
    lset rows $i $j [expr {[string is double -strict $v] ? [format %.6g $v] : $v}]
    return "[string range $text 0 [expr {$s - 1}]][values_text $rows][string range $text [expr {$e + 1}] end]"
}
# PIN's TO table given the values of its FROM table.
proc lstest::copy_values {pin from to text} {
    lassign [values_span $text $pin $from] - - vt
    lassign [values_span $text $pin $to] s e
    return "[string range $text 0 [expr {$s - 1}]]$vt[string range $text [expr {$e + 1}] end]"
}
# PIN's TYPE timing group removed.
proc lstest::drop_group {pin type text} {
    lassign [timing_span $text $pin $type] s e
    return "[string range $text 0 [expr {$s - 1}]][string range $text [expr {$e + 1}] end]"
}
# The clock pin's ATTR set to VALUE (a number, or a command prefix taking the old value).
proc lstest::set_pulse {attr cmd text} {
    variable cell
    return [benchtest::in_cell $cell [list apply {{attr cmd sub} {
        set v [benchtest::get_attr $attr "pin (CLK)" $sub]
        return [benchtest::set_attr $attr [format %.6g [{*}$cmd $v]] "pin (CLK)" $sub]
    }} $attr $cmd] $text]
}
proc lstest::times {f x} { return [expr {$f * $x}] }
proc lstest::const {v x} { return $v }

# Just past the §10 limit (5 % or 2 ps, whichever is larger, of the Liberty's value V) from the
# bench's value X, signed values: the V on SIDE (above or below X) with |X - V| just over the limit.
proc lstest::past {x side {margin 0.0001}} {
    if {$side eq "above"} {
        # V > X: V - X > max(0.05 |V|, 0.002).
        set v [expr {$x >= 0 ? max($x / 0.95, $x + 0.002) : max($x / 1.05, $x + 0.002)}]
        return [expr {$v + $margin}]
    }
    set v [expr {$x >= 0 ? min($x / 1.05, $x - 0.002) : min($x / 0.95, $x - 0.002)}]
    return [expr {$v - $margin}]
}
proc lstest::inside {x side} {
    set p [past $x $side 0.0]
    return [expr {$x + 0.9 * ($p - $x)}]
}

foreach corner {typ slow} {
    case [set lstest::${corner}_case] -items {cell.swtspcn_1.resim} [string map [list @C@ $corner] {
        set run [file join $lstest::work nominal_@C@]
        set out [benchtest::passes bench/latch_search.tcl -cell swtspcn_1 -corners @C@ -run $run]
        set lstest::@C@ [dict create out $out run $run]
        keep lstest::@C@
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|NOTE)}] "\n"]
        # Every entry of the default points and both pulse attributes has its line.
        foreach pin {A B} {
            foreach t {"setup_falling rise_constraint" "hold_falling rise_constraint" "setup_rising fall_constraint" "hold_rising fall_constraint"} {
                set n [llength [lsearch -all -glob [split $out "\n"] "PASS @C@ $pin $t at (*"]]
                set want [expr {$pin eq "A" ? 2 : 1}]
                if {$n != $want} { error "$n lines '@C@ $pin $t', $want expected" }
            }
        }
        foreach a {min_pulse_width_high min_pulse_width_low} {
            if {![regexp -line "^PASS @C@ CLK $a: " $out]} { error "no passing line for $a" }
        }
    }]
}

case "latch search bench: the greatest of the searches, unequal inputs in both orders" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    foreach pairs {{{0.2 a} {0.3 b} {0.1 c}} {{0.1 c} {0.3 b} {0.2 a}} {{0.3 b} {0.1 c}} {{0.1 c} {0.3 b}}} {
        lassign [bench::search::greatest $pairs] v l
        if {$v != 0.3 || $l ne "b"} { error "greatest of {$pairs} gave $v $l, not 0.3 b" }
    }
    foreach pairs {{{-0.05 a} {-0.02 b}} {{-0.02 b} {-0.05 a}}} {
        lassign [bench::search::greatest $pairs] v l
        if {$v != -0.02} { error "greatest of {$pairs} gave $v, not -0.02" }
    }
    if {![catch {bench::search::greatest {}}]} { error "greatest of nothing gave a value" }
    if {![catch {bench::search::greatest {{x a} {0.1 b}}}]} { error "greatest took a value that is not a number" }
}

case "latch search bench: the searches' bracket and refinement, on measures without ngspice" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    # A step at 0.2371 (the pass side below), a knee, and a smooth measure: each refinement ends
    # within the resolution of the boundary, on its passing side.
    foreach {name body root} {
        step {expr {$x > 0.2371 ? 1.0 : -1.0}} 0.2371
        knee {expr {$x > 0.1234 ? 1.0 - exp(-($x - 0.1234) / 0.001) : -0.5 * (1 - exp(($x - 0.1234) / 0.001))}} 0.1234
        smooth {expr {($x - 0.3001) * 3.0}} 0.3001
    } {
        array unset ::pts
        set cmd [list apply [list {x} "set ::pts(\[format %.9f \$x\]) \$x; $body"]]
        set grid {}
        for {set i 0} {$i <= 6} {incr i} { lappend grid [expr {0.5 - 0.5 * $i / 6.0}] }
        set order [lreverse $grid]
        # The passing end is the small one here: scan from 0 up.
        bench::search::scan $cmd $order $name
        lassign [lindex [bench::search::refine [list [list $name $cmd {apply {{} { lsort -real [lmap k [array names ::pts] { set ::pts($k) }] }}}]]] 0] p f
        if {!($p <= $root && $f > $root && $f - $p <= $bench::search::resolution + 1e-12)} { error "$name: bracket $p .. $f for the boundary $root" }
    }
}

# A copy of the committed Liberty files with EDITS ({corner cmd} ...: cmd takes and returns the
# whole text of that corner's file).
proc lstest::libcopy {name edits} { return [benchtest::libcopy latch_search_$name $edits] }

# A case: the copy with EDITS must fail on the lines of PATTERNS alone (benchtest::fails), the gate
# run with ARGS and -reuse on the nominal runs of CORNERS (the cases NEEDS, which keep them); the
# copy changes no deck, so no ngspice run is made.
proc lstest::damaged {title name needs corners edits patterns args} {
    case "latch search bench: $title fails, on its own line(s)" -needs $needs [list apply {{name corners edits patterns args} {
        set d [lstest::libcopy $name $edits]
        lstest::no_runs [benchtest::fails $patterns {*}[lstest::gate $name -libdir $d {*}$args {*}[lstest::reuse $corners]]]
    }} $name $corners $edits $patterns {*}$args]
}
# A run with -reuse made no ngspice run of its own (its NOTE lines say so).
proc lstest::no_runs {out} {
    if {![regexp -line {^NOTE \w+: [0-9]+ ngspice runs} $out]} { error "no NOTE line of the runs" }
    if {[regexp -line {^NOTE \w+: ([1-9][0-9]*) ngspice runs} $out -> n]} { error "$n ngspice runs: the copy changed a deck" }
    return $out
}

lstest::damaged "typ A setup_falling at (0.0186, 0.0186) doubled" setup_x2 [list $lstest::typ_case] typ \
    {{typ {lstest::edit_entry A setup_falling 0 0 {lstest::times 2.0}}}} \
    {"FAIL typ A setup_falling rise_constraint at (0.0186, 0.0186):*"} \
    -corners typ -checks setup_hold -points $lstest::p0
lstest::damaged "slow B setup_rising at (0.0186, 0.0186) halved" setup_half [list $lstest::slow_case] slow \
    {{slow {lstest::edit_entry B setup_rising 0 0 {lstest::times 0.5}}}} \
    {"FAIL slow B setup_rising fall_constraint at (0.0186, 0.0186):*"} \
    -corners slow -checks setup_hold -points {{B 0.0186 0.0186}}
lstest::damaged "typ A setup_falling's table written for hold_falling (setup for hold)" setup_for_hold [list $lstest::typ_case] typ \
    {{typ {lstest::copy_values A setup_falling hold_falling}}} \
    {"FAIL typ A hold_falling rise_constraint at (0.0186, 0.0186):*" "FAIL typ A hold_falling rise_constraint at (1.263, 0.3294):*"} \
    -corners typ -checks setup_hold
lstest::damaged "typ A setup_rising's values written into setup_falling (the rising edge for the falling)" rising_for_falling [list $lstest::typ_case] typ \
    {{typ {lstest::copy_values A setup_rising setup_falling}}} \
    {"FAIL typ A setup_falling rise_constraint at (0.0186, 0.0186):*" "FAIL typ A setup_falling rise_constraint at (1.263, 0.3294):*"} \
    -corners typ -checks setup_hold
lstest::damaged "typ A without its hold_rising group" no_group [list $lstest::typ_case] typ \
    {{typ {lstest::drop_group A hold_rising}}} \
    {"FAIL typ A hold_rising fall_constraint at (0.0186, 0.0186): liberty: 0 hold_rising groups*" "FAIL typ A hold_rising fall_constraint at (1.263, 0.3294): liberty: 0 hold_rising groups*"} \
    -corners typ -checks setup_hold
lstest::damaged "typ B setup_falling with a garbled value" garbled_value [list $lstest::typ_case] typ \
    {{typ {lstest::edit_entry B setup_falling 0 0 {lstest::const 0.2x3}}}} \
    {"FAIL typ B setup_falling rise_constraint at (0.0186, 0.0186): liberty: *not a number*"} \
    -corners typ -checks setup_hold -points {{B 0.0186 0.0186}}

case "latch search bench: a Liberty table group left open, a missing Liberty file and a missing netlist stop the bench with an ERROR" -needs [list $lstest::typ_case] {
    # The closing brace of A's hold_falling rise_constraint table removed.
    set d [lstest::libcopy open_table [list [list typ {apply {{t} {
        lassign [lstest::values_span $t A hold_falling] s e
        set b [string first "\}" $t $e]
        return "[string range $t 0 [expr {$b - 1}]][string range $t [expr {$b + 1}] end]"
    }}}]]]
    benchtest::fails ERROR {*}[lstest::gate open_table -libdir $d -corners typ -checks setup_hold -points $lstest::p0 {*}[lstest::reuse typ]]
    set d [benchtest::dir latch_search_nolib]
    set out [benchtest::fails ERROR {*}[lstest::gate nolib -libdir $d -corners typ -checks pulse]]
    if {![string match "*no file*" $out]} { error "not stopped for the missing Liberty: $out" }
    set out [benchtest::fails ERROR {*}[lstest::gate nonet -netlist [file join $lstest::work no_such_pex.spice] -corners typ]]
    if {![string match "*no netlist*" $out]} { error "not stopped for the missing netlist: $out" }
}

# Just past the limit at one corner and one pin (slow, B, hold_rising at (0.0186, 0.0186)), every
# other check of both corners' default points as committed: that line alone fails.
foreach side {above below} {
    case "latch search bench: slow B hold_rising 5 % or 2 ps + 0.1 ps $side the bench fails, only that line of both corners" -needs [list $lstest::typ_case $lstest::slow_case] [string map [list @S@ $side] {
        set b [lstest::bench_value slow "PASS slow B hold_rising fall_constraint at (0.0186, 0.0186):*"]
        set v [lstest::past $b @S@]
        set d [lstest::libcopy past_@S@ [list [list slow [list lstest::edit_entry B hold_rising 0 0 [list lstest::const $v]]]]]
        lstest::no_runs [benchtest::fails {"FAIL slow B hold_rising fall_constraint at (0.0186, 0.0186):*"} {*}[lstest::gate past_@S@ -libdir $d -checks setup_hold {*}[lstest::reuse {typ slow}]]]
    }]
}
case "latch search bench: slow B hold_rising just inside the limit on each side passes" -needs [list $lstest::slow_case] {
    set b [lstest::bench_value slow "PASS slow B hold_rising fall_constraint at (0.0186, 0.0186):*"]
    foreach side {above below} {
        set v [lstest::inside $b $side]
        set d [lstest::libcopy inside_$side [list [list slow [list lstest::edit_entry B hold_rising 0 0 [list lstest::const $v]]]]]
        lstest::no_runs [benchtest::passes {*}[lstest::gate inside_$side -libdir $d -corners slow -checks setup_hold -points {{B 0.0186 0.0186}} {*}[lstest::reuse slow]]]
    }
}

# The pulse widths: the least of the bench's own searches written for the greatest, and halved.
case "latch search bench: min_pulse_width_high and _low written as the least of the bench's searches (min for max) fail" -needs [list $lstest::typ_case] {
    foreach attr {min_pulse_width_high min_pulse_width_low} {
        set ws [lstest::search_widths typ $attr]
        set least [tcl::mathfunc::min {*}$ws]
        if {[tcl::mathfunc::max {*}$ws] - $least < 0.01} { error "$attr: the searches ($ws) lie too close together to tell min from max" }
        set d [lstest::libcopy min_$attr [list [list typ [list lstest::set_pulse $attr [list lstest::const $least]]]]]
        lstest::no_runs [benchtest::fails [list "FAIL typ CLK $attr:*"] {*}[lstest::gate min_$attr -libdir $d -corners typ -checks pulse {*}[lstest::reuse typ]]]
    }
}
lstest::damaged "slow min_pulse_width_high halved" pulse_half [list $lstest::slow_case] slow \
    {{slow {lstest::set_pulse min_pulse_width_high {lstest::times 0.5}}}} \
    {"FAIL slow CLK min_pulse_width_high:*"} \
    -corners slow -checks pulse

case "latch search bench shares nothing with the characterizer: it runs with swelk::spice and swelk::liberty absent" -needs [list $lstest::typ_case] {
    set t [benchtest::dir latch_search_alone]
    set R [swelk::test::root]
    foreach d {bench tech liberty} { file copy [file join $R $d] [file join $t $d] }
    file mkdir [file join $t scripts bench] [file join $t lib tcl swelk] [file join $t cells]
    file copy [file join $R scripts bench latch_search.tcl] [file join $t scripts bench]
    file copy [file join $R cells cells.tsv] [file join $t cells]
    foreach f {table.tcl pkgIndex.tcl} { file copy [file join $R lib tcl swelk $f] [file join $t lib tcl swelk] }
    set out [exec tclsh [file join $t scripts bench latch_search.tcl] -cell swtspcn_1 -corners typ -checks pulse \
                 -netlist [file join [swelk::test::build] pex swtspcn_1 swtspcn_1_pex.spice] -run [file join $lstest::work nominal_typ_alone] \
                 {*}[lstest::reuse typ] 2>@1]
    if {![string match "*all checks passed*" $out]} { error $out }
    lstest::no_runs $out
    foreach f [list [file join $R bench latch_search.tcl] [file join $R bench latch_search.sp] [file join $R scripts bench latch_search.tcl]] {
        set d [benchtest::readfile $f]
        if {[regexp {package require swelk::(spice|liberty)|(source|exec)[^\n]*(spice|liberty|characterize)\.tcl|(source|exec)[^\n]*scripts[ /]+liberty} $d m]} {
            error "[file tail $f] uses the characterizer: $m"
        }
    }
}
