# The independent re-simulation bench (Swelk specification, §6.6; limits of §10: an arc within 5 %
# or 2 ps, whichever is larger; an input pin's capacitance within 20 % of its delay-equivalent
# capacitance) and the comparison of every Liberty entry type with its own simulation
# (DEVELOPERS.md, Gates: tightly enough to catch a factor of 2, a swapped edge and min for max).
# Gate: scripts/bench/resim.tcl (decks bench/*.sp, code bench/lib.tcl) on the committed Liberty and
# $BUILD/pex/swinv_1/swinv_1_pex.spice. Damaged Liberty copies go to each case's run folder
# (bench/resim_*). The cases just past and inside the limit need the arc case's bench values (it
# keeps them).
# The copies that damage one entry type start from the committed files with pin A's three
# capacitance values set to the bench's delay-equivalent values (resimtest::libcopy), so that the
# planted entry is the only one that can fail whatever the committed pin capacitances are; the
# committed values themselves are judged by the "every Liberty entry type" case and by the pin
# capacitance case.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval resimtest {
    variable nominal {}
    variable nominal_case "independent bench: swinv_1 A->Y arc (cell_rise, cell_fall) at typ and slow within 5 % or 2 ps of the Liberty"
    variable pincap_case "independent bench: the delay-equivalent capacitance of swinv_1's A measured at typ and slow, rising and falling"
    # The pin capacitance run on the committed files: its output, its exit status, and what it
    # measured: corner -> attribute -> {verdict PASS|FAIL liberty pF bench pF whole pF}.
    variable pincap_out {}
    variable pincap_rc {}
    variable eqcap {}
    variable work [benchtest::dir resim]
    variable si ""; variable li ""
    foreach r [swelk::table::records [file join [swelk::test::root] bench reference.tsv]] {
        if {[dict get $r key] eq "slew_point"} { set si [dict get $r value] }
        if {[dict get $r key] eq "load_point"} { set li [dict get $r value] }
    }
}

proc resimtest::gate {name args} {
    variable work
    return [list bench/resim.tcl -cell swinv_1 -run [file join $work $name] {*}$args]
}

# The pin capacitance lines of a run of the gate: corner -> attribute -> {verdict liberty bench
# whole} (pF). Every corner of CORNERS must have all three attributes, or it is an error.
proc resimtest::pincaps {out corners} {
    set d [dict create]
    foreach l [split $out "\n"] {
        if {[regexp {^(PASS|FAIL) (\w+) pin A (capacitance|rise_capacitance|fall_capacitance): liberty (\S+) pF, bench (\S+) pF .*whole-window input charge over VDD (\S+) pF$} $l -> v c a lv bv qv]} {
            dict set d $c $a [dict create verdict $v liberty $lv bench $bv whole $qv]
        }
    }
    foreach c $corners {
        foreach a {capacitance rise_capacitance fall_capacitance} {
            if {![dict exists $d $c $a]} { error "no pin capacitance line for $c $a in: [benchtest::fails_of $out]" }
        }
    }
    return $d
}

# A copy of the committed Liberty files with pin A's capacitance, rise_capacitance and
# fall_capacitance set to the bench's delay-equivalent values at each corner, then EDITS (as
# benchtest::libcopy takes them).
proc resimtest::libcopy {name edits} {
    variable eqcap
    if {![dict size $eqcap]} { error "no nominal pin capacitance measurement" }
    set base {}
    dict for {corner attrs} $eqcap {
        set vals {}
        foreach a {capacitance rise_capacitance fall_capacitance} { lappend vals $a [dict get $attrs $a bench] }
        lappend base [list $corner [list benchtest::set_pin_attrs swinv_1 A $vals]]
    }
    return [benchtest::libcopy $name [concat $base $edits]]
}

# The edit that sets pin A's attributes of VALS (attribute factor ...) to FACTOR times the bench's
# value at CORNER, or to the given pF value with "= VALUE".
proc resimtest::scaled {corner vals} {
    variable eqcap
    set out {}
    foreach {a f} $vals {
        if {[string match "=*" $f]} { set v [string range $f 1 end] } else { set v [format %.6g [expr {$f * [dict get $eqcap $corner $a bench]}]] }
        lappend out $a $v
    }
    return [list $corner [list benchtest::set_pin_attrs swinv_1 A $out]]
}

