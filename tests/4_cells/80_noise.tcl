# Supply noise (Swelk specification, §8.4; §4 "sized beside"). The kit cells of cells/noise.tsv
# extracted from the kit's GDS by scripts/pex/extract.tcl (make pex-kit, $BUILD/pex_kit/) and held to
# the capacitance gate; the committed report reports/noise.md against the independent bench
# scripts/noise/check.tcl (gate), with planted faults in copies of the report: a factor of 2 each
# way, a cell's rising and falling edges swapped, a mean current where the peak belongs, one figure
# just past the 1 % tolerance on each side (and just inside it), a ratio off by one printed digit,
# a missing or garbled report, a missing netlist; the first bench's own gates (scripts/noise/noise.tcl);
# the supply-noise section of the datasheets (scripts/datasheet/check.tcl) against the report.
# Copies go to each case's run folder. The latches (swtspcn_1 beside sg13g2_dlhq_1): a figure
# doubled, halved, the mean current written for the peak, rising and falling clock edges swapped,
# Q switching and Q steady swapped, a row missing, the Targets section wrong three ways, a stand-in
# netlist stated or given alone; the judgements of both benches on unequal inputs in both orders and
# at §10's limits. The latches' targets are figures of the run (build/figures.tsv, on the unmet list
# when missed); a met target has a case that names its item (noise.<cell>.peak or .charge). The
# logic cells' figures feed no item (§8.4's targets are the latches' and clock gates').
source [file join [swelk::test::root] tests cases bench helpers.tcl]
package require swelk::spice

namespace eval noisetest {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable report [file join [swelk::test::root] reports noise.md]
    variable sheet [file join [swelk::test::root] cells swinv_1 datasheet.md]
    # The nominal runs' bench values, one variable a row of cells/noise.tsv (bench_<cell>): name ->
    # rise|fall (logic) or "<edge>,<cycle>" (latch) -> peak|charge -> value (uA, fC).
    variable kits {}
    variable gds [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    variable cdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    foreach r [swelk::table::records [file join $R cells noise.tsv]] {
        if {[dict get $r kit] ni $kits} { lappend kits [dict get $r kit] }
    }
}

proc noisetest::kitnet {kit} { variable B; return [file join $B pex_kit $kit ${kit}_pex.spice] }
proc noisetest::magic {} {
    return "magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]"
}

# The independent check on FILE, run folder in the case's own folder NAME. A planted fault in the
# rows of one cell is checked with -cells (those rows measured and compared, the report's form
# whole); the nominal case and the make rule check every row.
proc noisetest::gate {name file args} {
    return [list noise/check.tcl -report $file -run [swelk::test::work check_$name] {*}$args]
}
# The nominal case of the row of cells/noise.tsv that measures CELL, and the bench values it kept.
proc noisetest::nominal {cell} {
    set row [row_of $cell]
    foreach r [swelk::table::records [file join $noisetest::R cells noise.tsv]] {
        if {[dict get $r cell] eq $row} { set kit [dict get $r kit] }
    }
    return "noise: the rows of $row and $kit in the committed report within the limits of the independent bench"
}
proc noisetest::bench_of {cell} { return [set ::noisetest::bench_[row_of $cell]] }
# The Swelk cell of cells/noise.tsv whose row measures CELL (a Swelk or a kit cell).
proc noisetest::row_of {cell} {
    variable R
    foreach r [swelk::table::records [file join $R cells noise.tsv]] {
        if {$cell in [list [dict get $r cell] [dict get $r kit]]} { return [dict get $r cell] }
    }
    error "no row of cells/noise.tsv measures $cell"
}

# Figures rows: the value of column COL (0 peak, 1 charge) of CELL at EDGE (rising/falling) in TEXT.
proc noisetest::fig {text cell edge col} {
    if {![regexp -line "^\\| $cell \\| $edge \\| (\\S+) \\| (\\S+) \\|\$" $text -> pk q]} { error "no figures row $cell $edge" }
    return [lindex [list $pk $q] $col]
}
proc noisetest::set_fig {text cell edge col value} {
    set re "(?n)^\\| $cell \\| $edge \\| (\\S+) \\| (\\S+) \\|\$"
    if {[regexp -all $re $text] != 1} { error "not one figures row $cell $edge" }
    regexp $re $text -> pk q
    if {$col == 0} { set pk [format %.5g $value] } else { set q [format %.5g $value] }
    return [regsub $re $text "| $cell | $edge | $pk | $q |"]
}
# Every ratio row recomputed from the figures as printed (as scripts/noise/noise.tcl writes them),
# so that a changed figure is the only change the check can see.
proc noisetest::fix_ratios {text} {
    set out {}
    foreach l [split $text "\n"] {
        if {[regexp {^\| (\S+) \| (\S+) \| (rising|falling) \| \S+ \| \S+ \|$} $l -> c k e]} {
            set l "| $c | $k | $e | [format %.4g [expr {[fig $text $c $e 0] / [fig $text $k $e 0]}]] | [format %.4g [expr {[fig $text $c $e 1] / [fig $text $k $e 1]}]] |"
        }
        lappend out $l
    }
    return [join $out "\n"]
}
# Latch rows (Latch figures): column COL (0 peak, 1 charge) of CELL at clock EDGE in cycle LABEL.
proc noisetest::lre {cell edge label} {
    return "(?n)^\\| $cell \\| $edge \\| $label \\| (\\S+) \\| (\\S+) \\|\$"
}
proc noisetest::lfig {text cell edge label col} {
    if {[regexp -all [lre $cell $edge $label] $text] != 1} { error "not one latch figures row $cell $edge '$label'" }
    regexp [lre $cell $edge $label] $text -> pk q
    return [lindex [list $pk $q] $col]
}
proc noisetest::set_lfig {text cell edge label col value} {
    set pk [lfig $text $cell $edge $label 0]; set q [lfig $text $cell $edge $label 1]
    if {$col == 0} { set pk [format %.5g $value] } else { set q [format %.5g $value] }
    return [regsub [lre $cell $edge $label] $text "| $cell | $edge | $label | $pk | $q |"]
}
# Every latch ratio row recomputed from the latch figures as printed.
proc noisetest::fix_lratios {text} {
    set out {}
    foreach l [split $text "\n"] {
        if {[regexp {^\| (\S+) \| (\S+) \| (rising|falling) \| ([^|]+?) \| \S+ \| \S+ \|$} $l -> c k e q]} {
            set l "| $c | $k | $e | $q | [format %.4g [expr {[lfig $text $c $e $q 0] / [lfig $text $k $e $q 0]}]] | [format %.4g [expr {[lfig $text $c $e $q 1] / [lfig $text $k $e $q 1]}]] |"
        }
        lappend out $l
    }
    return [join $out "\n"]
}
# The Targets rows and the Missed list recomputed from the latch ratio rows as printed (as
# scripts/noise/noise.tcl writes them), so that a changed figure is the only change the check sees.
proc noisetest::fix_targets {text} {
    set rs [dict create]
    foreach l [split $text "\n"] {
        if {[regexp {^\| (\S+) \| \S+ \| (rising|falling) \| ([^|]+?) \| (\S+) \| (\S+) \|$} $l -> c e q pk ch]} {
            dict lappend rs $c,peak [list "$e, $q" $pk]
            dict lappend rs $c,charge [list "$e, $q" $ch]
        }
    }
    set out {}
    set missed {}
    set inmissed 0
    foreach l [split $text "\n"] {
        if {[regexp {^\| noise\.(\S+)\.(peak|charge) \| (\S+) \| (\S+) \| \S+ \| [^|]+? \| (\S+) \| (?:met|missed) \|$} $l -> c w - k lim]} {
            set best ""
            foreach p [dict get $rs $c,$w] { if {$best eq "" || [lindex $p 1] > [lindex $best 1]} { set best $p } }
            set v [expr {[lindex $best 1] <= $lim ? "met" : "missed"}]
            if {$v eq "missed"} { lappend missed "- $c: $w ratio [lindex $best 1] at [lindex $best 0], above $lim (noise.$c.$w)" }
            set l "| noise.$c.$w | $c | $k | [lindex $best 1] | [lindex $best 0] | $lim | $v |"
        }
        if {[string match "Missed (*" $l]} {
            set inmissed 1
            lappend out "Missed (§8.4: the cells that miss a target are printed):[expr {[llength $missed] ? "" : " none."}]"
            foreach m $missed { lappend out $m }
            continue
        }
        if {$inmissed && [string match "- *" $l]} continue
        set inmissed 0
        lappend out $l
    }
    return [join $out "\n"]
}
# The latch of cells/noise.tsv (the first), its kit cell, and the four cycles.
proc noisetest::latch {} {
    variable R
    foreach r [swelk::table::records [file join $R cells noise.tsv]] {
        if {[swelk::table::cell [dict get $r cell] kind] eq "latch"} { return [list [dict get $r cell] [dict get $r kit]] }
    }
    error "cells/noise.tsv has no latch"
}
namespace eval noisetest { variable cycles {"switches 0 to 1" "steady at 1" "switches 1 to 0" "steady at 0"} }

proc noisetest::copy {name text} { return [benchtest::writefile [swelk::test::work $name.md] $text] }
proc noisetest::committed {} { variable report; return [benchtest::readfile $report] }

# The bench values of a passing run's output.
proc noisetest::bench_values {out} {
    set d [dict create]
    foreach {- n e w v} [regexp -all -inline -line {^PASS (\S+) input (rising|falling) (peak|charge): report \S+ \S+, bench (\S+) } $out] {
        dict set d $n [expr {$e eq "rising" ? "rise" : "fall"}] $w $v
    }
    foreach {- n e q w v} [regexp -all -inline -line {^PASS (\S+) clock (rising|falling), ([^,]+), (peak|charge): report \S+ \S+, bench (\S+) } $out] {
        dict set d $n "$e,$q" $w $v
    }
    return $d
}

# --- The kit cells' extraction ----------------------------------------------------------------------
foreach noisetest::k $noisetest::kits {
    case "pex: kit cell $noisetest::k, extracted from the kit's GDS, keeps every net's total capacitance within 1 % of the plain C extraction" [string map [list @K@ $noisetest::k] {
        set out [benchtest::passes pex/cap_check.tcl [noisetest::kitnet @K@] [file join $noisetest::B pex_kit @K@ plain @K@_c.spice] @K@]
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^(PASS|cap_check)}] "\n"]
        set p [swelk::spice::subckt_pins [noisetest::kitnet @K@] @K@]
        set s [swelk::spice::subckt_pins $noisetest::cdl @K@]
        if {$p ne $s} { error "the extracted pin order {$p} is not the kit schematic's {$s}" }
    }]
}

