# The independent bench's own setup, hold and minimum pulse width searches of swtspcn_1 (Swelk
# specification, §6.6; limit of §10: "Liberty arc vs independent re-simulation: within 5 % or 2 ps,
# whichever is larger"). Gate: scripts/bench/latch_search.tcl (bench/latch_search.tcl, deck
# bench/latch_search.sp) on the committed Liberty and $BUILD/pex/swtspcn_1/swtspcn_1_pex.spice.
# Every search is made after each clock history of its kind (the header of bench/latch_search.tcl),
# an entry being the greatest of its histories: the constraints after short, settled and narrow
# (the clock's phase before the timed edge the Liberty's own min_pulse_width_low or _high, at least
# the clock's ramp), the opening edge's (setup_rising, hold_rising) also after midway (the low
# phase between narrow's and the short history's); the pulses after short, and settled or, for the
# low pulses, long; min_pulse_width_low the greatest over the low pulse's three cases (A, B, both
# falling with the clock high). The nominal runs simulate, each corner in four parts run side by
# side (each default point's constraints, and the pulses); a corner's joined case keeps their lines
# and run folders, and judging the committed Liberty against them is a case of its own (the item's
# evidence). Every line's form is checked: 2 lines a type for A and 1 for B, each constraint line
# with its 3 or 4 histories and each narrow or midway history's phase, each pulse line with its 4
# (high) or 6 (low) searches and the one that gave the greatest. Every case that judges a damaged
# Liberty copy runs the gate with -reuse on those folders: a copy that changes no deck is judged
# against the very same ngspice runs, none run again. Damaged copies are made from the committed
# files in each case's run folder (bench/latch_search_*): a setup value doubled and one halved;
# setup_falling's table written for hold_falling; setup_rising's values written into
# setup_falling; one constraint just past the limit above and below the bench's value at one corner
# and one pin (and just inside on each side: passes); min_pulse_width_high and _low written as the
# least of the bench's searches instead of the greatest, and halved; min_pulse_width_low written as
# the A-low case's value, below the B-low case's (issue 19); a timing group removed; a table's value
# garbled and a table left open; min_pulse_width_low removed and min_pulse_width_high garbled (the
# narrow history cannot be made: an ERROR); a missing netlist and a missing Liberty. The clock
# histories: hold_rising written as the short history's value, setup_rising as the settled
# history's and as the short history's (below the narrow one's, issue 18) (the other entries of
# that point set to the bench's values) fail; the greatest of the histories (with narrow and
# midway) and of the low cases on unequal inputs in both orders; the narrow and midway phases read
# from a Liberty (raised to the ramp where it is narrower; missing, garbled or negative: errors),
# their edges, and the low cases (a case or pin the latch lacks: errors), without ngspice; the
# settle check on each side of its limit, and a history run cut short (20 ns) that has not settled;
# a history log garbled or short of a value; the cell's nodes read from a netlist (and netlists the
# bench cannot read); the carried state checked (a node .ic'd off its settled level, an .ic on a
# node that does not exist); and the .ic carry-over against one transient: 20 ns of clock low with
# A falling 85 ps and 95 ps after the opening edge (the edges of the case c-hold-history), a
# history run and a timed run from its end state against the whole in one transient.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval lstest {
    variable cell swtspcn_1
    variable work [benchtest::dir latch_search]
    variable nominal {}
    variable typ_runs "latch search bench: swtspcn_1's searches at typ after each clock history, a line for every entry"
    variable slow_runs "latch search bench: swtspcn_1's searches at slow after each clock history, a line for every entry"
    variable typ_case "latch search bench: swtspcn_1's setup, hold and pulse widths at typ within 5 % or 2 ps of the Liberty"
    variable slow_case "latch search bench: swtspcn_1's setup, hold and pulse widths at slow within 5 % or 2 ps of the Liberty"
    # corner -> {out OUTPUT run RUNFOLDER rc EXIT} of the nominal runs.
    variable typ {}
    variable slow {}
    variable p0 {{A 0.0186 0.0186}}
    variable types {"setup_falling rise_constraint" "hold_falling rise_constraint" "setup_rising fall_constraint" "hold_rising fall_constraint"}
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
        lappend dirs {*}[dict get $n run]
    }
    return [list -reuse $dirs]
}
proc lstest::out {corner} {
    upvar #0 lstest::$corner n
    if {![dict exists $n out]} { error "no nominal $corner run" }
    return [dict get $n out]
}

# The nominal line of CORNER (PASS or FAIL) that matches PATTERN (glob, after the verdict): one.
proc lstest::line {corner pattern} {
    set ls [lsearch -all -inline -regexp [split [out $corner] "\n"] {^(PASS|FAIL) }]
    set ls [lsearch -all -inline -glob [lmap l $ls { string range $l 5 end }] $pattern]
    if {[llength $ls] != 1} { error "[llength $ls] lines '$pattern' in the nominal $corner run, one expected" }
    return [lindex $ls 0]
}
# The bench's value (ns) on the nominal line of CORNER that matches PATTERN (glob, the whole line).
proc lstest::bench_value {corner pattern} {
    foreach l [split [out $corner] "\n"] {
        if {[string match $pattern $l] && [regexp {bench ([-0-9.eE+]+) ns} $l -> v]} { return $v }
    }
    error "no line '$pattern' with a bench value in the nominal $corner run"
}
# The histories' values of a constraint line: a list {history value ...} ("the greatest of: short
# X ns, settled Y ns, narrow Z ns ..."); none, or a part that is not "HISTORY VALUE ns", is an error.
proc lstest::histories {l} {
    if {![regexp {bench [-0-9.eE+]+ ns \(the greatest of: ([^)]*)\)} $l -> of]} { error "no histories on the line '$l'" }
    set out {}
    foreach part [split $of ","] {
        if {![regexp {^\s*(\S+) ([-0-9.eE+]+) ns\s*$} $part -> h v]} { error "'$part' is not 'HISTORY VALUE ns' on the line '$l'" }
        lappend out $h $v
    }
    return $out
}
# The widths of the searches on the nominal pulse line of CORNER for ATTR: a list of numbers (ns),
# each search's (the greater of its histories).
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

