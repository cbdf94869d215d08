# The independent re-simulation bench (Swelk specification, §6.6; limit of §10: within 5 % or 2 ps,
# whichever is larger) and the comparison of every Liberty entry type with its own simulation
# (DEVELOPERS.md, Gates: tightly enough to catch a factor of 2, a swapped edge and min for max).
# Gate: scripts/bench/resim.tcl (decks bench/*.sp, code bench/lib.tcl) on the committed Liberty and
# $BUILD/pex/swinv_1/swinv_1_pex.spice. Damaged Liberty copies go to each case's run folder
# (bench/resim_*). The cases just past and inside the limit need the arc case's bench values (it
# keeps them).
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval resimtest {
    variable nominal {}
    variable nominal_case "independent bench: swinv_1 A->Y arc (cell_rise, cell_fall) at typ and slow within 5 % or 2 ps of the Liberty"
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

case $resimtest::nominal_case -items {cell.swinv_1.resim} {
    set resimtest::nominal [benchtest::passes {*}[resimtest::gate arc -checks arc]]
    keep resimtest::nominal
    puts [join [lsearch -all -inline -glob [split $resimtest::nominal "\n"] "PASS*"] "\n"]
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
    case "independent bench: $title fails" [list apply {{name edit patterns} {
        set d [benchtest::libcopy resim_$name [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
        benchtest::fails $patterns {*}[resimtest::gate $name -checks entries -corners typ -libdir $d]
    }} $name $edit $patterns]
}

resimtest::entry_case "cell_rise and cell_fall tables swapped" swap_delay \
    {benchtest::swap_groups cell_rise cell_fall} {"FAIL typ cell_rise *" "FAIL typ cell_fall *"}
resimtest::entry_case "rise_transition and fall_transition tables swapped" swap_transition \
    {benchtest::swap_groups rise_transition fall_transition} {"FAIL typ rise_transition *" "FAIL typ fall_transition *"}
resimtest::entry_case "rise_power and fall_power tables swapped" swap_power \
    {benchtest::swap_groups rise_power fall_power} {"FAIL typ rise_power *" "FAIL typ fall_power *"}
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
    set d [benchtest::libcopy resim_$dir [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
    benchtest::fails [list $pattern] {*}[gate $dir -checks entries -corners typ -libdir $d]
}

case "independent bench: the input pin capacitance halved fails" {
    resimtest::halved_attr half_cap capacitance A "FAIL typ pin A capacitance*"
}

# cell_leakage_power is the mean of the states: the least or the greatest written in its place fails.
foreach which {min max} {
    case "independent bench: cell_leakage_power written as the $which of the states (not their mean) fails" [string map [list @W@ $which] {
        set edit {apply {{sub} {
            set vals {}
            foreach {- v} [regexp -all -inline {leakage_power \(\) \{\s*value : ([0-9.eE+-]+);} $sub] { lappend vals $v }
            if {[llength $vals] != 2 || [lindex $vals 0] == [lindex $vals 1]} { error "expected two unequal states: $vals" }
            return [benchtest::set_attr cell_leakage_power [tcl::mathfunc::@W@ {*}$vals] "" $sub]
        }}}
        set d [benchtest::libcopy resim_leak_@W@ [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
        benchtest::fails {"FAIL typ cell_leakage_power*"} {*}[resimtest::gate leak_@W@ -checks entries -corners typ -libdir $d]
    }]
}

# max_capacitance: the load at which the slower transition reaches the limit. Written from the
# faster transition instead (min for max: about the ratio of the two transitions at the last load
# larger), or halved, it fails.
case "independent bench: max_capacitance from the faster output transition (min where the max belongs) fails" {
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
    set d [benchtest::libcopy resim_maxcap_min [list [list typ [list benchtest::in_cell swinv_1 $edit]]]]
    benchtest::fails {"FAIL typ max_capacitance*"} {*}[resimtest::gate maxcap_min -checks entries -corners typ -libdir $d]
}
case "independent bench picking: the slower transition is the greater, rise or fall slower (both orders)" {
    source [file join [swelk::test::root] bench lib.tcl]
    foreach {a b want} {0.9 1.3 1.3 1.3 0.9 1.3} {
        set got [bench::slower $a $b]
        if {$got != $want} { error "slower $a $b gave $got, not $want" }
    }
}
case "independent bench: max_capacitance halved fails" {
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