case "pex: a kit cell extracted without labels on its unlabelled nets loses their capacitance, and the capacitance gate fails it (patch pex_kit_unlabelled)" {
    set t [swelk::test::copy_tree [swelk::test::work tree]]
    swelk::test::apply_patch $t pex_kit_unlabelled.patch
    set ::env(SWELK_MAGIC) [noisetest::magic]
    if {![info exists ::env(BUILD)]} { set ::env(BUILD) $noisetest::B }
    set d [swelk::test::work kit_buf_4]
    exec tclsh [file join $t scripts pex extract.tcl] -gds $noisetest::gds -cdl $noisetest::cdl -dir $d sg13g2_buf_4 2>@1
    set out [benchtest::fails {"FAIL sg13g2_buf_4 net a_*#:*" "?FAIL sg13g2_buf_4 net *"} pex/cap_check.tcl [file join $d sg13g2_buf_4_pex.spice] [file join $d plain sg13g2_buf_4_c.spice] sg13g2_buf_4]
    puts [join [lsearch -all -inline -glob [split $out "\n"] "FAIL*"] "\n"]
}

case "pex: extracting a cell that the kit's GDS does not hold fails" {
    set ::env(SWELK_MAGIC) [noisetest::magic]
    if {![info exists ::env(BUILD)]} { set ::env(BUILD) $noisetest::B }
    # A schematic that names the cell, so that the GDS is what lacks it.
    set cdl [benchtest::writefile [swelk::test::work none.cdl] ".SUBCKT sg13g2_nonesuch Y A VDD VSS\n.ENDS\n"]
    lassign [benchtest::run pex/extract.tcl -gds $noisetest::gds -cdl $cdl -dir [swelk::test::work none] sg13g2_nonesuch] rc out
    if {!$rc} { error "the extraction passed: $out" }
    if {![string match "*no cell sg13g2_nonesuch in the GDS*" $out]} { error "failed for another reason: $out" }
}

# --- The independent check of the committed report ------------------------------------------------
# One nominal case a row of cells/noise.tsv: the committed report's rows of that cell and its kit
# cell against the independent bench (-cells); the whole report is checked at once below (the
# check alone) and by make noise.
foreach noisetest::r [swelk::table::records [file join $noisetest::R cells noise.tsv]] {
    case [noisetest::nominal [dict get $noisetest::r cell]] [string map [list @C@ [dict get $noisetest::r cell]] {
        set out [benchtest::passes {*}[noisetest::gate nominal $noisetest::report -cells @C@]]
        set noisetest::bench_@C@ [noisetest::bench_values $out]
        if {[dict size $noisetest::bench_@C@] != 2} { error "bench values of [dict size $noisetest::bench_@C@] cells, not 2, in: $out" }
        keep noisetest::bench_@C@
        puts [join [lsearch -all -inline -regexp [split $out "\n"] {^PASS (\S+ input|\S+ clock|target|targets)}] "\n"]
    }]
}