# Every entry of the default points and both pulse attributes of CORNER has its line (PASS or FAIL)
# in OUT; each constraint line shows the short, settled and narrow histories (and midway for the
# opening edge's entries, setup_rising and hold_rising) and its bench value is the greatest, and
# each narrow and midway history states its clock phase; each pulse search shows its two histories
# (short and settled, short and long for the low pulses), its width is their greater, and the
# attribute's bench value the greatest width; the low pulse's cases are A, B and both falling.
proc lstest::check_lines {corner out} {
    variable types
    set lines [split $out "\n"]
    foreach pin {A B} {
        foreach t $types {
            set ls [lsearch -all -inline -regexp $lines "^(PASS|FAIL) $corner $pin $t at \\("]
            set want [expr {$pin eq "A" ? 2 : 1}]
            if {[llength $ls] != $want} { error "[llength $ls] lines '$corner $pin $t', $want expected" }
            set open [string match *_rising* $t]
            set hwant [expr {$open ? {short settled narrow midway} : {short settled narrow}}]
            foreach l $ls {
                set hs [histories $l]
                if {[dict keys $hs] ne $hwant} { error "histories [dict keys $hs], not $hwant: $l" }
                regexp {bench ([-0-9.eE+]+) ns} $l -> bv
                if {$bv != [tcl::mathfunc::max {*}[dict values $hs]]} { error "the bench value $bv is not the greatest of [dict values $hs]: $l" }
                set ph [expr {$open ? "low" : "high"}]
                if {![regexp "; narrow \\($ph phase \[0-9.\]+ ns: the (Liberty's min_pulse_width_$ph|least that whole ramps of the clock slew \[0-9.\]+ ns make; the Liberty's min_pulse_width_$ph \[0-9.\]+ ns is narrower)\\) \[0-9\]+ runs" $l]} {
                    error "no narrow history's $ph phase on the line: $l"
                }
                if {$open && ![regexp {; midway \(low phase [0-9.]+ ns: the middle of the narrow history's and the short history's least, [0-9.]+ ns\) [0-9]+ runs} $l]} {
                    error "no midway history's low phase on the line: $l"
                }
            }
        }
    }
    foreach a {min_pulse_width_high min_pulse_width_low} cases {{high_rise high_fall} {low_A low_B low_AB}} {
        set ls [lsearch -all -inline -regexp $lines "^(PASS|FAIL) $corner CLK $a: "]
        if {[llength $ls] != 1} { error "[llength $ls] lines for $a, one expected" }
        set l [lindex $ls 0]
        if {![regexp {bench ([0-9.]+) ns \(greatest of: (.*)\), limit [^;]*; the greatest: (\S+) at ([0-9.]+) ns, (\S+) history$} $l -> bv of gcase gslew ghist]} { error "no searches on the line '$l'" }
        set ws {}; set found {}
        foreach part [split $of ";"] {
            if {![regexp {^\s*(\S+) at ([0-9.]+) ns ([0-9.]+) ns \(the greater of: (\S+) ([0-9.]+) ns [0-9]+ runs, (\S+) ([0-9.]+) ns [0-9]+ runs\)$} $part -> case slew w h1 v1 h2 v2]} {
                error "'$part' is not a search with its two histories: $l"
            }
            if {$case ni $cases} { error "a $case search on the $a line" }
            set second [expr {[string match low_* $case] ? "long" : "settled"}]
            if {$h1 ne "short" || $h2 ne $second} { error "$case at $slew ns: histories $h1 and $h2, not short and $second" }
            if {$w != max($v1, $v2)} { error "$case at $slew ns: $w ns is not the greater of $v1 and $v2" }
            lappend ws $w
            lappend found [list $case $slew] [list $w [expr {$v1 >= $v2 ? $h1 : $h2}]]
        }
        if {[llength $ws] != 2 * [llength $cases]} { error "[llength $ws] searches for $a, [expr {2 * [llength $cases]}] expected (two slews)" }
        if {[lsort -unique [lmap {k v} $found {lindex $k 0}]] ne [lsort $cases]} { error "$a: the cases [lsort -unique [lmap {k v} $found {lindex $k 0}]], not $cases" }
        if {$bv != [tcl::mathfunc::max {*}$ws]} { error "$a: the bench value $bv is not the greatest of $ws" }
        if {![dict exists $found [list $gcase $gslew]] || [lindex [dict get $found [list $gcase $gslew]] 0] != $bv || [lindex [dict get $found [list $gcase $gslew]] 1] ne $ghist} {
            error "$a: the greatest named $gcase at $gslew ns, $ghist history, not the search of $bv ns"
        }
    }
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

# The nominal runs: the gate on the committed Liberty, one run a part of its default checks (each
# constraint point, and the pulse widths) so that the parts share the cores; each part must end
# with a verdict (no ERROR). A corner's nominal case joins its parts' lines (every line of the
# default points must be there) and offers their run folders to -reuse. Judging the committed
# Liberty is the next case's.
namespace eval lstest {
    # The parts: the gate's default points (the constraint template's first index_1 and index_2 on
    # each data pin, its last index_1 with its middle index_2 on A) one a part, and the pulses.
    variable parts {
        p0A {-checks setup_hold -points {{A 0.0186 0.0186}}}
        p0B {-checks setup_hold -points {{B 0.0186 0.0186}}}
        p1A {-checks setup_hold -points {{A 1.263 0.3294}}}
        pulse {-checks pulse}
    }
}
foreach corner {typ slow} {
    foreach {part args} $lstest::parts {
        case "latch search bench: swtspcn_1's searches at $corner, part $part ($args)" [string map [list @C@ $corner @K@ $part @A@ $args] {
            set run [file join $lstest::work nominal_@C@_@K@]
            lassign [benchtest::run bench/latch_search.tcl -cell swtspcn_1 -corners @C@ -run $run @A@] rc out
            puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL|NOTE)}] "\n"]
            if {[regexp -line {^latch_search: ERROR.*$} $out e]} { error $e }
            if {!($rc == 0 && [regexp -line {^latch_search: all checks passed$} $out])
                && !($rc == 1 && [regexp -line {^latch_search: [0-9]+ check\(s\) failed$} $out])} { error "exit $rc without a verdict: $out" }
            if {![regexp -line {^NOTE @C@: [0-9]+ ngspice runs, 0 reused, of them ([0-9]+) history runs} $out -> nh] || $nh < 1} { error "no history runs on the NOTE line" }
            set lstest::part_@C@_@K@ [dict create out $out run $run rc $rc]
            keep lstest::part_@C@_@K@
        }]
    }
    case [set lstest::${corner}_runs] -needs [lmap {part args} $lstest::parts { string cat "latch search bench: swtspcn_1's searches at $corner, part $part ($args)" }] [string map [list @C@ $corner] {
        set out ""; set runs {}; set rc 0
        foreach {part args} $lstest::parts {
            if {![info exists lstest::part_@C@_$part]} { error "no part $part of the nominal @C@ runs" }
            set p [set lstest::part_@C@_$part]
            append out [dict get $p out] "\n"
            lappend runs [dict get $p run]
            set rc [expr {max($rc, [dict get $p rc])}]
        }
        lstest::check_lines @C@ $out
        set lstest::@C@ [dict create out $out run $runs rc $rc]
        keep lstest::@C@
    }]
    case [set lstest::${corner}_case] -items {cell.swtspcn_1.resim} -needs [list [set lstest::${corner}_runs]] [string map [list @C@ $corner] {
        set fails [lsearch -all -inline -regexp [split [lstest::out @C@] "\n"] {^FAIL }]
        if {[llength $fails]} { error "[llength $fails] entries of the committed Liberty outside the limit: [join $fails { | }]" }
        if {[dict get $lstest::@C@ rc] != 0} { error "the gate's exit status is [dict get $lstest::@C@ rc]" }
        # The cases that need this one read the nominal runs through it (a case's needs restore
        # only what the cases they name kept).
        keep lstest::@C@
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

case "latch search bench: the greater of the clock histories, unequal inputs in both orders" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    # hold_rising's two histories (the settled one the greater), setup_rising's (negative, the short
    # one the greater) and the low pulse's, each in both orders.
    foreach {results want label} {
        {{short 0.080394} {settled 0.091679}} 0.091679 settled
        {{settled 0.091679} {short 0.080394}} 0.091679 settled
        {{short -0.052924} {settled -0.064825}} -0.052924 short
        {{settled -0.064825} {short -0.052924}} -0.052924 short
        {{short 0.21} {long 0.19}} 0.21 short
        {{long 0.19} {short 0.21}} 0.21 short
    } {
        lassign [bench::search::over_histories $results] v l
        if {$v != $want || $l ne $label} { error "over_histories {$results} gave $v $l, not $want $label" }
    }
    foreach bad {{} {{short x} {settled 0.1}} {{short}}} {
        if {![catch {bench::search::over_histories $bad}]} { error "over_histories took {$bad}" }
    }
}

case "latch search bench: the greatest over the low pulse's cases and over the narrow and midway clock histories, unequal inputs in both orders" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    # min_pulse_width_low over the low cases (issue 19's order at slow, 0.0966 ns: B low the
    # greatest), the cases in both orders.
    set low {{0.203663 {low_A at 0.0966 ns, short history}} {0.232460 {low_B at 0.0966 ns, short history}} {0.208093 {low_AB at 0.0966 ns, short history}}}
    foreach pairs [list $low [lreverse $low]] {
        lassign [bench::search::greatest $pairs] v l
        if {$v != 0.232460 || $l ne "low_B at 0.0966 ns, short history"} { error "greatest of {$pairs} gave $v $l, not low_B's 0.232460" }
    }
    # setup_rising over the four histories (narrow the greatest: issue 18's order), hold_rising
    # (settled the greatest), setup_falling over three (short the greatest), each in both orders.
    foreach {results want label} {
        {{short -0.052924} {settled -0.064825} {narrow 0.115642} {midway -0.050437}} 0.115642 narrow
        {{short 0.080394} {settled 0.091679} {narrow 0.048331} {midway 0.077962}} 0.091679 settled
        {{short 0.338616} {settled 0.335002} {narrow 0.326984}} 0.338616 short
    } {
        foreach r [list $results [lreverse $results]] {
            lassign [bench::search::over_histories $r] v l
            if {$v != $want || $l ne $label} { error "over_histories {$r} gave $v $l, not $want $label" }
        }
    }
    # A midway value that is not a number, a narrow history without a value, a low case's width
    # garbled: errors.
    foreach bad {{{short 0.1} {narrow 0.2} {midway x}} {{short 0.1} {narrow}}} {
        if {![catch {bench::search::over_histories $bad}]} { error "over_histories took {$bad}" }
    }
    if {![catch {bench::search::greatest {{0.2 low_A} {0.2x low_B}}}]} { error "greatest took a garbled low case's width" }
}

