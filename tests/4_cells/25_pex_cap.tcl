# The RC netlist keeps the layout's capacitance (Swelk specification, §6.4; limit §10: each net's
# total within 1 % of a plain C-only extraction of the same layout). Gate: scripts/pex/cap_check.tcl
# on $BUILD/pex/<cell>/<cell>_pex.spice and $BUILD/pex/<cell>/plain/<cell>_c.spice ("make pex").
# Damaged netlists are copies written in each case's run folder (bench/pexcap_*); Magic's former
# recipe is run by the case that needs it, from tests/cases/pex/doubled_recipe.tcl.
source [file join [swelk::test::root] tests cases bench helpers.tcl]

namespace eval captest {
    variable B [swelk::test::build]
    variable R [swelk::test::root]
    proc rc {cell} { variable B; return [file join $B pex $cell ${cell}_pex.spice] }
    proc plain {cell} { variable B; return [file join $B pex $cell plain ${cell}_c.spice] }
    proc gate {rcfile cell {plainfile ""}} {
        if {$plainfile eq ""} { set plainfile [plain $cell] }
        return [list pex/cap_check.tcl $rcfile $plainfile $cell]
    }
    # The gate's RC and plain totals (fF) of NET, from its output.
    proc totals {out cell net} {
        foreach l [split $out "\n"] {
            if {[regexp "^(PASS|FAIL) $cell net $net: RC (\\S+) fF, plain (\\S+) fF" $l -> - r p]} { return [list $r $p] }
        }
        error "no line for net $net in the gate's output: $out"
    }
    # TEXT with the capacitor between nets A and B (either order, on the nets' main nodes) set to
    # VALUE fF; get_cap returns its value in fF (Magic writes the netlist's capacitors in fF).
    proc set_cap {text a b value} {
        set re "(?n)^(C\\S+ (?:$a $b|$b $a) )(\\S+)f\$"
        if {[regexp -all $re $text] != 1} { error "not exactly one capacitor between $a and $b" }
        return [regsub $re $text "\\1[format %.6g $value]f"]
    }
    proc get_cap {text a b} {
        if {![regexp "(?n)^C\\S+ (?:$a $b|$b $a) (\\S+)f\$" $text -> v]} { error "no capacitor between $a and $b" }
        return $v
    }
    # A copy of swinv_1's RC netlist in which net A's total is FACTOR times the plain total. The
    # difference is added to the A-VSS capacitor, which moves VSS's total by as much; where that
    # would take VSS past 0.8 % of its plain total, the Y-VSS (or else the VDD-VSS, or else the two
    # by halves) capacitor gives the difference back, so that VSS keeps its total and Y (or VDD, or
    # both) moves instead. Every net but A
    # stays within 0.8 % of its plain total, or it is an error.
    proc moved {name factor} {
        set text [benchtest::readfile [rc swinv_1]]
        set out [benchtest::passes {*}[gate [rc swinv_1] swinv_1]]
        foreach net {A Y VDD VSS} { set tot($net) [totals $out swinv_1 $net] }
        lassign $tot(A) r p
        set delta [expr {$factor * $p - $r}]
        set text [set_cap $text A VSS [expr {[get_cap $text A VSS] + $delta}]]
        foreach back {none Y VDD {Y VDD}} {
            set shift [dict create A $delta VSS $delta Y 0 VDD 0]
            if {$back ne "none"} {
                dict set shift VSS 0
                foreach b $back { dict set shift $b [expr {-$delta / [llength $back]}] }
            }
            set ok 1
            foreach net {Y VDD VSS} {
                lassign $tot($net) r p
                if {abs($r + [dict get $shift $net] - $p) > 0.008 * $p} { set ok 0 }
            }
            if {$ok} break
        }
        if {!$ok} { error "no capacitor takes the difference back with the other nets inside 0.8 %" }
        if {$back ne "none"} {
            foreach b $back { set text [set_cap $text $b VSS [expr {[get_cap $text $b VSS] - $delta / [llength $back]}]] }
        }
        return [benchtest::writefile [file join [benchtest::dir pexcap_$name] swinv_1_pex.spice] $text]
    }
}

foreach captest::cell [swelk::table::cellnames] {
    case "pex: $captest::cell's RC netlist keeps every net's total capacitance within 1 % of the plain C extraction" \
        -items {extract.cap_conserved} [string map [list @C@ $captest::cell] {
        set out [benchtest::passes {*}[captest::gate [captest::rc @C@] @C@]]
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|cap_check)}] "\n"]
    }]
}