# Gross faults, one a copy: the figure's own line must fail; the ratio rows built on the old figure
# may fail with it (they no longer equal the figures' quotient), nothing else.
foreach {what cell edge col how} {
    "swinv_1's rising-input peak doubled" swinv_1 rising 0 double
    "sg13g2_buf_4's falling-input charge halved" sg13g2_buf_4 falling 1 half
    "swinv_4's falling-input peak replaced by the mean current over its window (charge / 2 ns)" swinv_4 falling 0 mean
} {
    case "noise check: $what fails, only that figure" -needs [list [noisetest::nominal $cell]] [string map [list @C@ $cell @E@ $edge @K@ $col @H@ $how] {
        set t [noisetest::committed]
        set v [noisetest::fig $t @C@ @E@ @K@]
        switch @H@ {
            double { set nv [expr {2 * $v}] }
            half { set nv [expr {0.5 * $v}] }
            mean {
                if {![regexp -line {^- window: .*: ([0-9.]+) ns;} $t -> w]} { error "the report states no window" }
                set nv [expr {[noisetest::fig $t @C@ @E@ 1] / $w}]
            }
        }
        set f [noisetest::copy planted [noisetest::set_fig $t @C@ @E@ @K@ $nv]]
        set w [lindex {peak charge} @K@]
        benchtest::fails [list "FAIL @C@ input @E@ $w:*" "?FAIL *input @E@ $w ratio:*"] {*}[noisetest::gate planted $f -cells [noisetest::row_of @C@]]
    }]
}

case "noise check: swbuf_4's rising and falling figures swapped (its charges lie 3 % apart) fails on all four" -needs [list [noisetest::nominal swbuf_4]] {
    set t [noisetest::committed]
    foreach k {0 1} {
        set r [noisetest::fig $t swbuf_4 rising $k]; set f [noisetest::fig $t swbuf_4 falling $k]
        set t [noisetest::set_fig [noisetest::set_fig $t swbuf_4 rising $k $f] swbuf_4 falling $k $r]
    }
    set f [noisetest::copy swapped [noisetest::fix_ratios $t]]
    benchtest::fails {"FAIL swbuf_4 input rising peak:*" "FAIL swbuf_4 input falling peak:*" "FAIL swbuf_4 input rising charge:*"
        "FAIL swbuf_4 input falling charge:*" "?FAIL swbuf_4/sg13g2_buf_4 input * ratio:*"} {*}[noisetest::gate swapped $f -cells swbuf_4]
}

# Just past the tolerance (1 % of the bench's value, + 0.05 %) on each side, and just inside it
# (0.95 %): one figure changed, the ratios recomputed from the figures, the rest as committed.
foreach {cell edge col factor verdict} {
    swinv_1 falling 0 1.0105 fails
    swinv_1 falling 0 0.9895 fails
    sg13g2_inv_4 rising 1 1.0105 fails
    sg13g2_inv_4 rising 1 0.9895 fails
    swinv_1 falling 0 1.0095 passes
    sg13g2_inv_4 rising 1 0.9905 passes
} {
    set what [lindex {peak charge} $col]
    case "noise check: $cell's input-$edge $what at $factor x the bench's value $verdict, the other figures passing" -needs [list [noisetest::nominal $cell]] [string map [list @C@ $cell @E@ $edge @K@ $col @F@ $factor @V@ $verdict @W@ $what] {
        set b [dict get [noisetest::bench_of @C@] @C@ [expr {"@E@" eq "rising" ? "rise" : "fall"}] @W@]
        set t [noisetest::fix_ratios [noisetest::set_fig [noisetest::committed] @C@ @E@ @K@ [expr {@F@ * $b}]]]
        set f [noisetest::copy f@F@ $t]
        if {"@V@" eq "fails"} {
            set out [benchtest::fails {"FAIL @C@ input @E@ @W@:*"} {*}[noisetest::gate f@F@ $f -cells [noisetest::row_of @C@]]]
        } else {
            set out [benchtest::passes {*}[noisetest::gate f@F@ $f -cells [noisetest::row_of @C@]]]
        }
        puts [lsearch -inline -glob [split $out "\n"] "* @C@ input @E@ @W@:*"]
    }]
}

foreach {d} {+1 -1} {
    case "noise check: a ratio $d in its last printed digit fails, only that ratio" -needs [list [noisetest::nominal swinv_4]] [string map [list @D@ $d] {
        set t [noisetest::committed]
        set re {(?n)^(\| swinv_4 \| sg13g2_inv_4 \| falling \| )(\S+)( \| \S+ \|)$}
        if {![regexp $re $t -> - r]} { error "no ratio row swinv_4 falling" }
        set dec [expr {[string first . $r] < 0 ? 0 : [string length $r] - [string first . $r] - 1}]
        set nr [format %.${dec}f [expr {$r + @D@ * pow(10, -$dec)}]]
        set f [noisetest::copy ratio [regsub $re $t "\\1$nr\\3"]]
        benchtest::fails {"FAIL swinv_4/sg13g2_inv_4 input falling peak ratio:*"} {*}[noisetest::gate ratio $f -cells swinv_4]
    }]
}

case "noise check: a report without swinv_4's figures fails, naming them" -needs [list [noisetest::nominal swinv_4]] {
    set t [regsub -all -line {^\| swinv_4 \| (rising|falling) \|.*$\n} [noisetest::committed] ""]
    set f [noisetest::copy nocell $t]
    benchtest::fails {"FAIL swinv_4 input rising: no figures*" "FAIL swinv_4 input falling: no figures*" "FAIL swinv_4/sg13g2_inv_4 input * ratio:*"} {*}[noisetest::gate nocell $f -cells swinv_4]
}

case "noise check: a report whose stated input edge is not §8.4's 0.05 ns fails" -needs [list [noisetest::nominal swinv_1]] {
    set t [noisetest::committed]
    set f [noisetest::copy edge [string map {"- input edge: 0.05 ns (20-80 %)" "- input edge: 0.05 ns (0-100 %)"} $t]]
    if {[benchtest::readfile $f] eq $t} { error "the edit changed nothing" }
    benchtest::fails {"FAIL report: input edge:*"} {*}[noisetest::gate edge $f -cells swinv_1]
}

