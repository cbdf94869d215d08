# Originality gate (Swelk specification, §6.3): scripts/xor/xor.py on the built cells, on layouts
# made at test time from the kit's sg13g2_inv_1 (never committed) by the case "xor: the test layouts
# were made" in its run folder, and on missing and garbled inputs. The cases that read those
# layouts need that case.
package require swelk::table
namespace eval xortest {
    variable root [swelk::test::root]
    variable build [swelk::test::build]
    variable py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    variable run [swelk::test::work xor]
    variable n 0
    # Set by the case that makes the test layouts: their folder and make_cases.py's output (the
    # planted areas).
    variable maker "xor: the test layouts were made"
    variable cases ""
    variable areas ""
}

# Runs the gate; returns {exit-status report-text output}.
proc xortest::xor {swelk cells kit} {
    variable py; variable root; variable run; variable n
    set rep [file join $run report_[incr n].txt]
    file delete $rep
    set rc [catch {exec $py [file join $root scripts xor xor.py] --swelk $swelk --cells $cells \
                       --kit $kit --report $rep 2>@1} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "xor.py did not run: $out" }
    set text ""
    if {[file exists $rep]} { set f [open $rep]; set text [read $f]; close $f }
    return [list $rc $text $out]
}

# The report row of CELL as a dict.
proc xortest::row {text cell} {
    foreach line [split $text "\n"] {
        set w [split $line "\t"]
        if {[lindex $w 0] eq $cell} {
            return [dict create least [lindex $w 1] kit [lindex $w 2] Activ [lindex $w 3] \
                        GatPoly [lindex $w 4] Metal1 [lindex $w 5] verdict [lindex $w 6]]
        }
    }
    error "the report has no row for $cell"
}

file mkdir $xortest::run

foreach xortest::cell [swelk::table::cellnames] {
    case "xor: $xortest::cell equals no kit cell" -items [list cell.$xortest::cell.xor] {
        lassign [xortest::xor [file join $xortest::build gds] $xortest::cell $xortest::kit] rc text out
        if {$rc} { error "the gate failed: $out" }
        if {![regexp {kit_cells\t(\d+)} $text -> nk] || $nk < 80} { error "the report compared too few kit cells: $text" }
        set r [xortest::row $text $xortest::cell]
        if {[dict get $r verdict] ne "differs" || [dict get $r least] <= 0} { error "report row: $r" }
    }
}

case "xor: the whole library in one run, report in order" {
    set cells [swelk::table::cellnames]
    lassign [xortest::xor [file join $xortest::build gds] $cells $xortest::kit] rc text out
    if {$rc} { error "the gate failed: $out" }
    if {![regexp "swelk_cells\t[llength $cells]\n" $text] || ![regexp {pairs\t(\d+)} $text -> p]} {
        error "report header: $text"
    }
    regexp {kit_cells\t(\d+)} $text -> nk
    if {$p != [llength $cells] * $nk} { error "pairs $p, not [llength $cells] x $nk" }
}

case $xortest::maker {
    set xortest::cases [file join $xortest::run cases]
    set xortest::made [catch {exec $xortest::py [file join $xortest::root tests cases xor make_cases.py] \
        $xortest::kit [file join $xortest::build gds swinv_1.gds] $xortest::cases 2>@1} xortest::areas]
    keep xortest::cases xortest::areas
    if {$xortest::made} { error "make_cases.py: $xortest::areas" }
}

case "xor: a kit cell's three layers under a Swelk name are caught" -needs [list $xortest::maker] {
    set out [must_fail {*}[list $xortest::py [file join $xortest::root scripts xor xor.py] \
        --swelk [file join $xortest::cases copy] --cells swinv_1 --kit $xortest::kit \
        --report [file join $xortest::run copy_report.txt]]]
    if {![string match "*swinv_1 equals the kit cell sg13g2_inv_1*" $out]} { error "wrong reason: $out" }
}