case "pex: the netlist of Magic's recipe with the coupling counted twice fails the capacitance gate" {
    set d [benchtest::dir pexcap_doubled]
    file copy [file join [swelk::test::build] cells swinv_1 layout swinv_1.mag] $d
    set script [string map {@CELL@ swinv_1} [benchtest::readfile [file join $captest::R tests cases pex doubled_recipe.tcl]]]
    benchtest::writefile [file join $d doubled.tcl] $script
    set rcf [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set rc [catch {exec sh -c "cd '$d' && exec magic -dnull -noconsole -rcfile '$rcf' doubled.tcl > doubled.log 2>&1"} msg]
    set n [file join $d swinv_1_doubled.spice]
    if {$rc || ![file exists $n]} { error "Magic's recipe wrote no netlist: $msg" }
    set out [benchtest::fails {"FAIL swinv_1 net *"} {*}[captest::gate $n swinv_1]]
    # Every net with coupling is about half as large again as it should be.
    foreach net {A Y VDD} {
        lassign [captest::totals $out swinv_1 $net] r p
        if {$r < 1.3 * $p} { error "net $net: RC $r fF against plain $p fF: not the doubled coupling" }
    }
}

foreach {what factor verdict} {
    "1.1 % above" 1.011 fails "1.1 % below" 0.989 fails
    "0.9 % above (inside the limit)" 1.009 passes "0.9 % below (inside the limit)" 0.991 passes
} {
    case "pex: net A of swinv_1 $what the plain total $verdict, the other nets passing" [string map [list @F@ $factor @V@ $verdict] {
        set n [captest::moved f@F@ @F@]
        if {"@V@" eq "fails"} {
            set out [benchtest::fails {"FAIL swinv_1 net A:*"} {*}[captest::gate $n swinv_1]]
        } else {
            set out [benchtest::passes {*}[captest::gate $n swinv_1]]
        }
        lassign [captest::totals $out swinv_1 A] r p
        if {abs($r / $p - @F@) > 2e-4} { error "net A is at [expr {$r / $p}] of the plain total, not @F@" }
        if {[llength [lsearch -all -inline -glob [split $out "\n"] "PASS swinv_1 net *"]] != [expr {"@V@" eq "fails" ? 3 : 4}]} {
            error "the other nets do not all pass: $out"
        }
    }]
}

case "pex: an RC netlist cut short (no .ends) fails the capacitance gate" {
    set t [benchtest::readfile [captest::rc swinv_1]]
    set n [benchtest::writefile [file join [benchtest::dir pexcap_cut] swinv_1_pex.spice] [string range $t 0 [expr {[string first ".ends" $t] - 1}]]]
    benchtest::fails ERROR {*}[captest::gate $n swinv_1]
}

case "pex: an RC netlist without net A fails the capacitance gate, naming the missing net" {
    set keep {}
    foreach l [split [benchtest::readfile [captest::rc swinv_1]] "\n"] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set l [string map {" A " " "} $l] }
        if {[regexp {^[XRC]} $l] && [regexp {(^| )A(\.\S+)?( |$)} $l]} continue
        lappend keep $l
    }
    set n [benchtest::writefile [file join [benchtest::dir pexcap_missing] swinv_1_pex.spice] [join $keep "\n"]]
    set out [captest::gate $n swinv_1]
    lassign [benchtest::run {*}$out] rc text
    if {!$rc} { error "the gate passed: $text" }
    if {![regexp {(?n)^FAIL swinv_1 net A: missing from the RC netlist} $text]} { error "net A is not named missing: $text" }
}

case "pex: an unreadable capacitance value fails the capacitance gate" {
    set t [benchtest::readfile [captest::rc swinv_1]]
    set v [captest::get_cap $t A VSS]
    set t [regsub "(?n)^(C\\S+ (?:A VSS|VSS A) )\\S+\$" $t "\\1[string map {. o} $v]f"]
    set n [benchtest::writefile [file join [benchtest::dir pexcap_garbled] swinv_1_pex.spice] $t]
    set out [benchtest::fails ERROR {*}[captest::gate $n swinv_1]]
    if {![string match "*unreadable value*" $out]} { error "failed for another reason: $out" }
}