case "noise check: a report that names no commit fails" -needs [list [noisetest::nominal swinv_1]] {
    set t [noisetest::committed]
    set f [noisetest::copy nocommit [regsub {at commit [0-9a-f]+} $t "at commit (none)"]]
    benchtest::fails {"FAIL report: run:*"} {*}[noisetest::gate nocommit $f -cells swinv_1]
}

case "noise check: a report with a cell that cells/noise.tsv does not name fails" -needs [list [noisetest::nominal swinv_1]] {
    set t [noisetest::committed]
    set t [regsub -line {^(\| swinv_1 \| rising \|.*)$} $t "\\1\n| swinv_9 | rising | 1 | 1 |"]
    set f [noisetest::copy extra $t]
    benchtest::fails {"FAIL report: swinv_9:*"} {*}[noisetest::gate extra $f -cells swinv_1]
}

case "noise check: a missing report, a garbled figure or a missing section fails" {
    benchtest::fails ERROR {*}[noisetest::gate none [swelk::test::work none.md]]
    set t [noisetest::committed]
    set v [noisetest::fig $t swinv_1 falling 0]
    set f [noisetest::copy garbled [regsub -line {^(\| swinv_1 \| falling \| )\S+} $t "\\1[string map {. o} $v]"]]
    set out [benchtest::fails ERROR {*}[noisetest::gate garbled $f]]
    if {![string match "*is not a number*" $out]} { error "failed for another reason: $out" }
    set f [noisetest::copy nosection [string map {"## Figures" "## Figure"} $t]]
    set out [benchtest::fails ERROR {*}[noisetest::gate nosection $f]]
    if {![string match "*no section '## Figures'*" $out]} { error "failed for another reason: $out" }
    set f [noisetest::copy columns [regsub -line {^(\| swinv_1 \| falling \| \S+ \| \S+ \|)$} $t "\\1 x |"]]
    benchtest::fails ERROR {*}[noisetest::gate columns $f]
    # The latch sections: one missing, a cycle that is none of the four, a verdict that is neither.
    lassign [noisetest::latch] cell kit
    foreach {name from to why} [list \
        nolatch "## Latch figures" "## Latch figure" "*no section '## Latch figures'*" \
        notargets "## Targets" "## Target" "*no section '## Targets'*" \
        cycle "| $cell | rising | steady at 1 |" "| $cell | rising | steady at one |" "*cycle 'steady at one' is none of*" \
        verdict "| noise.$cell.peak | $cell | $kit |" "| noise.$cell.peak | $cell | $kit | x |" "*Targets row with 8 columns*"] {
        set n [string map [list $from $to] $t]
        if {$n eq $t} { error "the edit $name changed nothing" }
        set out [benchtest::fails ERROR {*}[noisetest::gate $name [noisetest::copy $name $n]]]
        if {![string match $why $out]} { error "$name failed for another reason: $out" }
    }
    set n [regsub -line "^(\\| noise\\.$cell\\.charge \\|.*\\| )(met|missed)( \\|)\$" $t {\1maybe\3}]
    if {$n eq $t} { error "the verdict edit changed nothing" }
    set out [benchtest::fails ERROR {*}[noisetest::gate verdict2 [noisetest::copy verdict2 $n]]]
    if {![string match "*verdict 'maybe' is neither met nor missed*" $out]} { error "failed for another reason: $out" }
}

case "noise check: a missing netlist fails" {
    set out [benchtest::fails ERROR {*}[noisetest::gate nonet $noisetest::report -pexdir [swelk::test::work empty]]]
    if {![string match "*no netlist*" $out]} { error "failed for another reason: $out" }
    set out [benchtest::fails ERROR {*}[noisetest::gate nokit $noisetest::report -kitdir [swelk::test::work empty]]]
    if {![string match "*no netlist*" $out]} { error "failed for another reason: $out" }
}

case "noise check of the whole committed report (every row) shares nothing with the first bench: it runs with swelk::spice and scripts/noise/noise.tcl absent" {
    set t [benchtest::dir alone]
    set R $noisetest::R
    foreach d {bench tech liberty reports} { file copy [file join $R $d] [file join $t $d] }
    file mkdir [file join $t scripts noise] [file join $t lib tcl swelk] [file join $t cells]
    file copy [file join $R scripts noise check.tcl] [file join $t scripts noise]
    foreach f {cells.tsv noise.tsv} { file copy [file join $R cells $f] [file join $t cells] }
    foreach f {table.tcl pkgIndex.tcl} { file copy [file join $R lib tcl swelk $f] [file join $t lib tcl swelk] }
    set out [exec tclsh [file join $t scripts noise check.tcl] -run [file join $t run] \
                 -pexdir [file join $noisetest::B pex] -kitdir [file join $noisetest::B pex_kit] 2>@1]
    if {![string match "*every figure of*within the limits*" $out]} { error $out }
    foreach f [concat [glob [file join $R bench *]] [list [file join $R scripts noise check.tcl]]] {
        set d [benchtest::readfile $f]
        if {[regexp {package require swelk::(spice|liberty)|(source|exec)[^\n]*(noise/noise|characterize)\.tcl} $d m]} {
            error "[file tail $f] uses the first bench's code: $m"
        }
    }
}

# --- The latches: planted faults in copies of the report, checked on the latch's rows -------------
# Gross faults, one a copy: the figure's own line must fail; the ratio row built on it (recomputed
# here, so it may or may not fail) and the Targets lines may fail with it, nothing else.
foreach {what who edge label col how} {
    "clock-rising 'switches 0 to 1' peak doubled" 0 rising "switches 0 to 1" 0 double
    "clock-falling 'steady at 0' charge halved" 1 falling "steady at 0" 1 half
    "clock-rising 'steady at 1' peak replaced by the mean current over its window (charge / window)" 0 rising "steady at 1" 0 mean
} {
    case "noise check, latch: [lindex [noisetest::latch] $who]'s $what fails, only that figure" -needs [list [noisetest::nominal [lindex [noisetest::latch] 0]]] [string map [list @W@ $who @E@ $edge @L@ $label @K@ $col @H@ $how] {
        lassign [noisetest::latch] cell kit
        set c [expr {@W@ == 0 ? $cell : $kit}]
        set t [noisetest::committed]
        set v [noisetest::lfig $t $c @E@ "@L@" @K@]
        switch @H@ {
            double { set nv [expr {2 * $v}] }
            half { set nv [expr {0.5 * $v}] }
            mean {
                if {![regexp -line {^- latch windows: .* over ([0-9.]+) ns } $t -> w]} { error "the report states no latch window" }
                set nv [expr {[noisetest::lfig $t $c @E@ "@L@" 1] / $w}]
            }
        }
        set f [noisetest::copy planted [noisetest::fix_lratios [noisetest::set_lfig $t $c @E@ "@L@" @K@ $nv]]]
        set w [lindex {peak charge} @K@]
        set out [benchtest::fails [list "FAIL $c clock @E@, @L@, $w:*" "?FAIL $cell/$kit clock @E@, @L@, $w ratio:*" \
                                       "?FAIL target noise.$cell.$w:*" "?FAIL targets: the Missed list:*"] {*}[noisetest::gate planted $f -cells $cell]]
        puts [lsearch -inline -glob [split $out "\n"] "FAIL $c clock @E@, @L@, $w:*"]
    }]
}