case "latch search bench: the clock-phase histories from the Liberty (its widths, raised to the least whole ramps; missing or garbled: errors), their edges, and the low pulse's cases (a case or pin the latch lacks: errors), without ngspice" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    set text [benchtest::readfile [bench::liberty_path typ]]
    set lc [bench::lib::cell [bench::lib::read_text $text typ] swtspcn_1]
    set pg [bench::lib::pin $lc CLK]
    set lo [bench::lib::attr $pg min_pulse_width_low]; set hi [bench::lib::attr $pg min_pulse_width_high]
    # Open runs: narrow at the Liberty's min_pulse_width_low, midway in the middle of it and WAIT
    # plus the ramp; at a clock slew whose ramp is wider, narrow raised to the ramp.
    lassign [bench::search::phase_histories $lc open 0.0186] n m
    if {[dict get $n label] ne "narrow" || abs([dict get $n phase] - $lo) > 1e-12 || [dict get $n raised]} { error "narrow at 0.0186 ns: $n" }
    if {[dict get $m label] ne "midway" || abs([dict get $m phase] - ($lo + 0.5 + 0.031) / 2.0) > 1e-9} { error "midway at 0.0186 ns: $m" }
    lassign [bench::search::phase_histories $lc open 1.263] n m
    if {abs([dict get $n phase] - 1.263 / 0.6) > 1e-9 || ![dict get $n raised]} { error "narrow at 1.263 ns, not raised to the ramp: $n" }
    if {abs([dict get $m phase] - (2 * 1.263 / 0.6 + 0.5) / 2.0) > 1e-9} { error "midway at 1.263 ns: $m" }
    set c [bench::search::phase_histories $lc close 0.0186]
    if {[llength $c] != 1 || [dict get [lindex $c 0] label] ne "narrow" || abs([dict get [lindex $c 0] phase] - $hi) > 1e-12} { error "close runs' histories: $c" }
    # The Liberty's width missing, garbled, or not positive: errors.
    foreach {what edit} {
        "min_pulse_width_low missing" {benchtest::drop_attr min_pulse_width_low "pin (CLK)"}
        "min_pulse_width_low garbled" {benchtest::set_attr min_pulse_width_low 0.15x7 "pin (CLK)"}
        "min_pulse_width_low negative" {benchtest::set_attr min_pulse_width_low -0.15 "pin (CLK)"}
    } {
        set bad [bench::lib::cell [bench::lib::read_text [benchtest::in_cell swtspcn_1 $edit $text] typ] swtspcn_1]
        if {![catch {bench::search::phase_histories $bad open 0.0186} err]} { error "$what: the histories were made" }
        if {![string match "*min_pulse_width_low*" $err]} { error "$what: $err" }
        # The close runs' need the high width alone.
        bench::search::phase_histories $bad close 0.0186
    }
    set bad [bench::lib::cell [bench::lib::read_text [benchtest::in_cell swtspcn_1 {benchtest::set_attr min_pulse_width_high garbled "pin (CLK)"} $text] typ] swtspcn_1]
    if {![catch {bench::search::phase_histories $bad close 0.0186}]} { error "a garbled min_pulse_width_high made a history" }
    # The edges: the phase from the first 50 % crossing to the timed one; the set-up edges' rise
    # (open) LEAD + WAIT, or their fall (close) LEAD, before the phase's first ramp and before the
    # pin's ramp; the first ramp at 0.2 ns; the earlier timed ramp's start.
    foreach kind {open close} {
        foreach {off rd rc ph} {0.6 0.031 0.031 0.2 0.0 0.031 0.031 0.2 -0.4 0.031 0.031 0.2 0.1 2.105 0.549 0.549} {
            set e [bench::search::phase_edges $kind $ph $off $rd $rc]
            set cs [dict get $e cset]; set tc [dict get $e tc]; set td [dict get $e td]
            if {abs([lindex $cs 0] - 0.2) > 1e-12} { error "$kind $off: the first ramp at [lindex $cs 0] ns" }
            lassign [lrange $cs end-2 end] tq lq rq
            if {abs($tc - ($tq + $rc / 2.0) - $ph) > 1e-12 || $lq != ($kind eq "open" ? 0 : 1)} { error "$kind $off: the phase from [expr {$tq + $rc / 2.0}] to $tc ns, not $ph" }
            if {abs($tc - $td - $off) > 1e-12} { error "$kind $off: the pin at $td, the clock at $tc" }
            set setq [expr {$kind eq "open" ? [lindex $cs 0] + $rc : [lindex $cs 3] + $rc}]
            set need [expr {$kind eq "open" ? 1.0 : 0.5}]
            if {$tq - $setq < $need - 1e-12} { error "$kind $off: the phase's ramp [expr {$tq - $setq}] ns after the set-up edge" }
            if {$td - $rd / 2.0 - $setq < $need - 1e-12} { error "$kind $off: the pin's ramp [expr {$td - $rd / 2.0 - $setq}] ns after the set-up edge" }
            if {abs([dict get $e t0] - min($tc - $rc / 2.0, $td - $rd / 2.0)) > 1e-12} { error "$kind $off: t0 [dict get $e t0]" }
        }
        if {![catch {bench::search::phase_edges $kind 0.5 0.0 0.031 0.549}]} { error "$kind: a phase narrower than the clock's ramp was made" }
    }
    # The low pulse's cases: each data pin alone and both.
    if {[bench::search::low_cases $lc] ne {{low_A A} {low_B B} {low_AB {A B}}}} { error "low cases: [bench::search::low_cases $lc]" }
    foreach {case want} {low_A {low A 0 low} low_B {low B 0 low} low_AB {low {A B} 0 low} high_rise {high_rise A 1 high} high_fall {high_fall A 0 high}} {
        if {[bench::search::pulse_case $lc $case] ne $want} { error "pulse_case $case: [bench::search::pulse_case $lc $case]" }
    }
    foreach bad {low low_C low_BA high} {
        if {![catch {bench::search::pulse_case $lc $bad}]} { error "pulse case '$bad' taken" }
    }
    # A history of the low state with no pin, or a pin that is not a data pin, and of another state
    # with two pins: errors, before any deck is written.
    set d [benchtest::dir phase_cases]
    foreach {state pins} {low {} low {A C} open {A B}} {
        if {![catch {bench::search::history $d typ swtspcn_1 nonet.spice $lc $state $pins 1000.0 0} err]} { error "a $state history of '$pins' taken" }
        if {![string match "history: *" $err]} { error "$state '$pins': $err" }
    }
    if {[llength [glob -nocomplain -directory $d *]]} { error "decks written: [glob -directory $d *]" }
}