# One layer changed by a 5 nm strip (added, or cut), the other two equal: not equal, and the
# report shows that layer alone.
foreach xortest::layer {Activ GatPoly Metal1} {
    foreach xortest::side {plus minus} {
        case "xor: swinv_1 = sg13g2_inv_1 but for a 5 nm strip of $xortest::layer ($xortest::side) is not equal" -needs [list $xortest::maker] {
            lassign [xortest::xor [file join $xortest::cases ${xortest::layer}_$xortest::side] swinv_1 $xortest::kit] rc text out
            if {$rc} { error "the gate failed where one layer differs: $out" }
            set r [xortest::row $text swinv_1]
            if {[dict get $r kit] ne "sg13g2_inv_1"} { error "least XOR with [dict get $r kit], not sg13g2_inv_1: $r" }
            foreach l {Activ GatPoly Metal1} {
                set a [dict get $r $l]
                if {$l eq $xortest::layer ? !($a > 0) : ($a != 0)} { error "$l XOR area $a: $r" }
            }
            if {![regexp "(?n)^${xortest::layer}_$xortest::side (\\d+)$" $xortest::areas -> nm2]} {
                error "no planted area for this case"
            }
            if {abs([dict get $r least] - $nm2 * 1e-6) > 1e-6} { error "least [dict get $r least] um2, planted $nm2 nm2" }
        }
    }
}

# The least XOR area and its kit cell, in both orders: the near cell called kit_a, then kit_b.
foreach {xortest::order xortest::near xortest::far} {near_a kit_a kit_b near_b kit_b kit_a} {
    case "xor: the least XOR names the nearest kit cell ($xortest::near near, $xortest::far far)" -needs [list $xortest::maker] {
        lassign [xortest::xor [file join $xortest::build gds] swinv_1 [file join $xortest::cases $xortest::order kit.gds]] rc text out
        if {$rc} { error "the gate failed: $out" }
        set r [xortest::row $text swinv_1]
        regexp {(?n)^near (\d+)$} $xortest::areas -> nm2
        if {[dict get $r kit] ne $xortest::near} { error "named [dict get $r kit], not $xortest::near: $r" }
        if {abs([dict get $r least] - $nm2 * 1e-6) > 1e-6} { error "least [dict get $r least], near is $nm2 nm2" }
    }
}

case "xor: missing Swelk GDS fails" {
    set empty [file join $xortest::run empty]
    file delete -force $empty; file mkdir $empty
    set out [must_fail $xortest::py [file join $xortest::root scripts xor xor.py] --swelk $empty \
                 --cells swinv_1 --kit $xortest::kit --report [file join $xortest::run r_missing.txt]]
    if {![string match "*no GDS*" $out]} { error "wrong reason: $out" }
}

case "xor: missing kit GDS fails" {
    set out [must_fail $xortest::py [file join $xortest::root scripts xor xor.py] --swelk [file join $xortest::build gds] \
                 --cells swinv_1 --kit [file join $xortest::run nokit.gds] --report [file join $xortest::run r_nokit.txt]]
    if {![string match "*no GDS*nokit.gds*" $out]} { error "wrong reason: $out" }
}

case "xor: garbled kit GDS and garbled Swelk GDS fail" -needs [list $xortest::maker] {
    set g [file join $xortest::cases garbled.gds]
    set out [must_fail $xortest::py [file join $xortest::root scripts xor xor.py] --swelk [file join $xortest::build gds] \
                 --cells swinv_1 --kit $g --report [file join $xortest::run r_garbled.txt]]
    if {![string match "*cannot read*" $out]} { error "wrong reason (kit): $out" }
    set d [file join $xortest::run garbled_swelk]
    file mkdir $d
    file copy -force $g [file join $d swinv_1.gds]
    set out [must_fail $xortest::py [file join $xortest::root scripts xor xor.py] --swelk $d \
                 --cells swinv_1 --kit $xortest::kit --report [file join $xortest::run r_garbled2.txt]]
    if {![string match "*cannot read*" $out]} { error "wrong reason (Swelk): $out" }
}

case "xor: a Swelk GDS with none of the three layers fails" -needs [list $xortest::maker] {
    set out [must_fail $xortest::py [file join $xortest::root scripts xor xor.py] --swelk [file join $xortest::cases nolayers] \
                 --cells swinv_1 --kit $xortest::kit --report [file join $xortest::run r_nolayers.txt]]
    if {![string match "*holds none of Activ, GatPoly, Metal1*" $out]} { error "wrong reason: $out" }
}

case "xor: a kit GDS with none of the three layers fails" -needs [list $xortest::maker] {
    set out [must_fail $xortest::py [file join $xortest::root scripts xor xor.py] --swelk [file join $xortest::build gds] \
                 --cells swinv_1 --kit [file join $xortest::cases kit_nolayers.gds] --report [file join $xortest::run r_kitnolayers.txt]]
    if {![string match "*holds no cell with a prBoundary*" $out]} { error "wrong reason: $out" }
}