# Swaps, all of one cell's rows at once: the check must fail every figure whose two swapped values
# lie more than 2 % apart in its own nominal run (the tolerance is 1 %, or the floor); swapped
# figures that are equal in the circuit (swtspcn_1's falling edge after 'switches 0 to 1' and in
# 'steady at 1' close the same state) cannot be told apart and may pass.
foreach {what swap} {
    "rising and falling clock edges swapped" edges
    "Q switching and Q steady swapped (each 'switches' cycle with the 'steady' cycle at its new level, both edges)" cycles
} {
    case "noise check, latch: [lindex [noisetest::latch] 0]'s $what fails on every figure that differs" -needs [list [noisetest::nominal [lindex [noisetest::latch] 0]]] [string map [list @S@ $swap] {
        lassign [noisetest::latch] cell kit
        set t [noisetest::committed]
        set pairs {}
        foreach q $noisetest::cycles {
            if {"@S@" eq "edges"} { lappend pairs [list rising $q falling $q] }
        }
        if {"@S@" eq "cycles"} {
            foreach e {rising falling} {
                lappend pairs [list $e "switches 0 to 1" $e "steady at 1"] [list $e "switches 1 to 0" $e "steady at 0"]
            }
        }
        set must {}
        foreach p $pairs {
            lassign $p ea qa eb qb
            foreach k {0 1} w {peak charge} fl {0.05 0.02} {
                set a [noisetest::lfig $t $cell $ea $qa $k]; set b [noisetest::lfig $t $cell $eb $qb $k]
                set t [noisetest::set_lfig [noisetest::set_lfig $t $cell $ea $qa $k $b] $cell $eb $qb $k $a]
                set ba [dict get [noisetest::bench_of $cell] $cell "$ea,$qa" $w]; set bb [dict get [noisetest::bench_of $cell] $cell "$eb,$qb" $w]
                if {abs($ba - $bb) > max(0.02 * max(abs($ba), abs($bb)), 2 * $fl)} {
                    lappend must "FAIL $cell clock $ea, $qa, $w:*" "FAIL $cell clock $eb, $qb, $w:*"
                }
            }
        }
        if {[llength $must] < 8} { error "only [llength $must] of the swapped figures differ by more than 2 %: too weak a plant ($must)" }
        set f [noisetest::copy swapped [noisetest::fix_lratios $t]]
        set out [benchtest::fails [concat $must [list "?FAIL $cell clock *" "?FAIL $cell/$kit clock *" "?FAIL target noise.$cell.*" "?FAIL targets: the Missed list:*"]] \
                     {*}[noisetest::gate swapped $f -cells $cell]]
        puts "[llength $must] figures must fail and do: [join [lmap m $must {string range $m 5 end-2}] {; }]"
    }]
}

# Just past the tolerance (1 % of the bench's value, or the floor: 0.05 uA, 0.02 fC, whichever is
# larger) on each side: figures in one copy, two where 1 % governs and, where the floor does, the
# latch's smallest peak and smallest charge; each must fail, the rest pass. Just inside it
# (0.95 of the tolerance) the same four pass. Ratios and Targets recomputed from the figures.
case "noise check, latch: figures just past the tolerance (1 % or the floor, each side) fail, just inside pass" -needs [list [noisetest::nominal [lindex [noisetest::latch] 0]]] {
    lassign [noisetest::latch] cell kit
    set b [noisetest::bench_of $cell]
    # The smallest peak and charge of the cell, where the floor must govern.
    set small {}
    foreach k {0 1} w {peak charge} fl {0.05 0.02} {
        set best ""
        foreach e {rising falling} {
            foreach q $noisetest::cycles {
                set v [dict get $b $cell "$e,$q" $w]
                if {$best eq "" || abs($v) < abs([lindex $best 2])} { set best [list $e $q $v] }
            }
        }
        # A kind whose smallest figure is past the floor's reach (1 % of it above the floor) has no
        # floor-governed figure to plant: said, and planted for the other kind only.
        if {0.01 * abs([lindex $best 2]) >= $fl} { puts "      $cell's smallest $w [lindex $best 2] is not governed by the floor $fl: no floor plant of $w"; continue }
        lappend small [list $cell {*}[lrange $best 0 1] $k $w $fl [expr {$w eq "peak" ? +1 : -1}]]
    }
    if {![llength $small]} { error "no figure of $cell is governed by the floor: the floor has no case here" }
    set plants [concat [list [list $cell rising "switches 0 to 1" 0 peak 0.05 +1] [list $kit falling "steady at 1" 1 charge 0.02 -1]] $small]
    foreach {name factor} {past 1.05 inside 0.95} {
        set t [noisetest::committed]
        set must {}
        foreach p $plants {
            lassign $p c e q k w fl sign
            set v [dict get $b $c "$e,$q" $w]
            set tol [expr {max(0.01 * abs($v), $fl)}]
            set t [noisetest::set_lfig $t $c $e $q $k [expr {$v + $sign * $factor * $tol}]]
            lappend must "FAIL $c clock $e, $q, $w:*"
        }
        set f [noisetest::copy $name [noisetest::fix_targets [noisetest::fix_lratios $t]]]
        if {$name eq "past"} {
            set out [benchtest::fails $must {*}[noisetest::gate $name $f -cells $cell]]
        } else {
            set out [benchtest::passes {*}[noisetest::gate $name $f -cells $cell]]
        }
        foreach p $plants {
            lassign $p c e q k w
            puts [lsearch -inline -glob [split $out "\n"] "* $c clock $e, $q, $w:*"]
        }
    }
}