case "latch search bench: the settle check, 1 mV over the hold's last half, on each side of its limit; the node that moved the most, in both orders" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    set names {m x Q}
    set mid {0.919 1.079 1.08}
    # Just inside (0.99 mV up or down on one node) passes, just past (1.01 mV) fails, on each side.
    foreach node {m x Q} {
        set k [lsearch $names $node]
        foreach d {0.00099 -0.00099} {
            set end $mid; lset end $k [expr {[lindex $mid $k] + $d}]
            lassign [bench::search::settle_check $names $end $mid 0.001 t] n moved
            if {$n ne $node || abs($moved - abs($d)) > 1e-9} { error "settle_check: $n $moved, not $node [expr {abs($d)}]" }
        }
        foreach d {0.00101 -0.00101} {
            set end $mid; lset end $k [expr {[lindex $mid $k] + $d}]
            if {![catch {bench::search::settle_check $names $end $mid 0.001 t} err]} { error "$node moved by $d V passed the settle check" }
            if {![string match "*has not settled: node $node moved 1.010 mV*" $err]} { error "settle_check: $err" }
        }
    }
    # The node that moved the most, unequal moves in both orders.
    foreach {ns ends mids want} {{a b} {0.1003 0.2007} {0.1 0.2} b {b a} {0.2007 0.1003} {0.2 0.1} b} {
        lassign [bench::search::settle_check $ns $ends $mids 0.001 t] n
        if {$n ne $want} { error "settle_check on $ns gave $n, not $want" }
    }
    # A value that is not a number, lists of unequal lengths, no node: errors.
    foreach {ns ends mids} {{m x} {0.9 garbled} {0.9 1.0} {m x} {0.9} {0.9 1.0} {} {} {}} {
        if {![catch {bench::search::settle_check $ns $ends $mids 0.001 t}]} { error "settle_check took {$ns} {$ends} {$mids}" }
    }
}