case $resimtest::nominal_case -items {cell.swinv_1.resim} {
    set resimtest::nominal [benchtest::passes {*}[resimtest::gate arc -checks arc]]
    keep resimtest::nominal
    puts [join [lsearch -all -inline -glob [split $resimtest::nominal "\n"] "PASS*"] "\n"]
}

# The pin's delay-equivalent capacitance, measured on the committed files (whose verdict is the next
# case's).
case $resimtest::pincap_case {
    lassign [benchtest::run {*}[resimtest::gate pincap -checks pincap]] resimtest::pincap_rc resimtest::pincap_out
    if {[regexp -line {^\S+: ERROR.*$} $resimtest::pincap_out e]} { error $e }
    set resimtest::eqcap [resimtest::pincaps $resimtest::pincap_out {typ slow}]
    keep resimtest::pincap_rc resimtest::pincap_out resimtest::eqcap
    dict for {c attrs} $resimtest::eqcap {
        dict for {a r} $attrs {
            puts "      $c $a: bench [dict get $r bench] pF, liberty [dict get $r liberty] pF, whole-window charge over VDD [dict get $r whole] pF"
        }
    }
}
case "independent bench: swinv_1's committed pin capacitances within 20 % of the delay-equivalent capacitance at typ and slow" -items {liberty.pin_capacitance} -needs [list $resimtest::pincap_case] {
    if {$resimtest::pincap_rc eq ""} { error "no nominal pin capacitance run" }
    if {$resimtest::pincap_rc} { error "the bench failed: [benchtest::fails_of $resimtest::pincap_out]" }
}

case "independent bench: every Liberty entry type of swinv_1 at typ and slow against its own simulation" -items {cell.swinv_1.resim} {
    set out [benchtest::passes {*}[resimtest::gate entries -checks entries]]
    puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
}

case "independent bench shares nothing with the characterizer: it runs with swelk::spice and swelk::liberty absent" {
    set t [benchtest::dir resim_alone]
    set R [swelk::test::root]
    foreach d {bench tech liberty} { file copy [file join $R $d] [file join $t $d] }
    file mkdir [file join $t scripts bench] [file join $t lib tcl swelk] [file join $t cells]
    file copy [file join $R scripts bench resim.tcl] [file join $t scripts bench]
    file copy [file join $R cells cells.tsv] [file join $t cells]
    foreach f {table.tcl pkgIndex.tcl} { file copy [file join $R lib tcl swelk $f] [file join $t lib tcl swelk] }
    set out [exec tclsh [file join $t scripts bench resim.tcl] -cell swinv_1 -checks arc -corners typ \
                 -netlist [file join [swelk::test::build] pex swinv_1 swinv_1_pex.spice] -run [file join $t run] 2>@1]
    if {![string match "*all checks passed*" $out]} { error $out }
    # The pin capacitance check runs there too (its verdict on the committed values is judged above).
    catch {exec tclsh [file join $t scripts bench resim.tcl] -cell swinv_1 -checks pincap -corners typ \
               -netlist [file join [swelk::test::build] pex swinv_1 swinv_1_pex.spice] -run [file join $t run] 2>@1} out
    if {[regexp -line {^\S+: ERROR.*$} $out e]} { error $e }
    resimtest::pincaps $out typ
    foreach f [concat [glob [file join $R bench *]] [list [file join $R scripts bench resim.tcl]]] {
        set d [benchtest::readfile $f]
        if {[regexp {package require swelk::(spice|liberty)|(source|exec)[^\n]*(spice|liberty|characterize)\.tcl} $d m]} {
            error "[file tail $f] uses the characterizer: $m"
        }
    }
}