case "noise check, latch: a latch row missing from the report fails, naming it" -needs [list [noisetest::nominal [lindex [noisetest::latch] 0]]] {
    lassign [noisetest::latch] cell kit
    set t [regsub -line "^\\| $cell \\| falling \\| steady at 0 \\|.*\$\n" [noisetest::committed] ""]
    set f [noisetest::copy norow $t]
    benchtest::fails [list "FAIL $cell clock falling, steady at 0, figures: none*" "?FAIL $cell/$kit clock falling, steady at 0, * ratio:*" \
                          "?FAIL target noise.$cell.*" "?FAIL targets: the Missed list:*"] {*}[noisetest::gate norow $f -cells $cell]
}

# The Targets section: the least ratio written for the greatest (peak), the verdict turned (charge)
# and the Missed list changed (an item added or taken out), each a line of its own that must fail.
case "noise check, latch: Targets with the least ratio for the greatest, a turned verdict and a wrong Missed list fails on each" -needs [list [noisetest::nominal [lindex [noisetest::latch] 0]]] {
    lassign [noisetest::latch] cell kit
    set t [noisetest::committed]
    # The least of the eight peak ratios and where it lies.
    set least ""
    foreach l [split $t "\n"] {
        if {[regexp "^\\| $cell \\| $kit \\| (rising|falling) \\| (\[^|\]+?) \\| (\\S+) \\| \\S+ \\|\$" $l -> e q r] && ($least eq "" || $r < [lindex $least 1])} {
            set least [list "$e, $q" $r]
        }
    }
    if {$least eq ""} { error "no latch ratio rows" }
    set re "(?n)^\\| noise\\.$cell\\.peak \\| $cell \\| $kit \\| (\\S+) \\| (\[^|\]+?) \\| (\\S+) \\| (met|missed) \\|\$"
    if {![regexp $re $t -> g at lim v]} { error "no Targets row of noise.$cell.peak" }
    if {[lindex $least 1] == $g} { error "the least and the greatest peak ratio are equal" }
    set t [regsub $re $t "| noise.$cell.peak | $cell | $kit | [lindex $least 1] | [lindex $least 0] | $lim | $v |"]
    set re "(?n)^(\\| noise\\.$cell\\.charge \\| .* \\| )(met|missed)( \\|)\$"
    if {![regexp $re $t -> - v]} { error "no Targets row of noise.$cell.charge" }
    set t [regsub $re $t "\\1[expr {$v eq "met" ? "missed" : "met"}]\\3"]
    # The Missed list: without its first item if it has one, else with one that is met.
    if {[regexp -line {^- .*\(noise\.\S+\)$} $t m]} {
        set t [string map [list "$m\n" ""] $t]
    } else {
        set t [regsub -line {^Missed (.*): none\.$} $t "Missed \\1:\n- $cell: charge ratio met (noise.$cell.charge)"]
    }
    set f [noisetest::copy targets $t]
    benchtest::fails [list "FAIL target noise.$cell.peak:*" "FAIL target noise.$cell.charge:*" "FAIL targets: the Missed list:*"] {*}[noisetest::gate targets $f -cells $cell]
}

# A report measured on a stand-in netlist: stated and not given to the check, or given and not
# stated, fails; stated and given passes.
case "noise check, latch: a stand-in netlist stated by the report but not given to the check, or given but not stated, fails; both passes" -needs [list [noisetest::nominal [lindex [noisetest::latch] 0]]] {
    lassign [noisetest::latch] cell kit
    set t [noisetest::committed]
    set net [file join $noisetest::B pex $cell ${cell}_pex.spice]
    set line "- stand-in: $cell measured on [file tail $net], a netlist given by -netlist in place of its extracted one; planted"
    set stated [regsub -line {^(- netlists: .*)$} $t "\\1\n$line"]
    if {$stated eq $t} { error "no netlists line" }
    set f [noisetest::copy stated $stated]
    benchtest::fails {"FAIL report: netlists:*"} {*}[noisetest::gate stated $f -cells $cell]
    benchtest::fails {"FAIL report: stand-in:*"} {*}[noisetest::gate given $noisetest::report -cells $cell -netlist $cell=$net]
    benchtest::passes {*}[noisetest::gate both $f -cells $cell -netlist $cell=$net]
}

# The judgements on unequal inputs in both orders, each side of §10's limit, and one case of eight
# past it while the rest are within: the first bench's (noise::judge) and the check's (nc::judge),
# each sourced alone in the case's interpreter.
foreach {who script proc} {"first bench" noise.tcl noise::judge "independent check" check.tcl nc::judge} {
    case "noise targets, $who: the greatest ratio judged on unequal inputs in both orders, just past 0.75 missed, at it and just under met, one case of eight past it missed" [string map [list @S@ $script @P@ $proc] {
        source [file join $noisetest::R scripts noise @S@]
        set expect {apply {{got want} { if {$got ne $want} { error "got {$got}, want {$want}" } }}}
        {*}$expect [@P@ {{a 0.70} {b 0.80}} 0.75] {b 0.80 missed}
        {*}$expect [@P@ {{b 0.80} {a 0.70}} 0.75] {b 0.80 missed}
        {*}$expect [@P@ {{a 0.5} {b 0.7501}} 0.75] {b 0.7501 missed}
        {*}$expect [@P@ {{a 0.75} {b 0.5}} 0.75] {a 0.75 met}
        {*}$expect [@P@ {{a 0.7499} {b 0.5}} 0.75] {a 0.7499 met}
        {*}$expect [@P@ {{a 1.0} {b 0.2}} 1.0] {a 1.0 met}
        {*}$expect [@P@ {{a 1.0001} {b 0.2}} 1.0] {a 1.0001 missed}
        set eight {}
        foreach k {1 2 3 4 5 6 7 8} { lappend eight [list c$k [expr {$k == 6 ? 0.7501 : 0.1 * $k / 2}]] }
        {*}$expect [@P@ $eight 0.75] {c6 0.7501 missed}
        {*}$expect [@P@ [lreverse $eight] 0.75] {c6 0.7501 missed}
        {*}$expect [@P@ {{a -0.06} {b -0.5}} 1.0] {a -0.06 met}
    }]
}