case "latch search bench: the carried state's check (Q and the key nodes within 1 mV of the history's end), on each side of its limit" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    set h [dict create label settled nodes {x m qi qb f} ends {1.079999 0.919462 1.079999 6.3e-07 0.885164} qe 1.08]
    set keys [dict create x {1.079999 0} m {0.919462 0} qi {1.079999 0} qb {6.3e-07 0}]
    bench::search::carry_check $h 1.08 $keys t
    foreach {what d} {Q 0.00099 Q -0.00099 m 0.00099 m -0.00099 Q 0.00101 Q -0.00101 m 0.00101 m -0.00101} {
        set q 1.08; set k $keys
        if {$what eq "Q"} { set q [expr {1.08 + $d}] } else { dict set k m [list [expr {0.919462 + $d}] 0] }
        set bad [catch {bench::search::carry_check $h $q $k t} err]
        if {$bad != (abs($d) > 0.001)} { error "$what off by $d V: [expr {$bad ? "failed: $err" : "passed"}]" }
        if {$bad && ![string match "*$what at *the state was not carried*" $err]} { error "carry_check: $err" }
    }
    # A key node the history does not hold.
    if {![catch {bench::search::carry_check $h 1.08 [dict merge $keys {n9 {0.5 0}}] t}]} { error "a key node without a history value passed" }
}

case "latch search bench: the cell's nodes read from a netlist (the extracted one; continuation lines; an element it does not read, no subcircuit or two are errors)" {
    source [file join [swelk::test::root] bench latch_search.tcl]
    set net [file join [swelk::test::build] pex swtspcn_1 swtspcn_1_pex.spice]
    set nodes [bench::search::cell_nodes $net swtspcn_1]
    foreach n {x m qi qb f n2 clkb m.t0 vdd.n13 q.t0} { if {$n ni $nodes} { error "no node $n among [llength $nodes]" } }
    foreach n {clk a b q vdd vss 0} { if {$n in $nodes} { error "the pin $n among the nodes" } }
    set d [benchtest::dir cell_nodes]
    set ok [benchtest::writefile [file join $d ok.spice] ".subckt c1 A B VDD VSS\nX1 n1 A VSS VSS\n+ sg13_lv_nmos w=1u l=0.13u\nR1 n1 n2 10\nC1 n2 VSS 1f\n.ends\n"]
    if {[bench::search::cell_nodes $ok c1] ne {n1 n2}} { error "cell_nodes of ok.spice: [bench::search::cell_nodes $ok c1]" }
    foreach {name text} {
        other ".subckt c1 A B VDD VSS\nR1 n1 n2 10\nV1 n2 VSS 1\n.ends\n"
        none ".subckt c2 A B VDD VSS\nR1 n1 n2 10\n.ends\n"
        two ".subckt c1 A VSS\nR1 n1 A 10\n.ends\n.subckt c1 A VSS\nR1 n1 A 10\n.ends\n"
        open ".subckt c1 A VSS\nR1 n1 A 10\n"
    } {
        set f [benchtest::writefile [file join $d $name.spice] $text]
        if {![catch {bench::search::cell_nodes $f c1} err]} { error "$name: cell_nodes gave [bench::search::cell_nodes $f c1]" }
    }
}