# Just past the limit: one table value at the reference point, 5 % or 2 ps + 0.1 ps above and below
# the bench's value, at one corner and one edge; everything else as committed.
foreach corner {typ slow} {
    foreach tb {cell_rise cell_fall} {
        foreach side {above below} {
            case "independent bench: the Liberty's $corner $tb at the reference point 5 % or 2 ps + 0.1 ps $side the bench fails, only that entry" -needs [list $resimtest::nominal_case] [string map [list @C@ $corner @T@ $tb @S@ $side] {
                if {$resimtest::nominal eq ""} { error "no nominal run" }
                set b [benchtest::reported $resimtest::nominal "PASS @C@ arc A->Y @T@ *" bench]
                set v [format %.6g [benchtest::past $b @S@]]
                set d [benchtest::libcopy resim_@C@_@T@_@S@ [list [list @C@ [list benchtest::in_cell swinv_1 [list benchtest::set_entry @T@ $resimtest::si $resimtest::li $v]]]]]
                benchtest::fails [list "FAIL @C@ arc A->Y @T@ *"] {*}[resimtest::gate past_@C@_@T@_@S@ -checks arc -libdir $d]
            }]
        }
    }
}
case "independent bench: the Liberty's typ cell_rise just inside the limit on each side passes" -needs [list $resimtest::nominal_case] {
    if {$resimtest::nominal eq ""} { error "no nominal run" }
    set b [benchtest::reported $resimtest::nominal "PASS typ arc A->Y cell_rise *" bench]
    foreach side {above below} {
        set v [format %.6g [benchtest::inside $b $side]]
        set d [benchtest::libcopy resim_inside_$side [list [list typ [list benchtest::in_cell swinv_1 [list benchtest::set_entry cell_rise $resimtest::si $resimtest::li $v]]]]]
        benchtest::passes {*}[resimtest::gate inside_$side -checks arc -corners typ -libdir $d]
    }
}