# --- The latches' targets: the unmet list's figures and the items' evidence ----------------------
# Each latch's two targets (items noise.<cell>.peak and .charge, §8.4, §10) as figures of this run
# (build/figures.tsv, swelk::test::figure), met or missed, from the committed report that the nominal
# case checked. A missed target stays on the unmet list with its figure without failing the run; a
# met one has a case of its own that names the item and passes only when the target is met.
namespace eval noisetest {
    # The Targets rows of the committed report: item -> {greatest at limit verdict}; read here to
    # know which items have a case (a report that cannot be read gives every item its case, which
    # then fails).
    variable targets [dict create]
    catch {
        foreach l [split [benchtest::readfile $report] "\n"] {
            if {[regexp {^\| (noise\.\S+\.(?:peak|charge)) \| \S+ \| \S+ \| (\S+) \| ([^|]+?) \| (\S+) \| (met|missed) \|$} $l -> it g at lim v]} {
                dict set targets $it [list $g $at $lim $v]
            }
        }
    }
    variable latches {}
    foreach r [swelk::table::records [file join $R cells noise.tsv]] {
        if {[swelk::table::cell [dict get $r cell] kind] eq "latch"} { lappend latches [list [dict get $r cell] [dict get $r kit]] }
    }
}
proc noisetest::target_row {item} {
    set re [string map {. \\.} $item]
    if {![regexp -line "^\\| $re \\| (\\S+) \\| (\\S+) \\| (\\S+) \\| (\[^|\]+?) \\| (\\S+) \\| (met|missed) \\|\$" [committed] -> c k g at lim v]} {
        error "the committed report has no Targets row of $item"
    }
    return [list $c $k $g $at $lim $v]
}

case "noise targets: each latch's greatest peak and charge ratios recorded as figures (met or missed) for the unmet list" -needs [list [noisetest::nominal [lindex [noisetest::latch] 0]]] {
    foreach p $noisetest::latches {
        lassign $p cell kit
        foreach w {peak charge} {
            lassign [noisetest::target_row noise.$cell.$w] c k g at lim v
            set commit [expr {[regexp {at commit ([0-9a-f]+)} [noisetest::committed] -> cm] ? $cm : "none"}]
            figure noise.$cell.$w $g $lim [expr {$v eq "met"}] "$cell / $kit $w ratio, greatest of 8 at $at (§8.4, §10; reports/noise.md, commit $commit)"
            puts "noise.$cell.$w: $g at $at, limit $lim: $v"
        }
    }
}

dict for {noisetest::it noisetest::tr} $noisetest::targets {
    if {[lindex $noisetest::tr 3] ne "met"} continue
    regexp {^noise\.(\S+)\.(peak|charge)$} $noisetest::it -> noisetest::c noisetest::w
    case "$noisetest::it: $noisetest::c's $noisetest::w per clock edge at most [lindex $noisetest::tr 2] x its kit cell's (§8.4, §10), each of its eight ratios" -items [list $noisetest::it] -needs [list [noisetest::nominal $noisetest::c]] [string map [list @I@ $noisetest::it] {
        lassign [noisetest::target_row @I@] c k g at lim v
        if {$v ne "met" || $g > $lim} { error "@I@: greatest ratio $g at $at, limit $lim: $v" }
        puts "@I@: greatest ratio $g ($at), limit $lim: met"
    }]
}
foreach noisetest::p $noisetest::latches {
    foreach noisetest::w {peak charge} {
        set noisetest::it noise.[lindex $noisetest::p 0].$noisetest::w
        if {![dict exists $noisetest::targets $noisetest::it]} {
            case "$noisetest::it: the committed report judges it" -items [list $noisetest::it] [string map [list @I@ $noisetest::it] {
                error "reports/noise.md has no Targets row of @I@ (make noise-update)"
            }]
        }
    }
}

# --- The first bench's own gates ------------------------------------------------------------------
case "noise bench: a missing netlist, a table row whose kit cell is not the cell's, or a garbled table fails" {
    set out [benchtest::fails ERROR noise/noise.tcl -out [swelk::test::work a.md] -run [swelk::test::work run] -pexdir [swelk::test::work empty]]
    if {![string match "*no netlist*" $out]} { error "failed for another reason: $out" }
    set tab [benchtest::readfile [file join $noisetest::R cells noise.tsv]]
    set bad [benchtest::writefile [swelk::test::work kit.tsv] [regsub -line {^swinv_1\tsg13g2_inv_1\t} $tab "swinv_1\tsg13g2_inv_4\t"]]
    set out [benchtest::fails ERROR noise/noise.tcl -table $bad -out [swelk::test::work b.md] -run [swelk::test::work run]]
    if {![string match "*sized beside sg13g2_inv_1*not sg13g2_inv_4*" $out]} { error "failed for another reason: $out" }
    set bad [benchtest::writefile [swelk::test::work head.tsv] [regsub -line {^cell\tkit\tin\tout\tkit_in\tkit_out$} $tab "cell\tkit\tpin"]]
    if {[benchtest::readfile $bad] eq $tab} { error "the header edit changed nothing" }
    benchtest::fails ERROR noise/noise.tcl -table $bad -out [swelk::test::work c.md] -run [swelk::test::work run]
}

case "noise bench, latch: the kit's pins in the wrong order (its clock on D) fail on Q's levels; a latch row without a kit pin for each pin, or a row of a cell that is neither logic nor latch, fails" {
    lassign [noisetest::latch] cell kit
    set tab [benchtest::readfile [file join $noisetest::R cells noise.tsv]]
    if {![regexp -line "^($cell\t$kit\t\[^\t\]+\t\[^\t\]+\t)(\[^\t\]+)(\t.*)\$" $tab -> pre kin post]} { error "no row of $cell" }
    set head [lindex [split $tab "\n"] [lsearch -regexp [split $tab "\n"] {^cell\t}]]
    # The kit's pins turned round: its clock takes the data, its data the clock.
    set turned "[lindex $kin 1] [lrepeat [expr {[llength $kin] - 1}] [lindex $kin 0]]"
    set bad [benchtest::writefile [swelk::test::work turned.tsv] "$head\n$pre[join $turned { }]$post\n"]
    set out [benchtest::fails ERROR noise/noise.tcl -table $bad -out [swelk::test::work a.md] -run [swelk::test::work run]]
    if {![string match "*$kit: Q is at * V at the end of the clock-* window of the cycle*" $out]} { error "failed for another reason: $out" }
    set bad [benchtest::writefile [swelk::test::work short.tsv] "$head\n$pre[join [lrange $kin 0 end-1] { }]$post\n"]
    set out [benchtest::fails ERROR noise/noise.tcl -table $bad -out [swelk::test::work b.md] -run [swelk::test::work run]]
    if {![string match "*must name the kit cell's pin for each pin*" $out]} { error "failed for another reason: $out" }
    set bad [benchtest::writefile [swelk::test::work tie.tsv] "$head\nswtie\tsg13g2_tiehi\tHI\tLO\tHI\tLO\n"]
    set out [benchtest::fails ERROR noise/noise.tcl -table $bad -out [swelk::test::work c.md] -run [swelk::test::work run]]
    if {![string match "*swtie is a tie cell*neither logic nor latch*" $out]} { error "failed for another reason: $out" }
}