# The runs below simulate (ngspice) on the extracted netlist at slow; the bench's procedures are
# called in the case's own process.
proc lstest::slow_setup {dir} {
    uplevel #0 [list source [file join [swelk::test::root] bench latch_search.tcl]]
    set bench::search::rundir $dir
    set lc [bench::lib::cell [bench::lib::read [bench::liberty_path slow]] $lstest::cell]
    set net [file join [swelk::test::build] pex $lstest::cell ${lstest::cell}_pex.spice]
    if {![file isfile $net]} { error "no netlist $net" }
    return [list $lc $net]
}

case "latch search bench: a history run cut short (20 ns held, open runs of A at slow) has not settled: an error, never a value" {
    set d [benchtest::dir hist_cut]
    lassign [lstest::slow_setup $d] lc net
    if {![catch {bench::search::history $d slow swtspcn_1 $net $lc open A 20 1} err]} { error "a 20 ns history passed the settle check" }
    if {![string match "*the history has not settled: node *" $err]} { error "not stopped by the settle check: $err" }
    puts $err
    # The same history unjudged gives its end state (the run itself is sound).
    set h [bench::search::history $d slow swtspcn_1 $net $lc open A 20 0]
    if {[dict get $h label] ne "long" || [llength [dict get $h ends]] != [llength [dict get $h nodes]]} { error "history: $h" }
}

case "latch search bench: a state not carried (m .ic'd to 0 V, off its settled level) and an .ic on a node the netlist lacks stop the run" {
    set d [benchtest::dir carry_bad]
    lassign [lstest::slow_setup $d] lc net
    set h [bench::search::history $d slow swtspcn_1 $net $lc open A $bench::search::settle_hold 1]
    # A sound carry first: the run passes its checks.
    bench::search::constraint_run $d good slow swtspcn_1 $net $lc open A 0.0186 0.0186 -0.2 $h
    # m (all its parts) set to 0 V: MN3 recharges it, and x, through MN0, shares its charge, in the
    # 0.2 ns before the timed edges.
    set ends [dict get $h ends]
    foreach i [lsearch -all -regexp [dict get $h nodes] {^m(\.|$)}] { lset ends $i 0.0 }
    set low [dict replace $h ends $ends]
    if {![catch {bench::search::constraint_run $d m_low slow swtspcn_1 $net $lc open A 0.0186 0.0186 -0.2 $low} err]} { error "m .ic'd to 0 V was carried" }
    if {![string match "*at the start of the timed edges*the state was not carried*" $err]} { error "not stopped by the carry check: $err" }
    puts $err
    # An .ic on a node the instance does not have.
    set none [dict replace $h nodes [concat [dict get $h nodes] nosuch] ends [concat [dict get $h ends] 0.5]]
    if {![catch {bench::search::constraint_run $d nosuch slow swtspcn_1 $net $lc open A 0.0186 0.0186 -0.2 $none} err]} { error "an .ic on a missing node passed" }
    if {![string match "*non-existent node*" $err]} { error "not stopped for the missing node: $err" }
    # A history of another state or pin.
    if {![catch {bench::search::constraint_run $d other slow swtspcn_1 $net $lc open B 0.0186 0.0186 -0.2 $h} err]} { error "a history of A served B" }
}