# Entry types, each damaged in a copy of the typ file (the bench's entries run on that corner).
proc resimtest::entry_case {title name edit patterns} {
    case "independent bench: $title fails" -needs [list $resimtest::pincap_case] [list apply {{name edit patterns} {
        set d [resimtest::libcopy resim_$name [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
        benchtest::fails $patterns {*}[resimtest::gate $name -checks entries -corners typ -libdir $d]
    }} $name $edit $patterns]
}

resimtest::entry_case "cell_rise and cell_fall tables swapped" swap_delay \
    {benchtest::swap_groups cell_rise cell_fall} {"FAIL typ cell_rise *" "FAIL typ cell_fall *"}
resimtest::entry_case "rise_transition and fall_transition tables swapped" swap_transition \
    {benchtest::swap_groups rise_transition fall_transition} {"FAIL typ rise_transition *" "FAIL typ fall_transition *"}
# swinv_1's rise and fall internal energies lie 2 to 5 % apart, inside the 5 % tolerance: the
# swap must fail the edge-order check at every typ point; the value checks may fail too.
resimtest::entry_case "rise_power and fall_power tables swapped" swap_power \
    {benchtest::swap_groups rise_power fall_power} \
    {"FAIL typ edge order rise_power/fall_power at (0.0966 ns,*" "FAIL typ edge order rise_power/fall_power at (0.0186 ns,*"
     "FAIL typ edge order rise_power/fall_power at (2.5074 ns,*" "?FAIL typ rise_power *" "?FAIL typ fall_power *"}
# The pin's rise and fall capacitances lie about 3 % apart, inside the 20 % tolerance: written the
# wrong way round they must fail the edge-order check (the copy starts from the bench's values).
resimtest::entry_case "rise_capacitance and fall_capacitance of pin A swapped" swap_pin_cap \
    {apply {{sub} {
        set r [benchtest::get_attr rise_capacitance "pin (A)" $sub]
        set f [benchtest::get_attr fall_capacitance "pin (A)" $sub]
        if {$r == $f} { error "rise and fall capacitance are equal: $r" }
        set sub [benchtest::set_attr rise_capacitance $f "pin (A)" $sub]
        return [benchtest::set_attr fall_capacitance $r "pin (A)" $sub]
    }}} {"FAIL typ edge order pin A rise_capacitance/fall_capacitance*"}
resimtest::entry_case "cell_rise table halved" half_delay \
    {benchtest::scale_table cell_rise 0.5} {"FAIL typ cell_rise *"}
resimtest::entry_case "fall_transition table doubled" double_transition \
    {benchtest::scale_table fall_transition 2.0} {"FAIL typ fall_transition *"}
resimtest::entry_case "rise_power table doubled" double_power \
    {benchtest::scale_table rise_power 2.0} {"FAIL typ rise_power *"}

# A copy of the typ Liberty with ATTR of PIN halved must fail the entry check named by PATTERN.
proc resimtest::halved_attr {dir attr pin pattern} {
    set edit [list apply {{attr pin sub} {
        set v [benchtest::get_attr $attr "pin ($pin)" $sub]
        return [benchtest::set_attr $attr [format %.6g [expr {$v / 2.0}]] "pin ($pin)" $sub]
    }} $attr $pin]
    set d [libcopy resim_$dir [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
    benchtest::fails [list $pattern] {*}[gate $dir -checks entries -corners typ -libdir $d]
}

case "independent bench: the input pin capacitance halved fails" -needs [list $resimtest::pincap_case] {
    resimtest::halved_attr half_cap capacitance A "FAIL typ pin A capacitance*"
}

# Pin capacitance (Swelk specification, §6.6; limit of §10: within 20 % of the delay-equivalent
# capacitance). One of the three values 21 % above or below the bench's value at one corner, the
# other corner and the other two values at the bench's values: only the planted line fails. Each
# attribute is planted above and below, each corner gets each side.
foreach {corner attr side} {
    typ capacitance above       slow capacitance below
    slow rise_capacitance above typ rise_capacitance below
    typ fall_capacitance above  slow fall_capacitance below
} {
    case "independent bench: the Liberty's $corner pin A $attr 21 % $side the delay-equivalent capacitance fails, only that entry" -needs [list $resimtest::pincap_case] [string map [list @C@ $corner @A@ $attr @F@ [expr {$side eq "above" ? 1.21 : 0.79}] @S@ $side] {
        set d [resimtest::libcopy resim_pincap_@C@_@A@_@S@ [list [resimtest::scaled @C@ {@A@ @F@}]]]
        # Moving one edge's value by 21 % may turn the edges' order as well.
        benchtest::fails [list "FAIL @C@ pin A @A@: *" "?FAIL @C@ edge order pin A *"] {*}[resimtest::gate pincap_@C@_@A@_@S@ -checks pincap -libdir $d]
    }]
}
case "independent bench: pin A's three capacitance values 19 % off the delay-equivalent capacitance, above and below, at typ and slow pass" -needs [list $resimtest::pincap_case] {
    set d [resimtest::libcopy resim_pincap_inside [list \
        [resimtest::scaled typ {capacitance 1.19 rise_capacitance 1.19 fall_capacitance 1.19}] \
        [resimtest::scaled slow {capacitance 0.81 rise_capacitance 0.81 fall_capacitance 0.81}]]]
    puts [join [lsearch -all -inline -glob [split [benchtest::passes {*}[resimtest::gate pincap_inside -checks pincap -libdir $d]] "\n"] "PASS*"] "\n"]
}
# The pin capacitance as it was written before the delay-equivalent measure: the whole charge the
# input draws over an edge's window over VDD (Miller charge included), as the bench measures it
# at the reference point, in place of the three values at both corners: every line fails.
case "independent bench: the whole-window input charge over VDD written as pin A's three capacitance values at typ and slow fails" -needs [list $resimtest::pincap_case] {
    set edits {}
    foreach c {typ slow} {
        set vals {}
        foreach a {capacitance rise_capacitance fall_capacitance} {
            lappend vals $a =[dict get $resimtest::eqcap $c $a whole]
        }
        lappend edits [resimtest::scaled $c $vals]
    }
    set d [resimtest::libcopy resim_pincap_whole $edits]
    set pats {}
    foreach c {typ slow} { foreach a {capacitance rise_capacitance fall_capacitance} { lappend pats "FAIL $c pin A $a: *" } }
    # The whole-window charge is about equal on both edges: the edge order may fail as well.
    lappend pats "?FAIL * edge order pin A *"
    benchtest::fails $pats {*}[resimtest::gate pincap_whole -checks pincap -libdir $d]
}
case "independent bench: a Liberty file without pin A's fall_capacitance fails" -needs [list $resimtest::pincap_case] {
    set d [resimtest::libcopy resim_pincap_noattr [list [list slow [list benchtest::in_cell swinv_1 {benchtest::drop_attr fall_capacitance "pin (A)"}]]]]
    benchtest::fails ERROR {*}[resimtest::gate pincap_noattr -checks pincap -libdir $d]
}

# The bench on a pin of known load (tests/cases/bench/pin_standin.spice): CPIN to VSS, and CDIR
# more only while the pin rises. It must read about CPIN + CDIR rising and CPIN falling (a swapped
# edge, a factor of 2 or a wrong driver shows), and a pin outside the sweep is an error.
proc resimtest::standin {name cpin cdir} {
    variable work
    set t [benchtest::readfile [file join [swelk::test::root] tests cases bench pin_standin.spice]]
    return [benchtest::writefile [file join $work $name.spice] [string map [list @CELL@ swinv_1 @CPIN@ $cpin @CDIR@ $cdir] $t]]
}
case "independent bench: a stand-in pin of 3.0 fF, 4.5 fF while rising, reads 4.5 fF rising and 3.0 fF falling at typ and slow" {
    set n [resimtest::standin standin_3p0_1p5 3.0 1.5]
    lassign [benchtest::run {*}[resimtest::gate standin -checks pincap -netlist $n]] rc out
    if {[regexp -line {^\S+: ERROR.*$} $out e]} { error $e }
    set m [resimtest::pincaps $out {typ slow}]
    # The clamp takes up to 3 % off the rising edge's extra 1.5 fF (see the stand-in's header).
    foreach c {typ slow} {
        foreach {a want tol} {rise_capacitance 0.0045 0.03 fall_capacitance 0.0030 0.01 capacitance 0.00375 0.02} {
            set got [dict get $m $c $a bench]
            puts "      $c $a: bench $got pF, stand-in $want pF"
            if {abs($got - $want) > $tol * $want} { error "$c $a: the bench read $got pF for a $want pF stand-in (limit [expr {100 * $tol}] %)" }
        }
    }
}
foreach {side cpin} {below 0.5 above 22.0} {
    case "independent bench: a pin of $cpin fF ($side the swept capacitors) is an error, not a pass" [string map [list @S@ $side @P@ $cpin] {
        set n [resimtest::standin standin_@S@ @P@ 0.001]
        set out [benchtest::fails ERROR {*}[resimtest::gate standin_@S@ -checks pincap -corners typ -netlist $n]]
        if {![string match "*outside the swept range*" $out]} { error "the error is not the sweep's range: [benchtest::fails_of $out]" }
    }]
}

# The bench picks the two capacitors whose delays bracket the pin's, from the least to the
# greatest: the same answer for the sweep in either order, and an error below the least or above
# the greatest delay.
case "independent bench picking: the delay-equivalent capacitor is interpolated between the bracketing capacitors, sweep in either order; outside is an error" {
    source [file join [swelk::test::root] bench lib.tcl]
    set caps {1.0 2.0 3.0 4.0}; set ds {10.0 16.0 21.0 25.0}
    foreach {cs dl} [list $caps $ds [lreverse $caps] [lreverse $ds]] {
        foreach {d want} {16.0 2.0 18.5 2.5 10.0 1.0 25.0 4.0 24.0 3.75} {
            set got [bench::equiv_cap $cs $dl $d]
            if {abs($got - $want) > 1e-9} { error "equiv_cap {$cs} {$dl} $d gave $got, not $want" }
        }
        foreach d {9.99 25.01} {
            if {![catch {bench::equiv_cap $cs $dl $d} e] || ![string match "*outside the swept range*" $e]} {
                error "equiv_cap {$cs} {$dl} $d did not stop outside the sweep: $e"
            }
        }
    }
    if {![catch {bench::equiv_cap {1.0 2.0 3.0} {10.0 9.0 12.0} 11.0}]} { error "a delay that does not grow with the capacitor was taken" }
}

# cell_leakage_power is the mean of the states: the least or the greatest written in its place fails.
foreach which {min max} {
    case "independent bench: cell_leakage_power written as the $which of the states (not their mean) fails" -needs [list $resimtest::pincap_case] [string map [list @W@ $which] {
        set edit {apply {{sub} {
            set vals {}
            foreach {- v} [regexp -all -inline {leakage_power \(\) \{\s*value : ([0-9.eE+-]+);} $sub] { lappend vals $v }
            if {[llength $vals] != 2 || [lindex $vals 0] == [lindex $vals 1]} { error "expected two unequal states: $vals" }
            return [benchtest::set_attr cell_leakage_power [tcl::mathfunc::@W@ {*}$vals] "" $sub]
        }}}
        set d [resimtest::libcopy resim_leak_@W@ [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
        benchtest::fails {"FAIL typ cell_leakage_power*"} {*}[resimtest::gate leak_@W@ -checks entries -corners typ -libdir $d]
    }]
}

# max_capacitance: the load at which the slower transition reaches the limit. Written from the
# faster transition instead (min for max: about the ratio of the two transitions at the last load
# larger), or halved, it fails.
case "independent bench: max_capacitance from the faster output transition (min where the max belongs) fails" -needs [list $resimtest::pincap_case] {
    set edit {apply {{sub} {
        set mc [benchtest::get_attr max_capacitance "pin (Y)" $sub]
        # The ratio of the two transitions at the smallest slew and the largest load of the tables.
        set r [regexp -inline {rise_transition \([^)]*\) \{[^\}]*values \([\s\\]*"([^"]*)"} $sub]
        set f [regexp -inline {fall_transition \([^)]*\) \{[^\}]*values \([\s\\]*"([^"]*)"} $sub]
        set tr [lindex [split [lindex $r 1] ","] end]; set tf [lindex [split [lindex $f 1] ","] end]
        set k [expr {max($tr, $tf) / min($tr, $tf)}]
        if {$k < 1.1} { error "the two transitions differ by less than 10 %: $tr, $tf" }
        return [benchtest::set_attr max_capacitance [format %.6g [expr {$mc * $k}]] "pin (Y)" $sub]
    }}}
    set d [resimtest::libcopy resim_maxcap_min [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
    benchtest::fails {"FAIL typ max_capacitance*"} {*}[resimtest::gate maxcap_min -checks entries -corners typ -libdir $d]
}
case "independent bench picking: the slower transition is the greater, rise or fall slower (both orders)" {
    source [file join [swelk::test::root] bench lib.tcl]
    foreach {a b want} {0.9 1.3 1.3 1.3 0.9 1.3} {
        set got [bench::slower $a $b]
        if {$got != $want} { error "slower $a $b gave $got, not $want" }
    }
}
case "independent bench: max_capacitance halved fails" -needs [list $resimtest::pincap_case] {
    resimtest::halved_attr maxcap_half max_capacitance Y "FAIL typ max_capacitance*"
}

case "independent bench: a Liberty file cut short fails" {
    set d [benchtest::libcopy resim_cut {}]
    set f [file join $d [swelk::table::corner slow liberty]]
    set t [benchtest::readfile $f]
    benchtest::writefile $f [string range $t 0 [expr {[string length $t] * 2 / 3}]]
    benchtest::fails ERROR {*}[resimtest::gate cut -checks arc -libdir $d]
}
case "independent bench: a missing Liberty file or netlist fails" {
    set d [benchtest::libcopy resim_missing {}]
    file delete [file join $d [swelk::table::corner typ liberty]]
    benchtest::fails ERROR {*}[resimtest::gate missing -checks arc -libdir $d]
    benchtest::fails ERROR {*}[resimtest::gate missing_net -checks arc -netlist [file join $resimtest::work none.spice]]
}

# ---------------------------------------------------------------------------------------------
# The other cells. swinv_4 and swbuf_4: the arc and every entry type, on their own pins (the
# bench takes them from the Liberty cell) and their own timing sense (the bench's DC levels).
foreach c {swinv_4 swbuf_4} {
    case "independent bench: $c's arc (cell_rise, cell_fall) at typ and slow within 5 % or 2 ps of the Liberty" -items [list cell.$c.resim] [string map [list @C@ $c] {
        set out [benchtest::passes bench/resim.tcl -cell @C@ -checks arc -run [file join $resimtest::work @C@_arc]]
        puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
    }]
    case "independent bench: every Liberty entry type of $c at typ and slow against its own simulation" -items [list cell.$c.resim liberty.pin_capacitance] [string map [list @C@ $c] {
        set out [benchtest::passes bench/resim.tcl -cell @C@ -checks entries -run [file join $resimtest::work @C@_entries]]
        puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
    }]
}
case "independent bench: swbuf_4's timing_sense written negative_unate at slow fails that check alone" {
    set d [benchtest::libcopy resim_buf_sense [list [list slow [list benchtest::in_cell swbuf_4 [list string map {positive_unate negative_unate}]]]]]
    benchtest::fails {"FAIL slow timing_sense A->X*"} bench/resim.tcl -cell swbuf_4 -checks arc -libdir $d -run [file join $resimtest::work buf_sense]
}
case "independent bench: swbuf_4's cell_rise and cell_fall tables swapped at typ fail the arc" {
    set d [benchtest::libcopy resim_buf_swap [list [list typ [list benchtest::in_cell swbuf_4 [list benchtest::swap_groups cell_rise cell_fall]]]]]
    benchtest::fails {"FAIL typ arc A->X cell_rise*" "FAIL typ arc A->X cell_fall*"} bench/resim.tcl -cell swbuf_4 -checks arc -libdir $d -run [file join $resimtest::work buf_swap]
}

# swtie: no arc; its functions and its leakage against the bench's DC run.
case "independent bench: swtie's pin functions and leakage at typ and slow against its own DC simulation" -items {cell.swtie.resim} {
    set out [benchtest::passes bench/resim.tcl -cell swtie -run [file join $resimtest::work swtie]]
    puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*"] "\n"]
}
case "independent bench: swtie's HI and LO functions swapped at typ fail both function checks there alone" {
    set d [benchtest::libcopy resim_tie_swap [list [list typ [list benchtest::in_cell swtie [list string map {{function : "1";} {function : "@";} {function : "0";} {function : "1";}}]]] \
                                                 [list typ [list benchtest::in_cell swtie [list string map {{function : "@";} {function : "0";}}]]]]]
    benchtest::fails {"FAIL typ pin HI function*" "FAIL typ pin LO function*"} bench/resim.tcl -cell swtie -libdir $d -run [file join $resimtest::work tie_swap]
}
# The check holds the bench's value to 5 % of the Liberty's: a Liberty value L fails once
# |bench - L| > 0.05 L, i.e. above bench / 0.95 or below bench / 1.05. Just past: 0.1 % beyond
# those; just inside: 0.1 % short of them (from the committed value, which equals the bench's to
# its printed digits).
foreach {corner f side} {typ 1.05368 "just past, above" typ 0.95143 "just past, below" slow 1.05368 "just past, above" slow 0.95143 "just past, below"} {
    case "independent bench: swtie's cell_leakage_power $side the limit at $corner (committed x $f) fails that check alone" [string map [list @C@ $corner @F@ $f] {
        set d [benchtest::libcopy resim_tie_leak_@C@_@F@ [list [list @C@ [list benchtest::in_cell swtie [list apply {{f sub} {
            if {![regexp {cell_leakage_power : ([0-9.eE+-]+);} $sub -> v]} { error "no cell_leakage_power" }
            return [string map [list "cell_leakage_power : $v;" "cell_leakage_power : [format %.6g [expr {$v * $f}]];"] $sub]
        }} @F@]]]]]
        benchtest::fails {"FAIL @C@ cell_leakage_power*"} bench/resim.tcl -cell swtie -libdir $d -run [file join $resimtest::work tie_leak_@C@_@F@]
    }]
}
foreach {corner f side} {typ 1.05158 above typ 0.95333 below} {
    case "independent bench: swtie's cell_leakage_power just inside the limit, $side, at $corner (committed x $f) passes" [string map [list @C@ $corner @F@ $f] {
        set d [benchtest::libcopy resim_tie_leakin_@C@_@F@ [list [list @C@ [list benchtest::in_cell swtie [list apply {{f sub} {
            if {![regexp {cell_leakage_power : ([0-9.eE+-]+);} $sub -> v]} { error "no cell_leakage_power" }
            return [string map [list "cell_leakage_power : $v;" "cell_leakage_power : [format %.6g [expr {$v * $f}]];"] $sub]
        }} @F@]]]]]
        benchtest::passes bench/resim.tcl -cell swtie -libdir $d -run [file join $resimtest::work tie_leakin_@C@_@F@]
    }]
}