# --- The datasheets' supply-noise section ---------------------------------------------------------
# A copy of swinv_1's datasheet with the noise row LABEL's column COL (counted from 0 at the label:
# 2 Swelk, 3 kit, 4 ratio)
# moved by D units of its last printed digit.
proc noisetest::ds_edit {name label col d} {
    variable sheet
    set lines [split [benchtest::readfile $sheet] "\n"]
    set k [lsearch -glob $lines "| $label |*"]
    if {$k < 0} { error "no row '$label'" }
    # Split on "|", the row's fields start at index 1.
    set f [split [lindex $lines $k] "|"]
    set v [string trim [lindex $f [expr {$col + 1}]]]
    set dec [expr {[string first . $v] < 0 ? 0 : [string length $v] - [string first . $v] - 1}]
    lset f [expr {$col + 1}] " [format %.${dec}f [expr {$v + $d * pow(10, -$dec)}]] "
    lset lines $k [join $f "|"]
    return [benchtest::writefile [swelk::test::work $name.md] [join $lines "\n"]]
}

foreach {label col d who} {
    "peak current drawn from VDD, input rising" 2 +1 swinv_1
    "peak current drawn from VDD, input rising" 2 -1 swinv_1
    "charge drawn from VDD, input falling" 3 +1 "kit sg13g2_inv_1"
    "charge drawn from VDD, input rising" 4 -1 ratio
} {
    case "datasheet gate: swinv_1's supply-noise '$label' ([lindex {- - Swelk kit ratio} $col]) $d in its last printed digit fails, only that figure" [string map [list @L@ $label @K@ $col @D@ $d @W@ $who] {
        set f [noisetest::ds_edit x@K@@D@ "@L@" @K@ @D@]
        benchtest::fails [list "FAIL supply noise: @W@ @L@: datasheet *"] datasheet/check.tcl -cell swinv_1 -file $f
    }]
}

case "datasheet gate: swinv_1's supply-noise rows of the rising and falling input swapped fail" {
    set t [benchtest::readfile $noisetest::sheet]
    set t [string map {"input rising |" "input @X@ |" "input falling |" "input rising |"} $t]
    set t [string map {"input @X@ |" "input falling |"} $t]
    set f [benchtest::writefile [swelk::test::work swapped.md] $t]
    benchtest::fails {"FAIL supply noise: swinv_1 *" "FAIL supply noise: kit sg13g2_inv_1 *" "FAIL supply noise: ratio *"} datasheet/check.tcl -cell swinv_1 -file $f
}

case "datasheet gate: a supply-noise row removed, the run's commit changed or a condition left out fails" {
    set lines [split [benchtest::readfile $noisetest::sheet] "\n"]
    set k [lsearch -glob $lines "| charge drawn from VDD, input falling |*"]
    set f [benchtest::writefile [swelk::test::work norow.md] [join [lreplace $lines $k $k] "\n"]]
    benchtest::fails {"FAIL supply noise: figure 'charge drawn from VDD, input falling' appears 0 times"} datasheet/check.tcl -cell swinv_1 -file $f
    set t [benchtest::readfile $noisetest::sheet]
    set f [benchtest::writefile [swelk::test::work commit.md] [regsub -line {^(\[\d+\] Supply noise, .* at commit )[0-9a-f]+} $t {\1abcdef0}]]
    benchtest::fails {"FAIL supply noise: run * does not name the report noise.md, its command and its commit *"} datasheet/check.tcl -cell swinv_1 -file $f
    set f [benchtest::writefile [swelk::test::work cond.md] [regsub -line {^- load: .*$} $t "- load: 0.05 pF"]]
    benchtest::fails {"FAIL supply noise: the report's condition '- load:*' is not stated"} datasheet/check.tcl -cell swinv_1 -file $f
}

case "datasheet gate: a missing supply-noise report, or one without swinv_1's figures, fails" {
    benchtest::fails ERROR datasheet/check.tcl -cell swinv_1 -noise [swelk::test::work none.md]
    set t [regsub -all -line {^\| swinv_1 \| (rising|falling) \|.*$\n} [noisetest::committed] ""]
    # Named as the report is, so that the datasheet's run still names it.
    set f [benchtest::writefile [swelk::test::work nocell noise.md] $t]
    benchtest::fails {"FAIL supply noise: the report has no figures of swinv_1, input *"} datasheet/check.tcl -cell swinv_1 -noise $f
}

case "datasheet gate: the latch's supply-noise section with a figure one digit off, a target's verdict turned, or a row removed fails on it" {
    lassign [noisetest::latch] cell kit
    set sheet [file join $noisetest::R cells $cell datasheet.md]
    set t [benchtest::readfile $sheet]
    set lines [split $t "\n"]
    # Swelk's clock-rising 'switches 0 to 1' peak current, one unit of its last printed digit up.
    set label "peak current drawn from VDD, clock rising, switches 0 to 1"
    set k [lsearch -glob $lines "| $label |*"]
    if {$k < 0} { error "no row '$label' in $sheet" }
    set f [split [lindex $lines $k] "|"]
    set v [string trim [lindex $f 3]]
    set dec [expr {[string first . $v] < 0 ? 0 : [string length $v] - [string first . $v] - 1}]
    lset f 3 " [format %.${dec}f [expr {$v + pow(10, -$dec)}]] "
    set d [benchtest::writefile [swelk::test::work digit.md] [join [lreplace $lines $k $k [join $f "|"]] "\n"]]
    benchtest::fails [list "FAIL supply noise: $cell $label: datasheet *"] datasheet/check.tcl -cell $cell -file $d
    # The charge target's verdict turned.
    set n [regsub -line "^(- Target noise\\.$cell\\.charge: .*: )(met|missed)\\.\$" $t {\1@V@.}]
    if {$n eq $t} { error "no target line of noise.$cell.charge" }
    set v [expr {[string match "*: met.*" [lsearch -inline -glob $lines "- Target noise.$cell.charge:*"]] ? "missed" : "met"}]
    set d [benchtest::writefile [swelk::test::work verdict.md] [string map [list @V@ $v] $n]]
    benchtest::fails [list "FAIL supply noise: the target line '- Target noise.$cell.charge:*' appears 0 times"] datasheet/check.tcl -cell $cell -file $d
    # A row removed: the kit's clock-falling 'steady at 0' charge.
    set label "charge drawn from VDD, clock falling, steady at 0"
    set k [lsearch -glob $lines "| $label |*"]
    set d [benchtest::writefile [swelk::test::work norow.md] [join [lreplace $lines $k $k] "\n"]]
    benchtest::fails [list "FAIL supply noise: figure '$label' appears 0 times"] datasheet/check.tcl -cell $cell -file $d
}