# The .ic carry-over against one transient, on the edges of the case c-hold-history (slow, pin A,
# slews 0.0186 ns, 0.001 pF): the clock high for 0.5 ns with A and B high, then low for 20 ns, then
# the opening edge, A falling 85 ps and 95 ps after it. One transient of it all (the short run
# with a wait of 20 ns) against a history run (the set-up edges at the same slew, 19.8 ns held) and
# a timed run from its end state (the timed edges 0.2 ns after t = 0). Q (at the start, its least,
# at the end), x, m, qi and qb at the start and the end within 0.1 mV; Q's arrival within 0.2 ps.
# The case's verdicts: after 20 ns of clock low, 85 ps lets Q fall (to within 10 % of VDD of 0)
# and 95 ps holds it (within 10 % of VDD of VDD throughout); after 0.5 ns, 85 ps holds it.
case "latch search bench: the .ic carry-over equals one transient (20 ns of clock low, A falling 85 and 95 ps after the opening edge at slow, the case c-hold-history)" {
    set d [benchtest::dir carry]
    lassign [lstest::slow_setup $d] lc net
    set vdd [swelk::table::corner slow vdd]
    set bench::search::hist_slew 0.0186
    set low 20.0
    set h [bench::search::history $d slow swtspcn_1 $net $lc open A [expr {$low - $bench::search::pre}] 0]
    foreach off {-0.085 -0.095} {
        set k [expr {round(-1000 * $off)}]
        set c [bench::search::constraint_run $d carried_$k slow swtspcn_1 $net $lc open A 0.0186 0.0186 $off $h]
        set bench::search::wait $low
        set o [bench::search::constraint_run $d one_$k slow swtspcn_1 $net $lc open A 0.0186 0.0186 $off [bench::search::short]]
        set bench::search::wait 0.5
        set s [bench::search::constraint_run $d short_$k slow swtspcn_1 $net $lc open A 0.0186 0.0186 $off [bench::search::short]]
        set diffs {}
        foreach q {qpre qext qend} { lappend diffs Q:$q [expr {[dict get $c $q] - [dict get $o $q]}] }
        foreach n {x m qi qb} {
            foreach a [dict get $c keys $n] b [dict get $o keys $n] when {start end} { lappend diffs $n:$when [expr {$a - $b}] }
        }
        foreach {what dv} $diffs { if {abs($dv) > 1e-4} { error "A $k ps after the edge: $what [format %.6f $dv] V apart (one transient against the carried run)" } }
        set dc [dict get $c delay]; set do [dict get $o delay]
        if {($dc eq "") != ($do eq "") || ($dc ne "" && abs($dc - $do) > 0.0002)} { error "A $k ps after the edge: Q's arrival '$dc' ns carried, '$do' ns in one transient" }
        puts "A $k ps after the edge, 20 ns of clock low: Q's least [bench::g [dict get $c qext]] V carried, [bench::g [dict get $o qext]] V in one transient; m at the edge [bench::g [lindex [dict get $c keys m] 0]] V, [bench::g [lindex [dict get $o keys m] 0]] V; arrival '$dc' ns, '$do' ns; after 0.5 ns of clock low Q's least [bench::g [dict get $s qext]] V"
        set fell [expr {[dict get $c qext] < 0.1 * $vdd && [dict get $c qend] < 0.1 * $vdd}]
        set held [expr {[dict get $c qext] > 0.9 * $vdd}]
        if {$k == 85 ? !$fell : !$held} { error "A $k ps after the edge after 20 ns of clock low: Q's least [dict get $c qext] V, at the end [dict get $c qend] V, not the case's verdict" }
        if {[dict get $s qext] < 0.9 * $vdd} { error "A $k ps after the edge after 0.5 ns of clock low: Q's least [dict get $s qext] V, not held" }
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

# The clock histories in the Liberty: an entry written as the lesser of two of its histories'
# values (what a characterizer that knows one history alone would state) fails. The copy: slow A's
# four constraint entries at (0.0186, 0.0186) set to the bench's values, so that they agree
# whatever the committed file holds, then hold_rising set to the short history's value (below the
# settled one's: 0.5 ns of clock low), setup_rising to the settled history's (below the short
# one's) or to the short history's (below the narrow one's: the clock low for the Liberty's own
# min_pulse_width_low before the opening edge, issue 18). The two histories must lie farther apart
# than the limit, or the case could not tell them apart. The copies keep the committed pulse
# widths, so the narrow and midway runs are the nominal run's too.
foreach {type lesser greater} {hold_rising short settled setup_rising settled short setup_rising short narrow} {
    case "latch search bench: slow A $type at (0.0186, 0.0186) written as the $lesser history's value (below the $greater history's) fails, on its own line" -needs [list $lstest::slow_runs] [string map [list @T@ $type @L@ $lesser @G@ $greater] {
        set edits {}
        foreach t $lstest::types {
            set l [lstest::line slow "slow A $t at (0.0186, 0.0186):*"]
            set hs [lstest::histories $l]
            regexp {bench ([-0-9.eE+]+) ns} $l -> v
            if {[lindex $t 0] eq "@T@"} {
                set bv $v
                set v [dict get $hs @L@]
                set other [dict get $hs @G@]
                if {$v >= $other} { error "@T@: the @L@ history's $v ns is not below the @G@ history's ($other ns)" }
                if {abs($other - $v) <= max(0.05 * abs($v), 0.002)} { error "@T@: the histories' $v and $other ns lie within the limit of each other: the case cannot tell them" }
                puts "slow A @T@ at (0.0186, 0.0186): the @L@ history's [format %.6f $v] ns written, the @G@ history's [format %.6f $other] ns, the bench's (the greatest) [format %.6f $bv] ns"
            }
            lappend edits [list slow [list lstest::edit_entry A [lindex $t 0] 0 0 [list lstest::const $v]]]
        }
        set d [lstest::libcopy @L@_@T@ $edits]
        lstest::no_runs [benchtest::fails [list "FAIL slow A @T@ fall_constraint at (0.0186, 0.0186):*"] {*}[lstest::gate @L@_@T@ -libdir $d -corners slow -checks setup_hold -points $lstest::p0 {*}[lstest::reuse slow]]]
    }]
}

# A history run's log garbled (a node's value not a number) or short of a value (Q's at the end):
# the gate stops with an ERROR, before any timed run. The nominal slow run's first history (close
# runs of A) in a folder of its own, damaged, is what -reuse offers the gate.
case "latch search bench: a history run's log garbled or short of a value stops the bench with an ERROR" -needs [list $lstest::slow_runs] {
    # The part of A's first point holds the close runs' history of A.
    set src [file join [lindex [dict get $lstest::slow run] 0] slow]
    foreach {name edit} {
        garbled {regsub -line {^(he5_0\s*=\s*)\S+} $t {\1garbled}}
        missing {regsub -line {^qe_0\s*=.*\n} $t {}}
    } {
        set r [file join $lstest::work hist_$name]
        file mkdir [file join $r slow]
        foreach part {start hold} {
            foreach ext {sp log} { file copy [file join $src hist_close_A_100000_$part.$ext] [file join $r slow] }
        }
        set log [file join $r slow hist_close_A_100000_hold.log]
        set t [benchtest::readfile $log]
        set t2 [eval $edit]
        if {$t2 eq $t} { error "$name: the log was not changed" }
        benchtest::writefile $log $t2
        set out [benchtest::fails ERROR {*}[lstest::gate hist_${name}_run -corners slow -checks setup_hold -points $lstest::p0 -reuse $r]]
        if {![string match "*hist_close_A_100000_hold*no measurement*" $out]} { error "$name: not stopped for the history's log: $out" }
        puts "$name: [lindex [regexp -inline -line {^latch_search: ERROR.*$} $out] 0]"
        if {[regexp {NOTE slow: ([1-9][0-9]*) ngspice runs} $out]} { error "$name: ngspice ran" }
    }
}

case "latch search bench: a Liberty table group left open, a missing Liberty file and a missing netlist stop the bench with an ERROR" -needs [list $lstest::typ_runs] {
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
# The low pulse's cases (issue 19): min_pulse_width_low written as the greatest of the A-low
# searches alone (A falling with the clock high: the low pulse precharges x alone), below the B-low
# searches' (B falling, A high: x is joined to m, which the pulse must charge too) by more than the
# limit, fails.
case "latch search bench: slow min_pulse_width_low written as the A-low case's value (below the B-low case's) fails" -needs [list $lstest::slow_case] {
    set l [lstest::line slow "slow CLK min_pulse_width_low:*"]
    if {![regexp {greatest of: (.*)\), limit} $l -> of]} { error "no searches on the line '$l'" }
    set by {}
    foreach part [split $of ";"] {
        if {![regexp {^\s*(\S+) at [0-9.]+ ns ([0-9.]+) ns} $part -> case w]} { error "no case and width in '$part'" }
        if {![dict exists $by $case] || $w > [dict get $by $case]} { dict set by $case $w }
    }
    foreach c {low_A low_B low_AB} { if {![dict exists $by $c]} { error "no $c search on the line '$l'" } }
    set a [dict get $by low_A]; set b [dict get $by low_B]
    if {$b - $a <= max(0.05 * $a, 0.002)} { error "the A-low case's $a ns and the B-low case's $b ns lie within the limit: the case cannot tell them" }
    puts "slow min_pulse_width_low: the A-low case's [format %.6f $a] ns written; B-low [format %.6f $b] ns, both falling [format %.6f [dict get $by low_AB]] ns"
    set d [lstest::libcopy low_A_only [list [list slow [list lstest::set_pulse min_pulse_width_low [list lstest::const $a]]]]]
    lstest::no_runs [benchtest::fails [list "FAIL slow CLK min_pulse_width_low:*"] {*}[lstest::gate low_A_only -libdir $d -corners slow -checks pulse {*}[lstest::reuse slow]]]
}

# The narrow history reads the clock pin's widths from the Liberty under test: without
# min_pulse_width_low, or with min_pulse_width_high garbled, the constraint checks stop with an
# ERROR naming it.
case "latch search bench: a Liberty without min_pulse_width_low, or with min_pulse_width_high garbled, stops the constraint checks with an ERROR" -needs [list $lstest::typ_runs] {
    foreach {name attr edit} {
        no_mpwl min_pulse_width_low {benchtest::drop_attr min_pulse_width_low "pin (CLK)"}
        garbled_mpwh min_pulse_width_high {benchtest::set_attr min_pulse_width_high 0.2o4 "pin (CLK)"}
    } {
        set d [lstest::libcopy $name [list [list typ [list benchtest::in_cell $lstest::cell $edit]]]]
        set out [benchtest::fails ERROR {*}[lstest::gate $name -libdir $d -corners typ -checks setup_hold -points $lstest::p0 {*}[lstest::reuse typ]]]
        if {![regexp -line "^latch_search: ERROR: Liberty: .*$attr.*narrow clock history" $out]} { error "$name: not stopped for $attr: $out" }
        puts "$name: [lindex [regexp -inline -line {^latch_search: ERROR.*$} $out] 0]"
    }
}

lstest::damaged "slow min_pulse_width_high halved" pulse_half [list $lstest::slow_case] slow \
    {{slow {lstest::set_pulse min_pulse_width_high {lstest::times 0.5}}}} \
    {"FAIL slow CLK min_pulse_width_high:*"} \
    -corners slow -checks pulse

case "latch search bench shares nothing with the characterizer: it runs with swelk::spice and swelk::liberty absent" -needs [list $lstest::typ_runs] {
    set t [benchtest::dir latch_search_alone]
    set R [swelk::test::root]
    foreach d {bench tech liberty} { file copy [file join $R $d] [file join $t $d] }
    file mkdir [file join $t scripts bench] [file join $t lib tcl swelk] [file join $t cells]
    file copy [file join $R scripts bench latch_search.tcl] [file join $t scripts bench]
    file copy [file join $R cells cells.tsv] [file join $t cells]
    foreach f {table.tcl pkgIndex.tcl} { file copy [file join $R lib tcl swelk $f] [file join $t lib tcl swelk] }
    catch {exec tclsh [file join $t scripts bench latch_search.tcl] -cell swtspcn_1 -corners typ -checks pulse \
               -netlist [file join [swelk::test::build] pex swtspcn_1 swtspcn_1_pex.spice] -run [file join $lstest::work nominal_typ_alone] \
               {*}[lstest::reuse typ] 2>@1} out
    if {[regexp -line {^latch_search: ERROR.*$} $out e]} { error $e }
    lstest::no_runs $out
    # Its lines are the nominal run's (same verdicts, same values), whatever the committed Liberty holds.
    set alone [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|FAIL) typ CLK }]
    set nominal [lsearch -all -inline -regexp [split [lstest::out typ] "\n"] {^(PASS|FAIL) typ CLK }]
    if {[llength $alone] != 2 || $alone ne $nominal} { error "the lines without the characterizer's packages differ from the nominal run's: [join $alone { | }] against [join $nominal { | }]" }
    foreach f [list [file join $R bench latch_search.tcl] [file join $R bench latch_search.sp] [file join $R scripts bench latch_search.tcl]] {
        set d [benchtest::readfile $f]
        if {[regexp {package require swelk::(spice|liberty)|(source|exec)[^\n]*(spice|liberty|characterize)\.tcl|(source|exec)[^\n]*scripts[ /]+liberty} $d m]} {
            error "[file tail $f] uses the characterizer: $m"
        }
    }
}