case "pex: a missing RC or plain netlist fails the capacitance gate" {
    set d [benchtest::dir pexcap_none]
    benchtest::fails ERROR {*}[captest::gate [file join $d none.spice] swinv_1]
    benchtest::fails ERROR {*}[captest::gate [captest::rc swinv_1] swinv_1 [file join $d none.spice]]
}

# swbuf_4 without the label of its inner node n1 (tests/patches/n1_label_removed.patch, a copy of the
# sources drawn and extracted on its own): the RC netlist loses the net's capacitors (README, how the
# layout is made), and the gate fails on n1 and on the nets it couples to.
case "pex: swbuf_4 drawn without the label of its inner node fails the capacitance gate" {
    set d [benchtest::dir pexcap_nolabel]
    set tree [swelk::test::copy_tree [file join $d tree]]
    swelk::test::apply_patch $tree n1_label_removed.patch
    set b [file join $d build]
    swelk::test::build_layout $tree swbuf_4 [file join $b cells swbuf_4 layout]
    set magic "magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]"
    if {[catch {exec env BUILD=$b SWELK_MAGIC=$magic tclsh [file join $tree scripts pex extract.tcl] swbuf_4 2>@1} msg]} {
        error "the copy did not extract: $msg"
    }
    set out [swelk::test::must_fail tclsh [file join $captest::R scripts pex cap_check.tcl] \
                 [file join $b pex swbuf_4 swbuf_4_pex.spice] [file join $b pex swbuf_4 plain swbuf_4_c.spice] swbuf_4]
    if {![regexp {FAIL swbuf_4 net a_\d+_\d+#: RC 0 fF} $out]} { error "failed, but not on the unlabelled net: $out" }
}

# The RC netlist in one order (scripts/pex/canonical.tcl): the build's netlist of swtspcn_1 with its
# elements reversed, renamed and the two-node elements' nodes turned comes out the same file as the
# netlist itself rewritten; a device's own nodes keep their order; an element of another kind, or
# no .ends, is an error.
case "pex: the canonical order of an RC netlist does not depend on the order Magic wrote it in" {
    source [file join $captest::R scripts pex canonical.tcl]
    set d [benchtest::dir canonical]
    set text [benchtest::readfile [captest::rc swtspcn_1]]
    set lines [split [string trimright $text "\n"] "\n"]
    set s [lsearch -regexp $lines {^\.subckt}]; set e [lsearch -regexp $lines {^\.ends}]
    set body {}
    set k 100
    foreach l [lreverse [lrange $lines [expr {$s + 1}] [expr {$e - 1}]]] {
        set w [regexp -all -inline {\S+} $l]
        set kind [string index [lindex $w 0] 0]
        if {$kind in {R C}} { set w [list $kind[incr k] [lindex $w 2] [lindex $w 1] [lindex $w 3]] } else { set w [lreplace $w 0 0 X[incr k]] }
        lappend body [join $w " "]
    }
    benchtest::writefile [file join $d shuffled.spice] [join [concat [lrange $lines 0 $s] $body [lrange $lines $e end]] "\n"]
    benchtest::writefile [file join $d asis.spice] $text
    canonical_netlist [file join $d shuffled.spice] swtspcn_1
    canonical_netlist [file join $d asis.spice] swtspcn_1
    set a [benchtest::readfile [file join $d asis.spice]]
    if {$a ne [benchtest::readfile [file join $d shuffled.spice]]} { error "the reversed netlist came out in another order" }
    # The build's netlist is already canonical; a device keeps its nodes' order (drain gate source bulk).
    if {$a ne $text} { error "the build's netlist of swtspcn_1 is not in the canonical order" }
    foreach l [split $a "\n"] {
        if {[regexp {^X\d+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_\w+)} $l -> dn gn sn bn m]} {
            if {![string match VDD* $bn] && ![string match VSS* $bn]} { error "a device's bulk is not a rail: $l" }
        }
    }
    benchtest::writefile [file join $d diode.spice] [string map [list ".ends" "D0 a b dmodel\n.ends"] $text]
    if {![catch {canonical_netlist [file join $d diode.spice] swtspcn_1} m] || ![string match "*not written in order here*" $m]} { error "an element of another kind passed: $m" }
    benchtest::writefile [file join $d cut.spice] [string map [list ".ends" ""] $text]
    if {![catch {canonical_netlist [file join $d cut.spice] swtspcn_1} m]} { error "a netlist without .ends passed" }
}
