# Supply noise (Swelk specification, §8.4; §4 "sized beside"). The kit cells of cells/noise.tsv
# extracted from the kit's GDS by scripts/pex/extract.tcl (make pex-kit, $BUILD/pex_kit/) and held to
# the capacitance gate; the committed report reports/noise.md against the independent bench
# scripts/noise/check.tcl (gate), with planted faults in copies of the report: a factor of 2 each
# way, a cell's rising and falling edges swapped, a mean current where the peak belongs, one figure
# just past the 1 % tolerance on each side (and just inside it), a ratio off by one printed digit,
# a missing or garbled report, a missing netlist; the first bench's own gates (scripts/noise/noise.tcl);
# the supply-noise section of the datasheets (scripts/datasheet/check.tcl) against the report.
# Copies go to each case's run folder. The figures feed no item of items.tsv yet (§8.4's targets are
# the latches' and clock gates' items); the cases name none.
source [file join [swelk::test::root] tests cases bench helpers.tcl]
package require swelk::spice

namespace eval noisetest {
    variable R [swelk::test::root]
    variable B [swelk::test::build]
    variable report [file join [swelk::test::root] reports noise.md]
    variable sheet [file join [swelk::test::root] cells swinv_1 datasheet.md]
    variable nominal_case "noise: every figure of the committed report within 1 % of the independent bench"
    # The nominal run's bench values: name -> rise|fall -> peak|charge -> value (uA, fC).
    variable bench {}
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

# The independent check on FILE, run folder in the case's own folder NAME.
proc noisetest::gate {name file args} {
    return [list noise/check.tcl -report $file -run [swelk::test::work check_$name] {*}$args]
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
proc noisetest::copy {name text} { return [benchtest::writefile [swelk::test::work $name.md] $text] }
proc noisetest::committed {} { variable report; return [benchtest::readfile $report] }

# The bench values of a passing run's output.
proc noisetest::bench_values {out} {
    set d [dict create]
    foreach {- n e w v} [regexp -all -inline -line {^PASS (\S+) input (rising|falling) (peak|charge): report \S+ \S+, bench (\S+) } $out] {
        dict set d $n [expr {$e eq "rising" ? "rise" : "fall"}] $w $v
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
case $noisetest::nominal_case {
    set out [benchtest::passes {*}[noisetest::gate nominal $noisetest::report]]
    set noisetest::bench [noisetest::bench_values $out]
    if {[dict size $noisetest::bench] < 2} { error "no bench values in: $out" }
    keep noisetest::bench
    puts [join [lsearch -all -inline -glob [split $out "\n"] "PASS*input*"] "\n"]
}

# Gross faults, one a copy: the figure's own line must fail; the ratio rows built on the old figure
# may fail with it (they no longer equal the figures' quotient), nothing else.
foreach {what cell edge col how} {
    "swinv_1's rising-input peak doubled" swinv_1 rising 0 double
    "sg13g2_buf_4's falling-input charge halved" sg13g2_buf_4 falling 1 half
    "swinv_4's falling-input peak replaced by the mean current over its window (charge / 2 ns)" swinv_4 falling 0 mean
} {
    case "noise check: $what fails, only that figure" -needs [list $noisetest::nominal_case] [string map [list @C@ $cell @E@ $edge @K@ $col @H@ $how] {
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
        benchtest::fails [list "FAIL @C@ input @E@ $w:*" "?FAIL *input @E@ $w ratio:*"] {*}[noisetest::gate planted $f]
    }]
}

case "noise check: swbuf_4's rising and falling figures swapped (its charges lie 3 % apart) fails on all four" -needs [list $noisetest::nominal_case] {
    set t [noisetest::committed]
    foreach k {0 1} {
        set r [noisetest::fig $t swbuf_4 rising $k]; set f [noisetest::fig $t swbuf_4 falling $k]
        set t [noisetest::set_fig [noisetest::set_fig $t swbuf_4 rising $k $f] swbuf_4 falling $k $r]
    }
    set f [noisetest::copy swapped [noisetest::fix_ratios $t]]
    benchtest::fails {"FAIL swbuf_4 input rising peak:*" "FAIL swbuf_4 input falling peak:*" "FAIL swbuf_4 input rising charge:*"
        "FAIL swbuf_4 input falling charge:*" "?FAIL swbuf_4/sg13g2_buf_4 input * ratio:*"} {*}[noisetest::gate swapped $f]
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
    case "noise check: $cell's input-$edge $what at $factor x the bench's value $verdict, the other figures passing" -needs [list $noisetest::nominal_case] [string map [list @C@ $cell @E@ $edge @K@ $col @F@ $factor @V@ $verdict @W@ $what] {
        set b [dict get $noisetest::bench @C@ [expr {"@E@" eq "rising" ? "rise" : "fall"}] @W@]
        set t [noisetest::fix_ratios [noisetest::set_fig [noisetest::committed] @C@ @E@ @K@ [expr {@F@ * $b}]]]
        set f [noisetest::copy f@F@ $t]
        if {"@V@" eq "fails"} {
            set out [benchtest::fails {"FAIL @C@ input @E@ @W@:*"} {*}[noisetest::gate f@F@ $f]]
        } else {
            set out [benchtest::passes {*}[noisetest::gate f@F@ $f]]
        }
        puts [lsearch -inline -glob [split $out "\n"] "* @C@ input @E@ @W@:*"]
    }]
}

foreach {d} {+1 -1} {
    case "noise check: a ratio $d in its last printed digit fails, only that ratio" -needs [list $noisetest::nominal_case] [string map [list @D@ $d] {
        set t [noisetest::committed]
        set re {(?n)^(\| swinv_4 \| sg13g2_inv_4 \| falling \| )(\S+)( \| \S+ \|)$}
        if {![regexp $re $t -> - r]} { error "no ratio row swinv_4 falling" }
        set dec [expr {[string first . $r] < 0 ? 0 : [string length $r] - [string first . $r] - 1}]
        set nr [format %.${dec}f [expr {$r + @D@ * pow(10, -$dec)}]]
        set f [noisetest::copy ratio [regsub $re $t "\\1$nr\\3"]]
        benchtest::fails {"FAIL swinv_4/sg13g2_inv_4 input falling peak ratio:*"} {*}[noisetest::gate ratio $f]
    }]
}

case "noise check: a report without swinv_4's figures fails, naming them" -needs [list $noisetest::nominal_case] {
    set t [regsub -all -line {^\| swinv_4 \| (rising|falling) \|.*$\n} [noisetest::committed] ""]
    set f [noisetest::copy nocell $t]
    benchtest::fails {"FAIL swinv_4 input rising: no figures*" "FAIL swinv_4 input falling: no figures*" "FAIL swinv_4/sg13g2_inv_4 input * ratio:*"} {*}[noisetest::gate nocell $f]
}

case "noise check: a report whose stated input edge is not §8.4's 0.05 ns fails" -needs [list $noisetest::nominal_case] {
    set t [noisetest::committed]
    set f [noisetest::copy edge [string map {"- input edge: 0.05 ns (20-80 %)" "- input edge: 0.05 ns (0-100 %)"} $t]]
    if {[benchtest::readfile $f] eq $t} { error "the edit changed nothing" }
    benchtest::fails {"FAIL report: input edge:*"} {*}[noisetest::gate edge $f]
}

case "noise check: a report that names no commit fails" -needs [list $noisetest::nominal_case] {
    set t [noisetest::committed]
    set f [noisetest::copy nocommit [regsub {at commit [0-9a-f]+} $t "at commit (none)"]]
    benchtest::fails {"FAIL report: run:*"} {*}[noisetest::gate nocommit $f]
}

case "noise check: a report with a cell that cells/noise.tsv does not name fails" -needs [list $noisetest::nominal_case] {
    set t [noisetest::committed]
    set t [regsub -line {^(\| swinv_1 \| rising \|.*)$} $t "\\1\n| swinv_9 | rising | 1 | 1 |"]
    set f [noisetest::copy extra $t]
    benchtest::fails {"FAIL report: swinv_9:*"} {*}[noisetest::gate extra $f]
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
}

case "noise check: a missing netlist fails" {
    set out [benchtest::fails ERROR {*}[noisetest::gate nonet $noisetest::report -pexdir [swelk::test::work empty]]]
    if {![string match "*no netlist*" $out]} { error "failed for another reason: $out" }
    set out [benchtest::fails ERROR {*}[noisetest::gate nokit $noisetest::report -kitdir [swelk::test::work empty]]]
    if {![string match "*no netlist*" $out]} { error "failed for another reason: $out" }
}

case "noise check shares nothing with the first bench: it runs with swelk::spice and scripts/noise/noise.tcl absent" -needs [list $noisetest::nominal_case] {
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

# --- The first bench's own gates ------------------------------------------------------------------
case "noise bench: a missing netlist, a table row whose kit cell is not the cell's, or a garbled table fails" {
    set out [benchtest::fails ERROR noise/noise.tcl -out [swelk::test::work a.md] -run [swelk::test::work run] -pexdir [swelk::test::work empty]]
    if {![string match "*no netlist*" $out]} { error "failed for another reason: $out" }
    set tab [benchtest::readfile [file join $noisetest::R cells noise.tsv]]
    set bad [benchtest::writefile [swelk::test::work kit.tsv] [regsub -line {^swinv_1\tsg13g2_inv_1\t} $tab "swinv_1\tsg13g2_inv_4\t"]]
    set out [benchtest::fails ERROR noise/noise.tcl -table $bad -out [swelk::test::work b.md] -run [swelk::test::work run]]
    if {![string match "*sized beside sg13g2_inv_1*not sg13g2_inv_4*" $out]} { error "failed for another reason: $out" }
    set bad [benchtest::writefile [swelk::test::work head.tsv] [regsub -line {^cell\tkit\tin\tout$} $tab "cell\tkit\tpin"]]
    benchtest::fails ERROR noise/noise.tcl -table $bad -out [swelk::test::work c.md] -run [swelk::test::work run]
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
